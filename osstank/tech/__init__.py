# Process data
from .sg13g2 import KitError, Tech, load

__all__ = ["KitError", "Tech", "load"]
