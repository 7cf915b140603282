# Tests of the centroid check script

import importlib.util
import pathlib
import subprocess
import sys
import time

import pytest

HERE = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "checks" / "centroid.py"

# Load the layout generator by path, so that no package layout is assumed
_spec = importlib.util.spec_from_file_location("centroid_layouts", HERE / "cases" / "centroid_layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)

A = "OUTN:OUTP,VSS"
B = "OUTP:OUTN,VSS"
DUMMY = "VSS:VSS,VSS"
PAIR = ["--match", A, "--match", B]


def run_check(*arguments):
    # Run the script in a fresh interpreter so that its exit code is seen
    command = [sys.executable, str(SCRIPT), *[str(argument) for argument in arguments]]
    print("running:", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.stderr:
        print("stderr:", result.stderr, end="")
    print("exit code:", result.returncode)
    return result


def figures(stdout):
    # Collect the `name = number` lines of the output
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals and " " not in name:
            values[name] = float(number)
    return values


def assert_pass(result):
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "CENTROID PASS"
    assert "CENTROID FAIL" not in result.stdout
    assert "Traceback" not in result.stdout + result.stderr


def fail_lines(result):
    # Check a failure: non-zero exit, a CENTROID FAIL line, no traceback and no pass
    assert result.returncode != 0
    assert "Traceback" not in result.stdout + result.stderr
    assert "CENTROID PASS" not in result.stdout
    lines = [line for line in result.stdout.splitlines() if line.startswith("CENTROID FAIL:")]
    assert lines, "no CENTROID FAIL line"
    return lines


def hand_centroid_nm(fingers, shifts=None):
    # Average the drawn finger centres: finger i sits at (i + 1) pitches, all fingers are equal
    shifts = shifts or {}
    x = sum((index + 1) * layouts.PITCH + shifts.get(index, 0) for index in fingers) / len(fingers)
    return x, layouts.WIDTH / 2


def test_abba_pair_passes_and_matches_hand_centroid(tmp_path):
    print("checking: ABBA pair with end dummies passes at 1 nm and its centroids equal the hand value")
    path = layouts.abba_pair(tmp_path)
    result = run_check(path, *PAIR, "--match", DUMMY, "--tol-um", "0.001")
    assert_pass(result)
    values = figures(result.stdout)

    # Work out the hand value: A fingers 1, 2, 7, 8 and B fingers 3..6 at (i + 1) * 600 nm, all 130 nm x 1000 nm
    pitch = layouts.PITCH
    hand_a = ((1 + 1) + (2 + 1) + (7 + 1) + (8 + 1)) * pitch / 4
    hand_b = ((3 + 1) + (4 + 1) + (5 + 1) + (6 + 1)) * pitch / 4
    hand_y = layouts.WIDTH / 2
    assert hand_a == hand_b == 5.5 * pitch == 3300
    print(f"hand value: A and B at ({hand_a} nm, {hand_y} nm), each 4 x 0.130 x 1.000 um2")
    for name, hand_x in ((A, hand_a), (B, hand_b)):
        assert values[f"centroid_x_um.{name}"] == pytest.approx(hand_x / 1000, abs=1e-9)
        assert values[f"centroid_y_um.{name}"] == pytest.approx(hand_y / 1000, abs=1e-9)
        assert values[f"fingers.{name}"] == 4
        assert values[f"gate_area_um2.{name}"] == pytest.approx(4 * 0.130 * 1.000)
    assert values[f"fingers.{DUMMY}"] == 2
    assert values[f"offset_nm.{A}~{B}"] == 0.0
    assert f"device {A}: fingers 4, gate area 0.520 um2, centroid (3.300, 0.500) um" in result.stdout


@pytest.mark.parametrize("tolerance_nm", [1, 3])
def test_tolerance_plus_one_nm_fails_and_exactly_at_tolerance_passes(tmp_path, tolerance_nm):
    tolerance_um = f"{tolerance_nm / 1000:.3f}"
    print(f"checking: B shifted by {tolerance_nm + 1} nm fails at {tolerance_nm} nm, by {tolerance_nm} nm passes")
    shifted = {index: tolerance_nm + 1 for index in layouts.B_FINGERS}
    result = run_check(layouts.abba_pair(tmp_path, name="past", shifts=shifted), *PAIR, "--tol-um", tolerance_um)
    lines = fail_lines(result)
    assert lines == [
        f"CENTROID FAIL: centroids of {A} and {B} differ by {tolerance_nm + 1}.000 nm, "
        f"more than the tolerance of {tolerance_nm}.000 nm"
    ]
    assert figures(result.stdout)[f"offset_nm.{A}~{B}"] == tolerance_nm + 1

    shifted = {index: tolerance_nm for index in layouts.B_FINGERS}
    result = run_check(layouts.abba_pair(tmp_path, name="at", shifts=shifted), *PAIR, "--tol-um", tolerance_um)
    assert_pass(result)
    assert figures(result.stdout)[f"offset_nm.{A}~{B}"] == tolerance_nm


@pytest.mark.parametrize(
    "shift_a, shift_b, distance",
    [(3, 1, 2), (1, 3, 2), (3, -1, 4), (-1, 3, 4)],
)
def test_unequal_offsets_in_both_orders(tmp_path, shift_a, shift_b, distance):
    print(f"checking: A shifted {shift_a} nm and B {shift_b} nm give {distance} nm in either --match order")
    shifts = {index: shift_a for index in layouts.A_FINGERS}
    shifts.update({index: shift_b for index in layouts.B_FINGERS})
    path = layouts.abba_pair(tmp_path, shifts=shifts)
    hand_a, _ = hand_centroid_nm(layouts.A_FINGERS, shifts)
    hand_b, _ = hand_centroid_nm(layouts.B_FINGERS, shifts)
    assert abs(hand_a - hand_b) == distance
    for order in ((A, B), (B, A)):
        result = run_check(path, "--match", order[0], "--match", order[1], "--tol-um", "0.001")
        values = figures(result.stdout)
        assert values[f"centroid_x_um.{A}"] == pytest.approx(hand_a / 1000, abs=1e-9)
        assert values[f"centroid_x_um.{B}"] == pytest.approx(hand_b / 1000, abs=1e-9)
        assert values[f"offset_nm.{order[0]}~{order[1]}"] == distance
        assert fail_lines(result) == [
            f"CENTROID FAIL: centroids of {order[0]} and {order[1]} differ by {distance}.000 nm, "
            "more than the tolerance of 1.000 nm"
        ]
        result = run_check(path, "--match", order[0], "--match", order[1], "--tol-um", f"{distance / 1000:.3f}")
        assert_pass(result)


def test_three_devices_name_only_the_failing_pairs(tmp_path):
    print("checking: with A off by 3 nm, only the pairs holding A fail, and each names A")
    path = layouts.abba_pair(tmp_path, shifts={index: 3 for index in layouts.A_FINGERS})
    result = run_check(path, *PAIR, "--match", DUMMY, "--tol-um", "0.001")
    values = figures(result.stdout)
    assert values[f"offset_nm.{A}~{B}"] == 3
    assert values[f"offset_nm.{A}~{DUMMY}"] == 3
    assert values[f"offset_nm.{B}~{DUMMY}"] == 0
    assert fail_lines(result) == [
        f"CENTROID FAIL: centroids of {A} and {B} differ by 3.000 nm, more than the tolerance of 1.000 nm",
        f"CENTROID FAIL: centroids of {A} and {DUMMY} differ by 3.000 nm, more than the tolerance of 1.000 nm",
    ]


# Map each placement to the hand value of the row centroid (3300, 500) nm placed at (1000, 2000) nm
PLACEMENTS = [
    (90, True, (500 + 1000, 3300 + 2000)),
    (90, False, (-500 + 1000, 3300 + 2000)),
    (180, False, (-3300 + 1000, -500 + 2000)),
    (270, False, (500 + 1000, -3300 + 2000)),
    (0, True, (3300 + 1000, -500 + 2000)),
]


@pytest.mark.parametrize("rotation, mirror, hand", PLACEMENTS)
def test_rotated_and_mirrored_subcell_keeps_the_hand_centroid(tmp_path, rotation, mirror, hand):
    print(f"checking: row as a subcell at rotation {rotation}, mirror {mirror}, mirrored finger cells inside")
    path = layouts.abba_pair(tmp_path, finger_cells=True, rotation=rotation, mirror=mirror, origin=(1000, 2000))
    result = run_check(path, *PAIR, "--tol-um", "0.001")
    assert_pass(result)
    values = figures(result.stdout)
    print(f"hand value: ({hand[0]} nm, {hand[1]} nm)")
    for name in (A, B):
        assert values[f"centroid_x_um.{name}"] == pytest.approx(hand[0] / 1000, abs=1e-9)
        assert values[f"centroid_y_um.{name}"] == pytest.approx(hand[1] / 1000, abs=1e-9)


def test_rotated_subcell_with_a_shifted_device_fails_along_the_rotated_axis(tmp_path):
    print("checking: B shifted 2 nm inside a row rotated 90 and mirrored moves B by 2 nm in y")
    shifts = {index: 2 for index in layouts.B_FINGERS}
    path = layouts.abba_pair(tmp_path, finger_cells=True, rotation=90, mirror=True, shifts=shifts)
    result = run_check(path, *PAIR, "--tol-um", "0.001")
    values = figures(result.stdout)

    # Map the local B centroid (3302, 500) by (x, y) -> (y, x) and add the origin (1000, 2000)
    assert values[f"centroid_x_um.{B}"] == pytest.approx(1.500, abs=1e-9)
    assert values[f"centroid_y_um.{B}"] == pytest.approx(5.302, abs=1e-9)
    assert values[f"centroid_y_um.{A}"] == pytest.approx(5.300, abs=1e-9)
    assert fail_lines(result) == [
        f"CENTROID FAIL: centroids of {A} and {B} differ by 2.000 nm, more than the tolerance of 1.000 nm"
    ]


def test_bounding_area_of_cells_against_the_drawn_box(tmp_path):
    print("checking: bounding area of a flat top cell and of a rotated row cell equals the drawn 16 x 8 um box")
    box = (-2000, -4000, 14000, 4000)
    result = run_check(layouts.abba_pair(tmp_path, name="flat", boundary=box), *PAIR)
    assert_pass(result)
    values = figures(result.stdout)
    assert values["width_um.flat"] == 16.0
    assert values["height_um.flat"] == 8.0
    assert values["area_um2.flat"] == 128.0

    result = run_check(layouts.abba_pair(tmp_path, name="turned", boundary=box, rotation=90), *PAIR)
    assert_pass(result)
    values = figures(result.stdout)
    assert (values["width_um.turned_row"], values["height_um.turned_row"]) == (16.0, 8.0)
    assert (values["width_um.turned"], values["height_um.turned"]) == (8.0, 16.0)
    assert values["area_um2.turned_row"] == values["area_um2.turned"] == 128.0


def test_one_label_on_two_unconnected_pieces_is_one_name(tmp_path):
    print("checking: VSS labelled on its gate bus and on its unlinked diffusion bus still names one net")
    path = layouts.abba_pair(tmp_path, links=["OUTN", "OUTP"], extra_labels=[("VSS", "gate", "VSS")])
    result = run_check(path, *PAIR, "--match", DUMMY)
    assert_pass(result)
    assert figures(result.stdout)[f"fingers.{DUMMY}"] == 2


def test_labels_on_metal1_and_metal3_name_nets(tmp_path):
    print("checking: labels on Metal1 and Metal3 text name the same nets as on Metal2")
    labels = {"OUTN": "Metal3", "OUTP": "Metal1", "VSS": "Metal1"}
    result = run_check(layouts.abba_pair(tmp_path, labels=labels), *PAIR)
    assert_pass(result)


def test_large_array_passes(tmp_path):
    print("checking: thousands of shapes in eight placed rows")
    path, shapes = layouts.abba_array(tmp_path)
    assert shapes > 4000
    start = time.monotonic()
    result = run_check(path, *PAIR)
    elapsed = time.monotonic() - start
    print(f"{shapes} shapes checked in {elapsed:.2f} s")
    assert_pass(result)
    assert figures(result.stdout)[f"fingers.{A}"] == 32


def test_missing_file_fails(tmp_path):
    print("checking: a missing file fails")
    lines = fail_lines(run_check(tmp_path / "absent.gds", *PAIR))
    assert lines[0].startswith("CENTROID FAIL: no such file")


def test_missing_label_fails(tmp_path):
    print("checking: a --match naming OUTP with no OUTP label fails")
    path = layouts.abba_pair(tmp_path, labels={"OUTN": "Metal2", "VSS": "Metal2"})
    lines = fail_lines(run_check(path, *PAIR))
    assert "no label names net OUTP" in lines[0]


def test_garbled_gds_fails(tmp_path):
    print("checking: random bytes fail")
    lines = fail_lines(run_check(layouts.garbled(tmp_path), *PAIR))
    assert "not a GDSII stream" in lines[0]


@pytest.mark.parametrize("keep", [0.6, 0.999, 0.02])
def test_truncated_gds_fails(tmp_path, keep):
    print(f"checking: a GDS cut to {keep:.1%} of its bytes fails")
    lines = fail_lines(run_check(layouts.truncated(tmp_path, keep=keep), *PAIR))
    assert "truncated" in lines[0]


def test_label_off_metal_fails(tmp_path):
    print("checking: a Metal1 label on no Metal1 shape fails")
    path = layouts.abba_pair(tmp_path, extra_labels=[("STRAY", "Metal1", (-5000, -5000))])
    lines = fail_lines(run_check(path, *PAIR))
    assert "label STRAY" in lines[0] and "lies on no Metal1 shape" in lines[0]


def test_two_labels_on_one_net_fail_as_a_short(tmp_path):
    print("checking: GND on the VSS gate bus, linked to the VSS diffusion bus, is a short")
    path = layouts.abba_pair(tmp_path, extra_labels=[("GND", "gate", "VSS")])
    lines = fail_lines(run_check(path, *PAIR))
    assert "labels GND and VSS are on one net" in lines[0]


def test_match_of_existing_nets_but_absent_device_fails(tmp_path):
    print("checking: OUTN:OUTN,VSS names labelled nets but no device")
    path = layouts.abba_pair(tmp_path)
    lines = fail_lines(run_check(path, "--match", A, "--match", "OUTN:OUTN,VSS"))
    assert "no device has gate OUTN and diffusions OUTN and VSS" in lines[0]


def test_unlabelled_net_never_matches(tmp_path):
    print("checking: an unlabelled net name such as ?net1 never satisfies a --match")
    path = layouts.abba_pair(tmp_path, labels={"OUTN": "Metal2", "OUTP": "Metal2"})
    result = run_check(path, *PAIR)
    assert "?net" in result.stdout
    assert "no label names net VSS" in fail_lines(result)[0]
    lines = fail_lines(run_check(path, "--match", "?net1:?net1,?net1", "--match", A))
    assert "no label names net ?net1" in lines[0]


@pytest.mark.parametrize(
    "case, arguments, expected",
    [
        ("empty top cell", ("empty",), "is empty"),
        ("cell with no gates", ("no_gates",), "has no gate"),
        ("several top cells", ("two_tops",), "several top cells"),
        ("unknown --cell", ("abba", "--cell", "nothing", *PAIR), "no cell nothing"),
        ("one --match", ("abba", "--match", A), "at least two --match"),
        ("bad --match", ("abba", "--match", "OUTN-OUTP", "--match", B), "is not GATE:SD1,SD2"),
        ("same device twice", ("abba", "--match", A, "--match", "OUTN:VSS,OUTP"), "already matched"),
        ("unknown option", ("abba", *PAIR, "--fast"), "bad arguments"),
        ("bad tolerance", ("abba", *PAIR, "--tol-um", "one"), "is not a number"),
        ("no arguments", (), "bad arguments"),
    ],
)
def test_bad_inputs_fail_in_one_line(tmp_path, case, arguments, expected):
    print(f"checking: {case} fails with one CENTROID FAIL line")
    files = {
        "empty": layouts.empty_top,
        "no_gates": layouts.no_gates,
        "two_tops": layouts.two_tops,
        "abba": layouts.abba_pair,
    }
    if arguments and arguments[0] in files:
        arguments = (files[arguments[0]](tmp_path),) + arguments[1:]
    if case in ("empty top cell", "cell with no gates", "several top cells"):
        arguments = arguments + tuple(PAIR)
    lines = fail_lines(run_check(*arguments))
    assert len(lines) == 1
    assert expected in lines[0]


def test_negative_tolerance_is_refused(tmp_path):
    print("checking: --tol-um 0 passes on the ABBA pair, and --tol-um -0.001 is refused as a bad argument")
    path = layouts.abba_pair(tmp_path)
    assert_pass(run_check(path, *PAIR, "--tol-um", "0"))
    result = run_check(path, *PAIR, "--tol-um", "-0.001")
    assert result.returncode == 2
    assert fail_lines(result) == ["CENTROID FAIL: bad arguments: --tol-um -0.001 is negative"]


def test_empty_file_and_folder_fail(tmp_path):
    print("checking: an empty file and a folder fail")
    empty = tmp_path / "zero.gds"
    empty.write_bytes(b"")
    assert "is empty" in fail_lines(run_check(empty, *PAIR))[0]
    assert fail_lines(run_check(tmp_path, *PAIR)) == [f"CENTROID FAIL: {tmp_path} is a folder, not a GDS file"]


def test_via_touching_at_an_edge_does_not_join(tmp_path):
    print("checking: a Via1 that only abuts a labelled Metal2 island leaves it apart; a 1 nm overlap shorts it to VSS")
    via = (layouts.VIA1, (200, 100, 400, 300))
    island_label = [("ISLAND", "Metal2", (500, 200))]
    abutting = [via, (layouts.METAL2, (400, 100, 600, 300))]
    result = run_check(layouts.abba_pair(tmp_path, name="abut", extra_shapes=abutting, extra_labels=island_label), *PAIR)
    assert_pass(result)
    overlapping = [via, (layouts.METAL2, (399, 100, 600, 300))]
    result = run_check(layouts.abba_pair(tmp_path, name="lap", extra_shapes=overlapping, extra_labels=island_label), *PAIR)
    assert "labels ISLAND and VSS are on one net" in fail_lines(result)[0]


def test_labels_inside_subcells_are_ignored(tmp_path):
    print("checking: labels drawn in the row subcell, not the top cell, name no net")
    path = layouts.abba_pair(tmp_path, hierarchy=True, labels_in_row=True)
    lines = fail_lines(run_check(path, *PAIR))
    assert "no label names net" in lines[0]


def test_finer_database_unit_keeps_sub_nm_offsets_exact(tmp_path):
    print("checking: at a 0.1 nm database unit, B shifted 1.5 nm fails at 1 nm and passes at 1.5 nm")
    shifts = {index: 1.5 for index in layouts.B_FINGERS}
    path = layouts.abba_pair(tmp_path, shifts=shifts, precision=1e-10)
    result = run_check(path, *PAIR, "--tol-um", "0.001")
    assert figures(result.stdout)[f"offset_nm.{A}~{B}"] == 1.5
    assert "differ by 1.500 nm" in fail_lines(result)[0]
    result = run_check(path, *PAIR, "--tol-um", "0.0015")
    assert_pass(result)
    # Expect 3301.5 nm printed to the nm, half rounded away from zero
    assert figures(result.stdout)[f"centroid_x_um.{B}"] == 3.302


def test_arrayed_fingers_and_a_poly_comb(tmp_path):
    print("checking: fingers placed as arrays (AREF), with A fingers 1 and 2 joined by a poly bar, keep the hand centroid")
    head = layouts.WIDTH + 300
    comb = [(layouts.GATPOLY, (2 * layouts.PITCH, head, 3 * layouts.PITCH, head + 100))]
    path = layouts.abba_pair(tmp_path, finger_arrays=True, rotation=180, extra_shapes=comb)
    data = pathlib.Path(path).read_bytes()
    assert b"\x00\x04\x0b\x00" in data, "no AREF record written"
    result = run_check(path, *PAIR, "--match", DUMMY)
    assert_pass(result)
    values = figures(result.stdout)

    # Map the row centroid (3300, 500) nm by a half turn and add the origin (1000, 2000)
    for name in (A, B, DUMMY):
        assert values[f"centroid_x_um.{name}"] == pytest.approx((-3300 + 1000) / 1000, abs=1e-9)
        assert values[f"centroid_y_um.{name}"] == pytest.approx((-500 + 2000) / 1000, abs=1e-9)
