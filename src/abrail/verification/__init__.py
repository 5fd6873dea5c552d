"""verification stage of the abrail flow."""
