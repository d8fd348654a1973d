"""SHAPT: domino / domino-compound cell library and Brent-Kung carry trees for IHP SG13G2."""
