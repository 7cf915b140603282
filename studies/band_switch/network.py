# Nodal solves of the switched tank in Python
import math

import numpy as np
from scipy.interpolate import CubicSpline

import common
from osstank import crossings

# Nodes of the solves; CT sits on VDD, the AC ground
OUTP, OUTN, TP, TN, SP, SN = range(6)
WINDOWS_HZ = {"off": (1.9e9, 3.1e9), "on": (3.9e9, 6.1e9)}
EDGES_HZ = {"off": (2.40e9, 2.48e9), "on": (4.80e9, 5.00e9)}


def coil_values(**overrides):
    unknown = set(overrides) - set(common.COIL)
    if unknown:
        raise ValueError(f"unknown coil parameters {sorted(unknown)}")
    return dict(common.COIL, **overrides)


def coil_admittance(f_hz, nodes=4, **overrides):
    # Nodal admittance of the coupled coils as coil.inc draws them, on OUTP, OUTN, TP and TN
    values = coil_values(**overrides)
    k_half = values["k_half"]
    l_oh = values["l_outer"] / (2 * (1 + k_half))
    l_ih = values["l_inner"] / (2 * (1 + k_half))
    m_cross = values["k_coil"] * math.sqrt(values["l_outer"] * values["l_inner"]) / 4

    # Branches a-tp, tn-b, tp-ct and ct-tn, each current taken from its first node
    inductance = np.array([[l_oh, k_half * l_oh, m_cross, m_cross],
                           [k_half * l_oh, l_oh, m_cross, m_cross],
                           [m_cross, m_cross, l_ih, k_half * l_ih],
                           [m_cross, m_cross, k_half * l_ih, l_ih]])
    whole = np.array([values["l_outer"]] * 2 + [values["l_inner"]] * 2)
    resistance = np.diag(whole) * 2 * math.pi * values["f_q_hz"] / (2 * values["q_whole"])
    incidence = np.zeros((nodes, 4))
    incidence[OUTP, 0], incidence[TP, 0] = 1, -1
    incidence[TN, 1], incidence[OUTN, 1] = 1, -1
    incidence[TP, 2] = 1
    incidence[TN, 3] = -1

    w = 2 * np.pi * np.atleast_1d(f_hz)
    impedance = resistance[None] + 1j * w[:, None, None] * inductance[None]
    return incidence[None] @ np.linalg.inv(impedance) @ incidence.T[None]


def add_branch(y, a, b, admittance):
    y[:, a, a] += admittance
    y[:, b, b] += admittance
    y[:, a, b] -= admittance
    y[:, b, a] -= admittance


def differential(y):
    # Admittance seen by a current driven into OUTP and out of OUTN
    drive = np.zeros(y.shape[1], dtype=complex)
    drive[OUTP], drive[OUTN] = 1, -1
    v = np.linalg.solve(y, np.broadcast_to(drive, y.shape[:2])[..., None])[..., 0]
    return 1 / (v[:, OUTP] - v[:, OUTN])


class TwoPort:
    # A measured two-port, interpolated over log frequency
    def __init__(self, f_hz, y):
        self.f_hz = np.asarray(f_hz)
        self.spline = {(i, j): (CubicSpline(np.log(self.f_hz), y[:, i, j].real),
                                CubicSpline(np.log(self.f_hz), y[:, i, j].imag))
                       for i in range(2) for j in range(2)}

    def __call__(self, f_hz):
        f_hz = np.atleast_1d(f_hz)
        if f_hz.min() < self.f_hz[0] * (1 - 1e-9) or f_hz.max() > self.f_hz[-1] * (1 + 1e-9):
            raise ValueError(f"{f_hz.min():g} to {f_hz.max():g} Hz lies outside the two-port's sweep")
        out = np.zeros((f_hz.size, 2, 2), dtype=complex)
        for (i, j), (real, imag) in self.spline.items():
            out[:, i, j] = real(np.log(f_hz)) + 1j * imag(np.log(f_hz))
        return out

    def differential(self, f_hz):
        y = self(f_hz)
        return (y[:, 0, 0] - y[:, 0, 1] - y[:, 1, 0] + y[:, 1, 1]) / 4


