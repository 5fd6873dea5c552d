"""layout stage of the abrail flow."""
