"""abrail: full-custom dual-rail bit slices for IHP SG13G2, laid out, verified and compared."""

__version__ = "0.1.0"
