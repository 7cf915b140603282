# Reading bench figures
import pytest

from benches import parse_figures


def test_figures_are_read_by_name():
    print("reading two figures and skipping ngspice chatter")
    text = "Circuit: * run at tt\nc_pf = 3.012\n  r_kohm = 2.9e+01 \nNo. of Data Rows : 1\n"
    assert parse_figures(text) == {"c_pf": 3.012, "r_kohm": 29.0}


def test_garbled_value_fails():
    print("reading 'c_pf = nan3': expect 'is not a number'")
    with pytest.raises(ValueError, match="c_pf = nan3 is not a number"):
        parse_figures("c_pf = nan3\n")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(value):
    print(f"reading 'esr_ohm = {value}': expect 'is not finite'")
    with pytest.raises(ValueError, match="is not finite"):
        parse_figures(f"esr_ohm = {value}\n")


def test_log_without_figures_fails():
    print("reading a log with only an ngspice error: expect \"no 'name = number' line\"")
    with pytest.raises(ValueError, match="no 'name = number' line"):
        parse_figures("Error: no such vector\n")
