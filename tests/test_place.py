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
    assert place.centroid_x_um(slots, "A") == pytest.approx(3.0)
    assert place.centroid_x_um(slots, "B") == pytest.approx(5.0)
    assert not place.is_common_centroid(slots, "AB")
    assert not place.is_common_centroid(slots, "BA")


def test_bad_patterns_are_refused():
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
