"""prowl-ringadc measurement and model code."""
