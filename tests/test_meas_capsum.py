# ----------------------------------------------------------------------------
# test_meas_capsum.py   Tests of the core capacitance pair sums
# ----------------------------------------------------------------------------

import pytest

from meas import MeasurementError
from meas.capsum import pair_sums, parse_value, read_netlist

# Hand sums of capsum_known.spice, in fF
KNOWN = {
    "cap_gnd_pair0_ff":         5.5,
    "cap_gnd_pair90_ff":        5.75,
    "cap_gnd_diff_ff":         -0.25,
    "cap_bus_pair0_ff":         1.4,
    "cap_bus_pair90_ff":        1.3,
    "cap_bus_diff_ff":          0.1,
    "cap_bank_pair0_ff":        0.95,
    "cap_bank_pair90_ff":       0.35,
    "cap_bank_diff_ff":         0.6,
    "cap_within_pair0_ff":      2.0,
    "cap_within_pair90_ff":     0.5,
    "cap_within_diff_ff":       1.5,
    "cap_lo_gnd_pair0_ff":      5.5,
    "cap_lo_gnd_pair90_ff":     6.75,
    "cap_lo_gnd_diff_ff":      -1.25,
    "cap_lo_bus_pair0_ff":      1.7,
    "cap_lo_bus_pair90_ff":     1.3,
    "cap_lo_bus_diff_ff":       0.4,
    "cap_lo_within_pair0_ff":   2.6,
    "cap_lo_within_pair90_ff":  0.75,
    "cap_lo_within_diff_ff":    1.85,
    "cap_ph0_total_ff":         20.3,
    "cap_ph90_total_ff":        21.8,
    "cap_ph180_total_ff":       5.55,
    "cap_ph270_total_ff":       2.6,
}


def sums_of(cases, name):
    sums, schematic = pair_sums(read_netlist(cases / name))
    assert not schematic
    return sums


# -- Known sums ---------------------------------------------------------------

def test_known_sums(cases):
    sums = sums_of(cases, "capsum_known.spice")

    assert set(sums) == set(KNOWN)
    for name, value in KNOWN.items():
        assert sums[name] == pytest.approx(value, abs=1e-9), name


def test_node_order_counts_the_same(cases):
    known = sums_of(cases, "capsum_known.spice")
    reversed_nodes = sums_of(cases, "capsum_reversed.spice")

    for name, value in known.items():
        assert reversed_nodes[name] == pytest.approx(value, abs=1e-9), name


def test_mirrored_pairs_change_sign(cases):
    known = sums_of(cases, "capsum_known.spice")
    mirrored = sums_of(cases, "capsum_mirrored.spice")

    for group in ("gnd", "bus", "bank", "within", "lo_gnd", "lo_bus", "lo_within"):
        assert mirrored[f"cap_{group}_pair0_ff"] == pytest.approx(known[f"cap_{group}_pair90_ff"])
        assert mirrored[f"cap_{group}_pair90_ff"] == pytest.approx(known[f"cap_{group}_pair0_ff"])
        assert known[f"cap_{group}_diff_ff"] != 0
        assert mirrored[f"cap_{group}_diff_ff"] == pytest.approx(-known[f"cap_{group}_diff_ff"])


def test_schematic_gives_zero(cases):
    sums, schematic = pair_sums(read_netlist(cases / "capsum_schematic.spice"))

    assert schematic
    assert set(sums) == set(KNOWN)
    assert all(value == 0.0 for value in sums.values())


@pytest.mark.parametrize("token, farads", [
    ("3f", 3e-15), ("3fF", 3e-15), ("2.5e-15", 2.5e-15), ("0.001p", 1e-15),
    ("1.5meg", 1.5e6), ("2m", 2e-3), (".5u", 0.5e-6), ("4F", 4e-15),
])
def test_values(token, farads):
    assert parse_value(token, "test") == pytest.approx(farads, rel=1e-12)


# -- Failures -----------------------------------------------------------------

@pytest.mark.parametrize("token", ["3,2f", "x3f", "3fx", "", "-1f", "3 f"])
def test_bad_value_fails(token):
    with pytest.raises(MeasurementError):
        parse_value(token, "test")


@pytest.mark.parametrize("name, message", [
    ("missing.spice",            "not found"),
    ("capsum_no_phase.spice",    "no net PH0"),
    ("capsum_bad_value.spice",   "cannot read capacitance"),
    ("capsum_extra_field.spice", "unparsed capacitor line"),
    ("capsum_no_core.spice",     "no subcircuit core"),
    ("empty.txt",                "no subcircuit core"),
])
def test_bad_netlist_fails(cases, name, message):
    with pytest.raises(MeasurementError, match=message):
        read_netlist(cases / name)


@pytest.mark.parametrize("name, message", [
    ("capsum_no_wiring.spice", "no extracted capacitance"),
    ("capsum_ambiguous.spice", "net NETN"),
])
def test_bad_sums_fail(cases, name, message):
    with pytest.raises(MeasurementError, match=message):
        pair_sums(read_netlist(cases / name))
