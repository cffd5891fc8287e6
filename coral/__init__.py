"""coral-lift: double-height level shifters and isolation cells for IHP SG13G2."""
