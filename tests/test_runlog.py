import pytest

from mekta.runlog import check_log
from mekta.waveform import WaveformError

from test_readout import CASES

CLEAN = """Note: Compatibility modes selected: hs a

Circuit: * run at ss, 1.5 v, 0 c

Doing analysis at TEMP = 0.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
xmacro.xarray.xr0c0.q                      1.5
xmacro.xarray.xr0c0.qb                       0

No. of Data Rows : 2871
Note: Simulation executed from .control section
"""
IC_MISSED = "Warning : IC on non-existent node - xmacro.xarray.xr0c0.q, ignored\n   Please check line .ic v(xmacro.xarray.xr0c0.q)=1.5\n"
SAVE_MISSED = "Error: no such vector xmacro.xarray.xr3c5.qb\n"


def log_case(name, text):
    folder = CASES / name
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def test_clean_log_passes():
    check_log(log_case("runlog_clean", CLEAN))


def test_initial_condition_on_a_missing_node_fails():
    with pytest.raises(WaveformError, match="initial condition on a missing node"):
        check_log(log_case("runlog_ic", IC_MISSED + CLEAN))


def test_save_on_a_missing_node_fails():
    with pytest.raises(WaveformError, match="saved vector on a missing node.*xr3c5"):
        check_log(log_case("runlog_save", CLEAN.replace("No. of Data", SAVE_MISSED + "No. of Data")))


def test_missing_or_empty_log_fails():
    with pytest.raises(WaveformError, match="no run log"):
        check_log(CASES / "runlog_absent")
    with pytest.raises(WaveformError, match="empty"):
        check_log(log_case("runlog_empty", "\n"))
