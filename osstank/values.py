# Parameter checks shared by the generators
import math
from numbers import Integral, Real


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value} is not finite")
    return float(value)


def positive(name, value):
    number(name, value)
    if value <= 0:
        raise ValueError(f"{name} = {value} is not positive")
    return float(value)


def whole(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name} = {value!r} is not a whole number")
    if value < least:
        raise ValueError(f"{name} = {value} is below {least}")
    return int(value)


def text(name, value):
    # Refuse white space, which would split a net name in a netlist
    if not isinstance(value, str):
        raise ValueError(f"{name} = {value!r} is not text")
    if not value:
        raise ValueError(f"{name} = {value!r} is empty")
    if any(character.isspace() for character in value):
        raise ValueError(f"{name} = {value!r} holds white space")
    return value
