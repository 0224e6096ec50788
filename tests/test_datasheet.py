import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
SPEC = CASES / "spec"
SUPPLY = CASES / "supply"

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


def test_wrdata_three_series_by_name():
    scale, curve = datasheet.series(CASES / "wrdata" / "three.txt", datasheet.GAIN_SERIES)
    assert list(scale) == [1e6, 1e7, 1e8]
    assert list(curve["in_place"]) == [72.0, 71.5, 69.0]
    assert list(curve["shorted"]) == [71.0, 70.0, 60.0]
    assert list(curve["low"]) == [60.0, 59.5, 58.0]


def test_curves_every_corner():
    found = datasheet.curves(SPEC, "ac", "zt_curve.txt", datasheet.GAIN_SERIES)
    assert list(found) == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    frequency, curve = found["ss_cold"]
    assert list(frequency) == [1e6, 1e7]
    assert list(curve["in_place"]) == [74.4, 74.0]
    assert list(curve["shorted"]) == [74.3, 73.1]
    assert list(curve["low"]) == [62.4, 62.1]
    assert list(found["ff_hot"][1]["low"]) == [59.5, 59.4]


# SUPPLY RUN
def test_supply_characteristic():
    least, typical, greatest, corners = datasheet.characteristic(SUPPLY, "supply", "step_up_mv")
    assert (least, typical, greatest) == (-6.76378, -5.51131, -4.66227)
    assert corners == ["tt", "ss_cold", "ss_hot", "ff_hot"]


def test_supply_table_reads_every_figure():
    text = datasheet.table(SUPPLY, "the supply run", datasheet.SUPPLY_CHARACTERISTICS)
    rows = [row.split("\n     - ") for row in text.split("   * - ")[2:]]
    assert len(rows) == len(datasheet.SUPPLY_CHARACTERISTICS) == 12
    low_rise = rows[[label for label, *_ in datasheet.SUPPLY_CHARACTERISTICS].index(
        "Glitch for a 20 mV rise of vdd in 1 ns, low gain")]
    assert [cell.strip() for cell in low_rise[1:4]] == ["-1.8", "-1.481", "-1.299"]


@pytest.mark.parametrize("bench, worst", [("supply", "ss_hot"), ("worst_first", "tt"),
                                          ("worst_last", "ff_hot"), ("worst_tie", "tt")])
def test_worst_corner(bench, worst):
    assert datasheet.worst_corner(SUPPLY, bench, ["step_up_mv", "step_down_mv"]) == worst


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


@pytest.mark.parametrize("name, count", [("two.txt", 3), ("three.txt", 2), ("scales.txt", 3),
                                         ("garbled.txt", 3)])
def test_wrdata_refused(name, count):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.columns(CASES / "wrdata" / name, count)


def test_curves_missing_corner_fail():
    with pytest.raises(datasheet.DatasheetError, match="ff_hot"):
        datasheet.curves(SPEC, "noise", "noise_density.txt", datasheet.GAIN_SERIES)


def test_supply_figure_missing_fail():
    with pytest.raises(datasheet.DatasheetError, match="step_down_low_mv printed 0 times"):
        datasheet.table(CASES / "supply_missing", "the supply run",
                        datasheet.SUPPLY_CHARACTERISTICS)


def test_table_reports_every_bad_row():
    rows = [("Zt", "ac", "zt_dbohm", "dBohm", "extracted"),
            ("Absent", "absent", "zt_dbohm", "dBohm", "extracted"),
            ("Garbled", "garbled", "zt_dbohm", "dBohm", "extracted")]
    with pytest.raises(datasheet.DatasheetError) as failure:
        datasheet.table(SPEC, "the test run", rows)
    lines = str(failure.value).splitlines()
    assert len(lines) == 2
    assert "absent: no runs" in lines[0]
    assert "72.8x" in lines[1]


def test_missing_supply_folder_fails_whole(tmp_path, capsys):
    out = tmp_path / "out"
    assert datasheet.main([str(SPEC), str(tmp_path / "nowhere"), "the test run", str(out)]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert f"datasheet: supply: no runs under {tmp_path / 'nowhere' / 'supply'}" in errors
    assert any(line.startswith("datasheet: startup: no runs") for line in errors)
    assert not out.exists()


def test_missing_supply_folder_alone_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(datasheet, "CHARACTERISTICS",
                        [("Zt", "ac", "zt_dbohm", "dBohm", "extracted")])
    out = tmp_path / "out"
    assert datasheet.main([str(SPEC), str(tmp_path / "nowhere"), "the test run", str(out)]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"datasheet: supply: no runs under {tmp_path / 'nowhere' / 'supply'}"]
    assert not out.exists()
