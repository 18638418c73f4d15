"""sahel-gmid: gm/ID sizing of low-noise instrumentation front ends."""

__version__ = "0.1.0"