def composite(f_hz, switch, pair=None, c_var_f=0.0, loss_ohm=2000.0, **coil):
    # Coil from its values, measured switch block on TP and TN, measured pair on OUTP and OUTN
    f_hz = np.atleast_1d(f_hz)
    y = coil_admittance(f_hz, **coil).astype(complex)
    y[:, TP:TN + 1, TP:TN + 1] += switch(f_hz)
    if pair is not None:
        y[:, OUTP:OUTN + 1, OUTP:OUTN + 1] += pair(f_hz)
    add_branch(y, OUTP, OUTN, 1 / loss_ohm + 1j * 2 * np.pi * f_hz * c_var_f)
    return differential(y)


def wanted(f_hz, y, state):
    # The wanted band's crossing of a sweep, or None
    found, _ = crossings.find(f_hz, y.real, y.imag)
    return crossings.judge(found, *WINDOWS_HZ[state]).wanted


def window_grid(state, points=1500):
    low, high = WINDOWS_HZ[state]
    return np.linspace(low, high, points)


def capacitance_for(f_target_hz, f_hz, y_rest, state, steps=60):
    # Bisect the varactor so that the wanted crossing sits at f_target; y_rest holds no varactor
    w_target = 2 * np.pi * f_target_hz
    b_target = np.interp(f_target_hz, f_hz, y_rest.imag)
    closed = -b_target / w_target
    low, high = 0.5 * closed, 1.5 * closed
    for _ in range(steps):
        middle = (low + high) / 2
        found = wanted(f_hz, y_rest + 1j * 2 * np.pi * f_hz * middle, state)
        if found is None:
            raise RuntimeError(f"no wanted crossing with {middle * 1e12:.4f} pF in the {state} window")
        if found.frequency_hz > f_target_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2, closed


class LumpedSwitch:
    # Switch block on TP and TN from lumped parts, each value taken at the solve's frequency
    def __init__(self, entry, capacitance=1.0, width=1.0, channel=1.0):
        # Scale the blocking capacitor, the switch's width and the added channel term for the levers
        self.entry = entry
        self.capacitance = capacitance
        self.width = width
        self.channel = channel

    def branches(self, f_hz):
        from parts import at
        entry = self.entry
        w = 2 * np.pi * f_hz
        cap = np.array([at(entry, "cap_y", f) for f in f_hz])
        r_add = entry["r_add_ohm"] + (self.channel - 1) * entry.get("r_channel_ohm", 0.0)
        esr = ((1 / cap).real + r_add) / self.capacitance
        c_b = -self.capacitance / (w * (1 / cap).imag)
        series = 1 / (esr + 1 / (1j * w * c_b))
        switch = self.width * np.array([at(entry, "switch_y", f) for f in f_hz])
        node = np.array([self.width * (at(entry, "node_vss_y", f) + at(entry, "gate_y", f)) + at(entry, "bias_y", f)
                         for f in f_hz])
        well = self.capacitance * np.array([at(entry, "well_y", f) + at(entry, "tap_vss_y", f) for f in f_hz])
        return series, switch, node, well

    def __call__(self, f_hz):
        # Eliminate SP and SN from the four-node matrix
        f_hz = np.atleast_1d(f_hz)
        series, switch, node, well = self.branches(f_hz)
        y = np.zeros((f_hz.size, 4, 4), dtype=complex)
        for tap, inner in ((0, 2), (1, 3)):
            add_branch(y, tap, inner, series)
            y[:, inner, inner] += node
            y[:, tap, tap] += well
        add_branch(y, 2, 3, switch)
        outer, inner = y[:, :2, :2], y[:, 2:, 2:]
        return outer - y[:, :2, 2:] @ np.linalg.solve(inner, y[:, 2:, :2])
