"""netlists stage of the abrail flow."""
