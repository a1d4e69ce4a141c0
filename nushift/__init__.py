"""nushift: radiation-hardened level-converter cells for the IHP SG13G2 kit."""
