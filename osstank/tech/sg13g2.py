# IHP SG13G2 process data
import json
import math
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
KIT_FOLDER = "ihp-sg13g2"

# PDK files, relative to the kit's folder under PDK_ROOT
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
NGSPICE_FOLDER = "libs.tech/ngspice"
PCELL_PATHS = (
    "libs.tech/klayout/python",
    "libs.tech/klayout/python/pycell4klayout-api/source/python",
)


class KitError(ValueError):
    pass


@dataclass
class Tech:
    name: str
    root: Path
    grid_um: float
    layers: dict = field(repr=False)
    rules: dict = field(repr=False)
    defaults: dict = field(repr=False)

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"{self.name} has no layer {key}")
        return self.layers[key]

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"{self.name} has no rule {name}")
        return self.rules[name]

    def device_um(self, name):
        # Read a PCell default such as nmos_minW = "0.15u" as um
        if name not in self.defaults:
            raise KitError(f"{self.name} has no device value {name}")
        return parse_length_um(self.defaults[name], name)

    def device_value(self, name):
        # Read a PCell default such as cmim_caspec = "1.5m" in SI units
        if name not in self.defaults:
            raise KitError(f"{self.name} has no device value {name}")
        return parse_si(self.defaults[name], name)

    def snap(self, value_um):
        return round(round(value_um / self.grid_um) * self.grid_um, 6)

    def snap_up(self, value_um):
        return round(math.ceil(value_um / self.grid_um - 1e-6) * self.grid_um, 6)

    def snap_down(self, value_um):
        return round(math.floor(value_um / self.grid_um + 1e-6) * self.grid_um, 6)

    def on_grid(self, value_um):
        return abs(value_um / self.grid_um - round(value_um / self.grid_um)) < 1e-6

    def pcell_paths(self):
        return [str(self.root / path) for path in PCELL_PATHS]


def pdk_root(explicit=None):
    root = explicit or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(root)


def ngspice_folder(root=None):
    # Find the kit's ngspice folder, the one that holds its .spiceinit and corner libraries
    folder = pdk_root(root) / KIT_FOLDER / NGSPICE_FOLDER
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise KitError(f"no {KIT_NAME} ngspice models under {folder}")
    return folder


def _read_layers(path):
    # Map "Name.purpose" to (layer, datatype) from KLayout's layer properties
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].strip().split("/")
        layers[name.strip()] = (int(number), int(datatype))
    return layers


# Scale letters of the PDK's values, to SI units and to um
SI_SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SCALE_TO_UM = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def _scaled(text, name, scales, bare, kind):
    text = str(text).strip()
    if text and text[-1] in scales:
        number, scale = text[:-1], scales[text[-1]]
    else:
        number, scale = text, bare
    try:
        return float(number) * scale
    except ValueError:
        raise KitError(f"{name} = '{text}' is not {kind}") from None


def parse_si(text, name="value"):
    return _scaled(text, name, SI_SCALE, 1.0, "a number")


def parse_length_um(text, name="value"):
    return _scaled(text, name, SCALE_TO_UM, 1e6, "a length")


def _read_rules(path):
    params = json.loads(Path(path).read_text())["techParams"]
    rules, defaults = {}, {}
    for key, value in params.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            rules[key] = float(value)
        elif isinstance(value, str):
            defaults[key] = value
    return rules, defaults


def load(kit=KIT_NAME, root=None):
    if kit != KIT_NAME:
        raise KitError(f"unknown kit '{kit}': osstank draws for {KIT_NAME} only")
    base = pdk_root(root) / KIT_FOLDER
    for relative in (LAYER_FILE, RULE_FILE):
        if not (base / relative).is_file():
            raise KitError(f"{KIT_NAME} file missing: {base / relative}")
    layers = _read_layers(base / LAYER_FILE)
    rules, defaults = _read_rules(base / RULE_FILE)
    for needed in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing",
                   "Metal1.text", "Via1.drawing", "Metal2.drawing", "pSD.drawing"):
        if needed not in layers:
            raise KitError(f"{base / LAYER_FILE} lacks layer {needed}")
    for needed in ("grid", "Cnt_a", "Cnt_b", "M1_a", "M1_b", "V1_a", "Gat_a", "LU_b"):
        if needed not in rules:
            raise KitError(f"{base / RULE_FILE} lacks rule {needed}")
    return Tech(name=KIT_NAME, root=base, grid_um=rules["grid"], layers=layers, rules=rules,
                defaults=defaults)
