"""ATOLL thick-oxide cell library for IHP SG13G2."""
