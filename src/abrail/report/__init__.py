"""report stage of the abrail flow."""
