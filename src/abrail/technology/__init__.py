"""technology stage of the abrail flow."""
