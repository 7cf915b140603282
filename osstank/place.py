# Row placement with common-centroid patterns
from dataclasses import dataclass

DUMMY = "D"


@dataclass(frozen=True)
class Slot:
    device: str
    x_um: float
    fingers: int
    finger_pitch_um: float

    @property
    def gate_x_um(self):
        # Gate centres sit half a pitch inside each diffusion column
        return [self.x_um + (index + 0.5) * self.finger_pitch_um for index in range(self.fingers)]

    @property
    def center_um(self):
        return self.x_um + self.fingers * self.finger_pitch_um / 2


def repeat_pattern(base, units_per_device):
    # Repeat a base pattern such as ABBA until each device has its units
    devices = sorted(set(base))
    if not base or DUMMY in devices or not all(letter.isalpha() and letter.isupper() for letter in base):
        raise ValueError(f"pattern '{base}' must be capital letters other than {DUMMY}")
    counts = {device: base.count(device) for device in devices}
    if len(set(counts.values())) != 1:
        raise ValueError(f"pattern '{base}' gives its devices unequal counts {counts}")
    per_base = counts[devices[0]]
    if units_per_device < per_base:
        raise ValueError(
            f"{units_per_device} units per device are fewer than the {per_base} that pattern '{base}' "
            f"gives each device")
    if units_per_device % per_base:
        raise ValueError(
            f"{units_per_device} units per device cannot fill pattern '{base}', "
            f"which needs a multiple of {per_base}")
    return base * (units_per_device // per_base)


def place_row(pattern, dummies_per_side, unit_fingers, finger_pitch_um, dummy_fingers=1):
    # Abut units along x so that neighbours share a diffusion column
    if dummies_per_side < 0:
        raise ValueError(f"dummies_per_side = {dummies_per_side} is negative")
    slots = []
    x_um = 0.0
    order = [DUMMY] * dummies_per_side + list(pattern) + [DUMMY] * dummies_per_side
    for device in order:
        fingers = dummy_fingers if device == DUMMY else unit_fingers
        slots.append(Slot(device, round(x_um, 6), fingers, finger_pitch_um))
        x_um += fingers * finger_pitch_um
    return slots


def centroid_x_um(slots, device):
    # Average the gate centres of one device; every finger has equal area
    gates = [x for slot in slots if slot.device == device for x in slot.gate_x_um]
    if not gates:
        raise ValueError(f"no device {device} in the row")
    return sum(gates) / len(gates)


def row_width_um(slots):
    last = slots[-1]
    return last.x_um + last.fingers * last.finger_pitch_um - slots[0].x_um


def is_common_centroid(slots, devices, tolerance_um=1e-6):
    centres = [centroid_x_um(slots, device) for device in devices]
    return max(centres) - min(centres) <= tolerance_um


REFERENCE = "A"
OUTPUT = "B"


def mirror_pattern(ratio):
    # Split the output units into two equal halves on either side of the one reference unit
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2:
        raise ValueError(f"ratio = {ratio!r} must be a whole number of at least 2")
    if ratio % 2:
        raise ValueError(
            f"ratio = {ratio} is odd, so the output units cannot sit in equal halves around the "
            f"reference unit in one row; choose an even ratio")
    half = OUTPUT * (ratio // 2)
    return half + REFERENCE + half


def centroids_um(slots):
    # Give the centroid of every device in the row other than the dummies
    devices = sorted({slot.device for slot in slots} - {DUMMY})
    if not devices:
        raise ValueError("the row holds only dummies")
    return {device: centroid_x_um(slots, device) for device in devices}


def mirror_row(ratio, dummies_per_side, unit_fingers, finger_pitch_um, dummy_fingers=1):
    # Place a 1:N mirror and return its slots with the centroids of A and B
    slots = place_row(mirror_pattern(ratio), dummies_per_side, unit_fingers, finger_pitch_um, dummy_fingers)
    return slots, centroids_um(slots)
