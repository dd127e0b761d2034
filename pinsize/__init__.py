"""pinsize: gm/ID sizing of SKY130 analog blocks."""

__version__ = "0.2.0"
