"""Analog IP layout generators and checks for IHP SG13G2."""
