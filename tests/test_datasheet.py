import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
SPEC = CASES / "spec"

loader = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)


# KNOWN ANSWERS
# zt_dbohm: least at ff_hot, the first folder; greatest at ss_cold
def test_least_first_greatest_inside():
    least, typical, greatest, corners = datasheet.characteristic(SPEC, "ac", "zt_dbohm")
    assert (least, typical, greatest) == (71.5, 72.8, 74.4)
    assert corners == ["tt", "ss_cold", "ss_hot", "ff_hot"]


# bw_mhz: greatest at ff_hot, the first folder; least at ss_cold
def test_greatest_first_least_inside():
    least, typical, greatest, _ = datasheet.characteristic(SPEC, "ac", "bw_mhz")
    assert (least, typical, greatest) == (279.0, 597.0, 640.0)


def test_samples_typical_is_tt_mean():
    least, typical, greatest, corners = datasheet.characteristic(SPEC, "cal", "offset_mv")
    assert typical == pytest.approx(-0.5, abs=1e-12)
    assert (least, greatest) == (-2.5, 4.0)
    assert corners == ["tt", "ss_hot"]


def test_two_temperatures_at_tt():
    least, typical, greatest, _ = datasheet.characteristic(SPEC, "loop", "pm_main_deg")
    assert (least, greatest) == (50.9, 59.0)
    assert typical == pytest.approx(54.95, abs=1e-12)


def test_one_corner_has_no_typical():
    least, typical, greatest, corners = datasheet.characteristic(SPEC, "pd", "idd_ua")
    assert typical is None
    assert (least, greatest, corners) == (0.097, 0.097, ["ff_hot"])


def test_command_bench_log():
    least, typical, greatest, corners = datasheet.characteristic(SPEC, "model", "offset_3sigma_mv")
    assert (least, typical, greatest, corners) == (4.5, 4.5, 4.5, ["tt"])


def test_table_row():
    text = datasheet.table(SPEC, "the test run", [("Zt", "ac", "zt_dbohm", "dBohm", "extracted")])
    assert "Figures from the test run." in text
    rows = text.split("   * - ")[2].split("\n     - ")
    assert [cell.strip() for cell in rows] == ["Zt", "71.5", "72.8", "74.4", "dBohm",
                                               "tt, ss_cold, ss_hot, ff_hot", "extracted"]


def test_wrdata_columns():
    scale, (first, second) = datasheet.columns(CASES / "wrdata" / "two.txt", 2)
    assert list(scale) == [1e6, 1e7, 1e8]
    assert list(first) == [72.0, 71.5, 69.0]
    assert list(second) == [71.0, 70.0, 60.0]


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("bench, figure", [("missing", "zt_dbohm"), ("garbled", "zt_dbohm"),
                                           ("twice", "zt_dbohm"), ("absent", "zt_dbohm"),
                                           ("both", "offset_3sigma_mv"),
                                           ("neither", "offset_3sigma_mv")])
def test_bad_runs_fail(bench, figure):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.characteristic(SPEC, bench, figure)


def test_wrdata_wrong_columns_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.columns(CASES / "wrdata" / "one.txt", 2)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.columns(CASES / "wrdata" / "absent.txt", 2)
