"""Layout primitives for sky130, generated through Magic."""

__version__ = "0.1.0"
