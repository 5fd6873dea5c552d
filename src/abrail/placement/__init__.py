"""placement stage of the abrail flow."""
