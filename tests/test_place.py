# Row placement and centroids against hand calculation
import pytest

from osstank import place


def test_abba_two_finger_units_with_dummies():
    # Pitch 1: D at 0, A gates 1.5 2.5, B 3.5 4.5, B 5.5 6.5, A 7.5 8.5, D at 9
    print("placing D ABBA D with two-finger units")
    slots = place.place_row("ABBA", 1, unit_fingers=2, finger_pitch_um=1.0)
    assert [slot.device for slot in slots] == ["D", "A", "B", "B", "A", "D"]
    assert [slot.x_um for slot in slots] == [0, 1, 3, 5, 7, 9]
    assert place.centroid_x_um(slots, "A") == pytest.approx((1.5 + 2.5 + 7.5 + 8.5) / 4)
    assert place.centroid_x_um(slots, "B") == pytest.approx((3.5 + 4.5 + 5.5 + 6.5) / 4)
    assert place.row_width_um(slots) == pytest.approx(10)


def test_abbaabba_is_common_centroid():
    print("placing ABBAABBA at a 0.51 um pitch")
    order = place.repeat_pattern("ABBA", 4)
    assert order == "ABBAABBA"
    slots = place.place_row(order, 2, unit_fingers=2, finger_pitch_um=0.51)
    # 2 dummies, 16 unit fingers, 2 dummies: every gate centre averages to 10 pitches
    assert place.centroid_x_um(slots, "A") == pytest.approx(10 * 0.51)
    assert place.centroid_x_um(slots, "B") == pytest.approx(10 * 0.51)
    assert place.is_common_centroid(slots, "AB")


def test_abab_is_not_common_centroid():
    # A gates 0.5 1.5 4.5 5.5, B gates 2.5 3.5 6.5 7.5
    slots = place.place_row("ABAB", 0, unit_fingers=2, finger_pitch_um=1.0)
    print(f"placing ABAB: centroids {place.centroids_um(slots)}, hand A 3.0, B 5.0")
    assert place.centroid_x_um(slots, "A") == pytest.approx(3.0)
    assert place.centroid_x_um(slots, "B") == pytest.approx(5.0)
    assert not place.is_common_centroid(slots, "AB")
    assert not place.is_common_centroid(slots, "BA")


def test_bad_patterns_are_refused():
    print("refusing ABBA for 3 units, AAB, ADDA, -1 dummies and device C: "
          "expect 'multiple of 2', 'unequal counts', 'capital letters', 'negative' and 'no device C'")
    with pytest.raises(ValueError, match="multiple of 2"):
        place.repeat_pattern("ABBA", 3)
    with pytest.raises(ValueError, match="unequal counts"):
        place.repeat_pattern("AAB", 2)
    with pytest.raises(ValueError, match="capital letters"):
        place.repeat_pattern("ADDA", 2)
    with pytest.raises(ValueError, match="negative"):
        place.place_row("ABBA", -1, 2, 1.0)
    with pytest.raises(ValueError, match="no device C"):
        place.centroid_x_um(place.place_row("ABBA", 0, 2, 1.0), "C")


@pytest.mark.parametrize("units", [0, -2, 1])
def test_repeat_refuses_fewer_units_than_one_pattern(units):
    print(f"repeating ABBA for {units} units per device, and for 2")
    assert place.repeat_pattern("ABBA", 2) == "ABBA"
    with pytest.raises(ValueError) as error:
        place.repeat_pattern("ABBA", units)
    print(error.value)
    assert str(error.value) == f"{units} units per device are fewer than the 2 that pattern 'ABBA' gives each device"


def test_one_to_eight_mirror_puts_the_reference_at_the_centre():
    # Pitch 1, 4-finger units, 1-finger dummies: D 0, B 1 5 9 13, A 17, B 21 25 29 33, D 37, row 38 wide
    print("placing the 1:8 mirror DBBBBABBBBD with four-finger units")
    slots, centres = place.mirror_row(8, 1, unit_fingers=4, finger_pitch_um=1.0)
    assert "".join(slot.device for slot in slots) == "DBBBBABBBBD"
    assert [slot.x_um for slot in slots] == [0, 1, 5, 9, 13, 17, 21, 25, 29, 33, 37]
    hand_a = (17.5 + 18.5 + 19.5 + 20.5) / 4
    hand_b = sum(x + 0.5 + finger for x in (1, 5, 9, 13, 21, 25, 29, 33) for finger in range(4)) / 32
    print(f"hand centroids: A {hand_a}, B {hand_b}; placed: {centres}")
    assert hand_a == hand_b == 19.0
    assert centres == {"A": pytest.approx(hand_a), "B": pytest.approx(hand_b)}
    assert place.row_width_um(slots) == pytest.approx(38)


def test_one_to_two_mirror_at_a_fractional_pitch():
    # 2 dummies of one finger, then B A B of two fingers: gates 2.5 to 7.5 pitches, centre 5 pitches
    slots, centres = place.mirror_row(2, 2, unit_fingers=2, finger_pitch_um=0.88)
    print(f"placing the 1:2 mirror at 0.88 um: centroids {centres}, hand {5 * 0.88:.2f} um for both")
    assert "".join(slot.device for slot in slots) == "DDBABDD"
    assert centres["A"] == pytest.approx(5 * 0.88)
    assert centres["B"] == pytest.approx(5 * 0.88)
    assert place.is_common_centroid(slots, "AB")


@pytest.mark.parametrize("pattern, hand_a, hand_b", [("ABB", 2.0, 5.0), ("BBA", 6.0, 3.0)])
def test_lopsided_mirrors_in_both_orders(pattern, hand_a, hand_b):
    # D at 0 with its gate at 0.5, then two-finger units from x = 1
    print(f"placing D{pattern}D: hand centroids A {hand_a}, B {hand_b}")
    slots = place.place_row(pattern, 1, unit_fingers=2, finger_pitch_um=1.0)
    assert place.centroids_um(slots) == {"A": pytest.approx(hand_a), "B": pytest.approx(hand_b)}
    assert not place.is_common_centroid(slots, "AB")
    assert not place.is_common_centroid(slots, "BA")
    assert place.is_common_centroid(slots, "AB", tolerance_um=3.0)
    assert not place.is_common_centroid(slots, "BA", tolerance_um=2.999)


@pytest.mark.parametrize("ratio, message", [
    (3, "ratio = 3 is odd"),
    (9, "ratio = 9 is odd"),
    (1, "ratio = 1 must be a whole number of at least 2"),
    (0, "ratio = 0 must be"),
    (-2, "ratio = -2 must be"),
    (8.0, "ratio = 8.0 must be a whole number"),
    ("8", "ratio = '8' must be a whole number"),
    (True, "ratio = True must be a whole number"),
])
def test_mirror_refuses_a_ratio_it_cannot_centre(ratio, message):
    print(f"refusing ratio {ratio!r}")
    with pytest.raises(ValueError) as error:
        place.mirror_pattern(ratio)
    assert message in str(error.value)


def test_mirror_row_refuses_bad_rows():
    print("refusing -1 dummies a side and a row of dummies alone: "
          "expect 'dummies_per_side = -1 is negative' and 'only dummies'")
    with pytest.raises(ValueError, match="dummies_per_side = -1 is negative"):
        place.mirror_row(8, -1, 4, 1.0)
    with pytest.raises(ValueError, match="only dummies"):
        place.centroids_um(place.place_row("", 2, 4, 1.0))
