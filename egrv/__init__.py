"""egrv: Muller C-elements and security cells for IHP SG13G2."""
