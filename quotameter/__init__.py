"""quotameter measurement and model code."""
