# Hand figures for review 2
import math

C_TANK = 0.75e-12


def coil_impedance(freq, l_outer, l_inner, mutual, r_outer, r_inner, r_switch, c_series, switch_on=True):
    # The switch branch (r_switch in series with c_series) shunts the inner
    # coil, so Z = Z1 + Zs - (Zs - jwM)^2 / (Z2 + Zs).
    omega = 2 * math.pi * freq
    z_outer = r_outer + 1j * omega * l_outer
    z_inner = r_inner + 1j * omega * l_inner
    if not switch_on:
        return z_outer + z_inner + 2j * omega * mutual
    z_switch = r_switch + 1 / (1j * omega * c_series)
    return z_outer + z_switch - (z_switch - 1j * omega * mutual) ** 2 / (z_inner + z_switch)


def tank_admittance(freq, coil, c_tank=C_TANK):
    return 1 / coil_impedance(freq, **coil) + 2j * math.pi * freq * c_tank


def parallel_resonances(coil, c_tank=C_TANK, f_start=0.2e9, f_stop=10.2e9, points=20000):
    # Keep only the zeros of Im Y where Im Y rises (Im Z falls), as the deck does.
    found = []
    step = (f_stop - f_start) / points
    previous = tank_admittance(f_start, coil, c_tank).imag
    for index in range(1, points + 1):
        freq = f_start + index * step
        current = tank_admittance(freq, coil, c_tank).imag
        if previous < 0 <= current:
            low, high = freq - step, freq
            for _ in range(60):
                middle = (low + high) / 2
                if tank_admittance(middle, coil, c_tank).imag < 0:
                    low = middle
                else:
                    high = middle
            found.append((low, tank_admittance(low, coil, c_tank).real))
        previous = current
    return found


def case3_coil(k_coil, c_blk=8e-12, l_lo=5.33e-9):
    scale = l_lo / (2.19e-9 + 1.2e-9 + 2 * k_coil * math.sqrt(2.19e-9 * 1.2e-9))
    l_outer, l_inner = 2.19e-9 * scale, 1.2e-9 * scale
    return dict(l_outer=l_outer, l_inner=l_inner, mutual=k_coil * math.sqrt(l_outer * l_inner),
                r_outer=3.5, r_inner=2.3, r_switch=1.5, c_series=c_blk / 2)


def show(name, value):
    print(f"{name} = {value:.4g}")


# work case 1 coil
print("progress: case 1")
case1 = dict(l_outer=2.5e-9, l_inner=1.5e-9, mutual=0.77e-9, r_outer=3.5, r_inner=2.3,
             r_switch=1.5, c_series=4e-12)
l_lo = 2.5e-9 + 1.5e-9 + 2 * 0.77e-9
show("hand_case1_l_lo_nh", l_lo * 1e9)
show("hand_case1_off_f_ghz", 1 / (2 * math.pi * math.sqrt(l_lo * C_TANK)) / 1e9)
show("hand_case1_off_g_ms", 1e3 * parallel_resonances(dict(case1, switch_on=False))[0][1])
l_hi_ideal = 2.5e-9 - 0.77e-9 ** 2 / 1.5e-9
show("hand_case1_l_hi_shorted_nh", l_hi_ideal * 1e9)
show("hand_case1_f_hi_shorted_ghz", 1 / (2 * math.pi * math.sqrt(l_hi_ideal * C_TANK)) / 1e9)

# find case 1 lossless modes, as the claim was worked
lossless = dict(case1, r_outer=1e-9, r_inner=1e-9, r_switch=1e-9)
lower, upper = parallel_resonances(lossless)
show("hand_case1_on_lossless_f_lower_ghz", lower[0] / 1e9)
show("hand_case1_on_lossless_f_upper_ghz", upper[0] / 1e9)

# find case 1 modes with losses and carry the margin to the lower mode
lower, upper = parallel_resonances(case1)
show("hand_case1_on_f_lower_ghz", lower[0] / 1e9)
show("hand_case1_on_g_lower_ms", lower[1] * 1e3)
show("hand_case1_on_f_upper_ghz", upper[0] / 1e9)
show("hand_case1_on_g_upper_ms", upper[1] * 1e3)
show("hand_case1_lower_margin_at_upper_margin_2", 2 * upper[1] / lower[1])

