"""novtank phase rotator: measurement, trim search and bench runners (product code)."""
