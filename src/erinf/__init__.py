"""erinf: sizing of bipolar V-band LNAs on IHP SG13G2."""

__version__ = "0.1.0"