# work case 3 closed forms
print("progress: case 3")
l_outer, l_inner, mutual = 2.19e-9, 1.2e-9, 0.97e-9
show("hand_case3_l_lo_nh", (l_outer + l_inner + 2 * mutual) * 1e9)
show("hand_case3_k", mutual / math.sqrt(l_outer * l_inner))
l_hi_ideal = l_outer - mutual ** 2 / l_inner
show("hand_case3_l_hi_shorted_nh", l_hi_ideal * 1e9)
show("hand_case3_f_hi_shorted_ghz", 1 / (2 * math.pi * math.sqrt(l_hi_ideal * C_TANK)) / 1e9)
factor = (1 + mutual / l_inner) ** 2
show("hand_case3_switch_r_factor", factor)
show("hand_case3_switch_r_seen_ohm", 1.5 * factor)

# add 8 pF blocking capacitors to case 3, lossless and lossy
case3 = dict(l_outer=l_outer, l_inner=l_inner, mutual=mutual, r_outer=3.5, r_inner=2.3,
             r_switch=1.5, c_series=4e-12)
lossless = dict(case3, r_outer=1e-9, r_inner=1e-9, r_switch=1e-9)
show("hand_case3_on_lossless_f_upper_ghz", parallel_resonances(lossless)[-1][0] / 1e9)
lower, upper = parallel_resonances(case3)
show("hand_case3_on_f_upper_ghz", upper[0] / 1e9)
show("hand_case3_on_g_upper_ms", upper[1] * 1e3)
show("hand_case3_on_f_lower_ghz", lower[0] / 1e9)
show("hand_case3_on_g_lower_ms", lower[1] * 1e3)

# solve the case 3 coupling for a 4.9 GHz high band with 8 pF
low, high = 0.2, 0.85
for _ in range(40):
    middle = (low + high) / 2
    if parallel_resonances(case3_coil(middle), points=4000)[-1][0] < 4.9e9:
        low = middle
    else:
        high = middle
show("hand_case3_k_for_4p9_ghz", low)

# apply the case 4 scaling rule
print("progress: case 4")
ratio = (5.2 / 4.8) ** 2
show("hand_case4_g_ratio_4p8_over_5p2", ratio)
show("hand_case4_margin_at_4p8_from_2p1_at_5p2", 2.1 / ratio)
show("hand_case4_c_ratio_for_12_percent", 1.12 ** 2)

# enlarge the blocking capacitors and reset the coupling for 4.9 GHz
print("progress: retuned coil")
for c_blk in (24e-12, 32e-12, 48e-12):
    low, high = 0.2, 0.85
    for _ in range(40):
        middle = (low + high) / 2
        if parallel_resonances(case3_coil(middle, c_blk), points=4000)[-1][0] < 4.9e9:
            low = middle
        else:
            high = middle
    coil = case3_coil(low, c_blk)
    lower, upper = parallel_resonances(coil)[0], parallel_resonances(coil)[-1]
    tag = f"hand_retuned_cblk{c_blk * 1e12:.0f}p"
    show(f"{tag}_k", low)
    show(f"{tag}_l_outer_nh", coil["l_outer"] * 1e9)
    show(f"{tag}_l_inner_nh", coil["l_inner"] * 1e9)
    show(f"{tag}_m_nh", coil["mutual"] * 1e9)
    show(f"{tag}_l_hi_shorted_nh", (coil["l_outer"] - coil["mutual"] ** 2 / coil["l_inner"]) * 1e9)
    show(f"{tag}_g_hi_ms", upper[1] * 1e3)
    show(f"{tag}_f_lower_ghz", lower[0] / 1e9)
    show(f"{tag}_g_lower_ms", lower[1] * 1e3)
    show(f"{tag}_g_lower_over_g_hi", lower[1] / upper[1])

# size the blocking capacitors at the cap_cmim density of 1.5 fF/um2
for c_blk in (32e-12, 48e-12):
    show(f"hand_cmim_area_{c_blk * 1e12:.0f}p_um2", c_blk / 1.5e-15)

# estimate a 60 um TopMetal2 tap lead (5 um wide, 3 um thick) as a straight bar,
# from Grover's self-inductance of a rectangular bar
length, width, thickness = 60e-3, 5e-3, 3e-3
lead = 0.2 * length * (math.log(2 * length / (width + thickness)) + 0.5 + (width + thickness) / (3 * length))
show("hand_case2_lead_60um_nh", lead)

# shift the plan's shorted high band by 50 pH in the switch path, first order
case2 = case3_coil(0.6)
factor2 = (1 + case2["mutual"] / case2["l_inner"]) ** 2
l_hi2 = case2["l_outer"] - case2["mutual"] ** 2 / case2["l_inner"]
show("hand_case2_l_added_nh", 0.05 * factor2)
show("hand_case2_shift_mhz", -0.5 * 0.05e-9 * factor2 / l_hi2 * 1 / (2 * math.pi * math.sqrt(l_hi2 * C_TANK)) / 1e6)
