# osstank layout primitives
__version__ = "0.1.0"
