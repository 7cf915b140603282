# Layer resistance from the kit's ITF file
import re
from dataclasses import dataclass, field
from pathlib import Path

from .sg13g2 import KitError

ITF_FILE = "libs.tech/parasitics/itf/sg13g2_typ.itf"

# A statement such as: CONDUCTOR Metal1 {THICKNESS=0.420 WMIN=0.16 RPSQ=0.110 }
STATEMENT = re.compile(r"^\s*(CONDUCTOR|VIA)\s+(\S+)\s*\{(.*)\}\s*$")
SETTING = re.compile(r"^([A-Z_]+)=(\S+)$")
NEEDED = {"CONDUCTOR": ("THICKNESS", "RPSQ"), "VIA": ("FROM", "TO", "AREA", "RPV")}


@dataclass(frozen=True)
class Conductor:
    name: str
    thickness_um: float
    sheet_ohm: float


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area_um2: float
    ohm: float


@dataclass
class LayerData:
    path: Path
    conductors: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    garbled: dict = field(default_factory=dict)

    def _refuse(self, kind, name):
        if (kind, name) in self.garbled:
            number, text, reason = self.garbled[(kind, name)]
            raise KitError(f"{self.path}:{number}: cannot read {kind} {name} ({reason}): '{text}'")
        raise KitError(f"{self.path} has no {kind} {name}")

    def conductor(self, name):
        if name not in self.conductors:
            self._refuse("CONDUCTOR", name)
        return self.conductors[name]

    def via(self, name):
        if name not in self.vias:
            self._refuse("VIA", name)
        return self.vias[name]


def _number(settings, key):
    value = float(settings[key])
    if value != value or value < 0:
        raise ValueError(f"{key}={settings[key]} is no length or resistance")
    return value


def _statement(kind, name, body):
    # Read one statement's settings, raising ValueError with the reason when one is missing or garbled
    settings = {}
    for word in body.split():
        found = SETTING.match(word)
        if not found:
            raise ValueError(f"'{word}' is no KEY=VALUE setting")
        settings[found[1]] = found[2]
    missing = [key for key in NEEDED[kind] if key not in settings]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    try:
        if kind == "CONDUCTOR":
            return Conductor(name, _number(settings, "THICKNESS"), _number(settings, "RPSQ"))
        return Via(name, settings["FROM"], settings["TO"], _number(settings, "AREA"), _number(settings, "RPV"))
    except ValueError as error:
        raise ValueError(str(error).replace("could not convert string to float", "not a number")) from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"ITF file missing: {path}")
    data = LayerData(path)
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or words[0] not in NEEDED:
            continue
        kind = words[0]
        name = words[1] if len(words) > 1 else ""

        # Keep a garbled statement aside, so that only a caller who needs it fails
        found = STATEMENT.match(line)
        if not found:
            data.garbled[(kind, name.split("{")[0])] = (number, line.strip(), "no closing brace or no name")
            continue
        try:
            item = _statement(kind, found[2], found[3])
        except ValueError as error:
            data.garbled[(kind, found[2])] = (number, line.strip(), str(error))
            continue
        (data.conductors if kind == "CONDUCTOR" else data.vias)[found[2]] = item
    return data


def load(tech):
    return read(tech.root / ITF_FILE)
