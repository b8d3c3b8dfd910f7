"""SiGe HBT CML cells for IHP SG13G2."""
