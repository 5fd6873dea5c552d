"""extraction stage of the abrail flow."""
