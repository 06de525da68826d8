"""Elvane: CML and protection cells for IHP SG13G2."""
