# Refusal of bad parameters
import dataclasses
import importlib
import pkgutil
import re
import typing

import numpy
import pytest

import osstank.primitives
from osstank import build, values
from osstank.primitives import band_switch, cmim_array, guard_ring, rppd_array
from osstank.tech import load

TECH = load()

# Bad values for every field; a text field takes wrong types and malformed text instead
BAD_VALUES = (float("nan"), float("inf"), "x", None, -1, True)
BAD_TEXT = (float("nan"), None, -1, True, "", "A B")

# Valid parameters that neither the built cells nor the class defaults give: a guard ring has no default
# opening, and a field where None lets the generator choose needs an example in which it is set
EXAMPLES = (
    guard_ring.GuardRingParams(inner_w_um=10.0, inner_h_um=6.0),
    cmim_array.CmimArrayParams(target_pf=3.0, unit_um=22.3, rows=2, columns=2),
    rppd_array.RppdArrayParams(target_kohm=10.0, w_um=0.6, units=None, unit_l_um=3.0),
    band_switch.BandSwitchParams(resistor=rppd_array.RppdArrayParams(target_kohm=20.0, w_um=0.5, units=None,
                                                                     unit_l_um=12.855)),
)

# Fields given as alternatives, exactly one of them set, so that clearing the one that is set leaves neither
ALTERNATIVES = {(rppd_array.RppdArrayParams, "units"), (rppd_array.RppdArrayParams, "unit_l_um")}

# Classes that the search below must find, so that a broken search cannot pass with nothing
KNOWN = {"XpairParams", "TailMirrorParams", "GuardRingParams", "CmimArrayParams", "RppdArrayParams",
         "MosCapArrayParams", "BandSwitchParams", "VaractorArrayParams"}


def parameter_classes():
    # Collect every Params dataclass of the primitives with the check() of its module
    found = {}
    for info in pkgutil.iter_modules(osstank.primitives.__path__):
        module = importlib.import_module(f"{osstank.primitives.__name__}.{info.name}")
        for name, value in vars(module).items():
            if name.endswith("Params") and dataclasses.is_dataclass(value) and value.__module__ == module.__name__:
                found[value] = module.check
    return found


CLASSES = parameter_classes()


def is_parameters(value):
    return type(value) in CLASSES


def nested(params):
    yield params
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        if is_parameters(value):
            yield from nested(value)


def examples(cls):
    # Take the built cells' parameters first, then the defaults, then the examples above
    found = [part for _, params in build.CELLS.values() for part in nested(params) if type(part) is cls]
    try:
        found.append(cls())
    except TypeError:
        pass
    found += [params for params in EXAMPLES if type(params) is cls]
    return list(dict.fromkeys(found))


def value_at(params, path):
    for name in path:
        params = getattr(params, name)
    return params


def replaced(params, path, value):
    inner = value if len(path) == 1 else replaced(getattr(params, path[0]), path[1:], value)
    return dataclasses.replace(params, **{path[0]: inner})


def hint(cls, name):
    return typing.get_type_hints(cls)[name]


def admits_none(cls, name):
    return type(None) in typing.get_args(hint(cls, name))


def field_paths(cls, example, prefix=()):
    # List every field, and the fields of nested parameters, with the class that declares it
    for field in dataclasses.fields(cls):
        path = prefix + (field.name,)
        yield path, cls
        value = getattr(example, field.name, None)
        if is_parameters(value):
            yield from field_paths(type(value), value, path)


def cases(open_only=False):
    found = []
    for cls in sorted(CLASSES, key=lambda cls: cls.__name__):
        known = examples(cls)
        for path, owner in field_paths(cls, known[0] if known else None):
            if open_only and (len(path) > 1 or not admits_none(owner, path[-1])):
                continue
            found.append(pytest.param(cls, path, owner, id=".".join((cls.__name__,) + path)))
    return found


def test_every_parameter_class_has_a_valid_example():
    names = {cls.__name__ for cls in CLASSES}
    print(f"parameter classes: {', '.join(sorted(names))}")
    assert KNOWN <= names
    for cls, check in CLASSES.items():
        known = examples(cls)
        print(f"{cls.__name__}: {len(known)} valid examples")
        assert known, f"give {cls.__name__} a valid example in EXAMPLES"
        for params in known:
            check(params, TECH)


