"""obtau: fourth-order Gm-C all-pass delay filter (linear group delay, negative slope) on SKY130."""

__version__ = "0.1.0"
