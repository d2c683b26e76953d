"""SG13G2 shuttle test structures for CML/CMOS converters."""

__version__ = "0.1.0"