@pytest.mark.parametrize("cls, path, owner", cases())
def test_bad_value_is_refused_naming_its_field(cls, path, owner):
    check = CLASSES[cls]
    name = ".".join(path)
    field = path[-1]
    base = next((params for params in examples(cls) if value_at(params, path) is not None), None)
    assert base is not None, f"no valid {cls.__name__} sets {name}; add one to EXAMPLES"

    bad_values = BAD_TEXT if hint(owner, field) is str else BAD_VALUES
    if admits_none(owner, field):
        print(f"{name}: None means choose for me, so it is not probed here")
        bad_values = tuple(value for value in bad_values if value is not None)

    # Accept the refusal only if it names this field, not a neighbour or a nested field of the same name
    named = re.compile(rf"(?<![\w.]){re.escape(name)} = ")
    for value in bad_values:
        with pytest.raises(ValueError) as error:
            check(replaced(base, path, value), TECH)
        print(f"{name} = {value!r}: {error.value}")
        assert named.search(str(error.value)), f"the refusal does not name {name}"


@pytest.mark.parametrize("cls, path, owner", cases(open_only=True))
def test_none_lets_the_generator_choose(cls, path, owner):
    # Take None where a valid example leaves the field open, and where another example sets it
    check = CLASSES[cls]
    name = path[0]
    open_examples = [params for params in examples(cls) if getattr(params, name) is None]
    set_examples = [params for params in examples(cls) if getattr(params, name) is not None]
    assert open_examples and set_examples
    for params in open_examples:
        check(params, TECH)
        print(f"{name} = None in {params}: accepted")
    accepted = 0
    for params in set_examples:
        try:
            check(replaced(params, path, None), TECH)
        except ValueError as error:
            print(f"{name} = None instead of {getattr(params, name)!r}: {error}")
            assert re.search(rf"(?<![\w.]){name} = None", str(error))
        else:
            print(f"{name} = None instead of {getattr(params, name)!r}: accepted")
            accepted += 1
    if (cls, name) in ALTERNATIVES:
        assert accepted == 0
    else:
        assert accepted == len(set_examples)


# Shared checks, each just inside and just past its limit
@pytest.mark.parametrize("value, expected", [
    (1.5, 1.5), (-1e-300, -1e-300), (3, 3.0), (numpy.float64(0.25), 0.25),
])
def test_number_accepts(value, expected):
    print(f"number({value!r}) = {values.number('w', value)!r}")
    assert values.number("w", value) == expected


@pytest.mark.parametrize("value, message", [
    (float("nan"), "w = nan is not finite"), (float("-inf"), "w = -inf is not finite"),
    ("1.5", "w = '1.5' is not a number"), (None, "w = None is not a number"), (True, "w = True is not a number"),
    (b"1", "w = b'1' is not a number"), (1j, "w = 1j is not a number"),
])
def test_number_refuses(value, message):
    with pytest.raises(ValueError) as error:
        values.number("w", value)
    print(error.value)
    assert str(error.value) == message


def test_positive_at_its_limit():
    print("positive: 5e-324 accepted, 0.0 and -0.0 refused")
    assert values.positive("w", 5e-324) == 5e-324
    for value in (0.0, -0.0, 0, -1e-300):
        with pytest.raises(ValueError, match=f"w = {value} is not positive"):
            values.positive("w", value)
    with pytest.raises(ValueError, match="is not finite"):
        values.positive("w", float("nan"))


@pytest.mark.parametrize("least", [0, 1, 2])
def test_whole_at_its_limit(least):
    print(f"whole with least {least}: {least} accepted, {least - 1} refused")
    assert values.whole("n", least, least) == least
    assert values.whole("n", numpy.int64(least), least) == least
    with pytest.raises(ValueError) as error:
        values.whole("n", least - 1, least)
    assert str(error.value) == f"n = {least - 1} is below {least}"


@pytest.mark.parametrize("value", [2.0, 2.5, "2", None, True, float("nan")])
def test_whole_refuses_what_is_not_whole(value):
    with pytest.raises(ValueError) as error:
        values.whole("n", value)
    print(error.value)
    assert str(error.value) == f"n = {value!r} is not a whole number"


@pytest.mark.parametrize("value, message", [
    ("", "net = '' is empty"), ("A B", "net = 'A B' holds white space"), ("VSS\n", "net = 'VSS\\n' holds white space"),
    (None, "net = None is not text"), (5, "net = 5 is not text"), (b"VSS", "net = b'VSS' is not text"),
])
def test_text_refuses(value, message):
    with pytest.raises(ValueError) as error:
        values.text("net", value)
    print(error.value)
    assert str(error.value) == message


def test_text_accepts_one_character_and_one_word():
    print("text: 'A' and 'VSS' accepted")
    assert values.text("net", "A") == "A"
    assert values.text("net", "VSS") == "VSS"
