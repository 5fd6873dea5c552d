"""views stage of the abrail flow."""
