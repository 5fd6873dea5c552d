"""simulation stage of the abrail flow."""
