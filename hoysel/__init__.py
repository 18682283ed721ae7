"""Loop model and measurement code of the Hoysel PLL."""
