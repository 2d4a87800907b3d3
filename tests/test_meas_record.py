# ----------------------------------------------------------------------------
# test_meas_record.py   Tests of the ngspice record readers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from meas import MeasurementError
from meas.record import core_netlist, read_ac, read_transient

# Both good cases come from a 1 kohm, 100 pF low-pass driven at v(a).
RC        = 1e-7
SINE_FREQ = 1e6


# -- Good records -------------------------------------------------------------

def test_transient_columns(cases):
    record = read_transient(cases / "tran_rc.txt")

    assert list(record) == ["time", "v(a)", "v(b)"]
    assert record["time"].size == 8
    assert record["time"][5] == pytest.approx(2.79555154e-09, rel=1e-9)
    assert np.allclose(record["v(a)"], np.sin(2 * np.pi * SINE_FREQ * record["time"]), atol=1e-8)
    assert record["v(b)"][7] == pytest.approx(3.01600600e-03, rel=1e-9)


def test_ac_complex_pairs(cases):
    record = read_ac(cases / "ac_rc.txt")
    frequency = record["frequency"]

    assert list(record) == ["frequency", "v(b)", "v(a)"]
    assert frequency.dtype == float
    assert np.allclose(frequency, np.linspace(1e5, 1e6, 5))
    assert np.allclose(record["v(a)"], 1.0)
    assert np.allclose(record["v(b)"], 1 / (1 + 2j * np.pi * frequency * RC), atol=1e-8)


# -- Bad records --------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "missing.txt",
    "empty.txt",
    "header_only.txt",
    "no_header.txt",
    "garbled.txt",
    "short_row.txt",
    "nan.txt",
    "time_falling.txt",
    "tran_duplicate.txt",
])
def test_bad_transient_fails(cases, name):
    with pytest.raises(MeasurementError):
        read_transient(cases / name)


def test_unpaired_ac_fails(cases):
    with pytest.raises(MeasurementError, match="not one complex vector"):
        read_ac(cases / "ac_unpaired.txt")


def test_wrong_scale_fails(cases):
    with pytest.raises(MeasurementError, match="scale"):
        read_ac(cases / "tran_rc.txt")
    with pytest.raises(MeasurementError, match="scale"):
        read_transient(cases / "ac_rc.txt")


# -- Which netlist of the core ----------------------------------------------

def _netlists(tmp_path, *names):
    for name in names:
        (tmp_path / name).write_text("* netlist\n")
    return tmp_path


def test_core_netlist_schematic(tmp_path):
    folder = _netlists(tmp_path, "core.schematic.spice", "bias.schematic.spice")
    assert core_netlist(folder) == "schematic"


def test_core_netlist_extracted(tmp_path):
    folder = _netlists(tmp_path, "core.spice", "bias.schematic.spice")
    assert core_netlist(folder) == "extracted core"


def test_core_netlist_both_kinds_fail(tmp_path):
    folder = _netlists(tmp_path, "core.spice", "core.schematic.spice")
    with pytest.raises(MeasurementError, match="both"):
        core_netlist(folder)


def test_core_netlist_missing_fails(tmp_path):
    folder = _netlists(tmp_path, "bias.schematic.spice")
    with pytest.raises(MeasurementError, match="no netlist of the core"):
        core_netlist(folder)
    with pytest.raises(MeasurementError):
        core_netlist(tmp_path / "absent")
