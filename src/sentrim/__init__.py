"""sentrim: sizes, lays out and signs off the constant-gm bias reference bias_core on SKY130."""

__version__ = "0.1.0"
