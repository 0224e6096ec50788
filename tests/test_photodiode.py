import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "photodiode"
SPEC = CASES / "spec"

loader = importlib.util.spec_from_file_location("photodiode", ROOT / "doc" / "photodiode.py")
photodiode = importlib.util.module_from_spec(loader)
loader.loader.exec_module(photodiode)

BW = "bw_{}_mhz"
BW_LOW = "bw_low_{}_mhz"
IRN = "irn_{}_na"


# KNOWN ANSWERS
def test_point_names():
    assert [photodiode.point(capacitance) for capacitance in photodiode.CAPACITANCES] == [
        "0p5", "0p6", "0p7", "0p8", "0p9", "1p0", "1p1", "1p2", "1p3", "1p4", "1p5"]


def test_one_corner_every_point():
    figures = photodiode.corner_figures(SPEC, "tt")
    assert list(figures[BW].values()) == [858.7, 801.1, 750.8, 704.0, 657.2, 605.7, 541.3, 458.5,
                                          388.3, 340.5, 305.6]
    assert list(figures[BW_LOW].values()) == [852.2, 794.2, 744.7, 699.8, 657.2, 614.0, 566.3,
                                              507.5, 431.5, 364.8, 319.9]
    assert list(figures[IRN].values()) == [43.05, 43.63, 44.28, 45.01, 45.82, 46.68, 47.62, 52.3,
                                           49.66, 50.76, 51.91]
    assert list(figures[IRN]) == photodiode.CAPACITANCES


def test_every_corner():
    figures = photodiode.sweep(SPEC)
    assert list(figures[BW]) == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert [figures[BW][corner][1.0] for corner in photodiode.CORNERS] == [605.7, 560.1, 590.3,
                                                                           640.2]
    assert [figures[BW_LOW][corner][1.2] for corner in photodiode.CORNERS] == [507.5, 512.4, 498.6,
                                                                               520.1]
    assert [figures[IRN][corner][0.8] for corner in photodiode.CORNERS] == [45.01, 40.12, 51.2,
                                                                            53.4]
    assert figures[BW]["ff_hot"][0.5] == 944.6
    assert figures[IRN]["ss_cold"][1.5] == 46.72


# WORST CORNER
# The least bandwidth and the greatest noise, first, inside and last of the corners
@pytest.mark.parametrize("figure, which, capacitance, corner, value", [
    (BW, "least", 0.8, "tt", 704.0), (BW, "least", 1.0, "ss_cold", 560.1),
    (BW, "least", 1.2, "ff_hot", 455.0), (BW_LOW, "least", 0.8, "ss_cold", 690.2),
    (BW_LOW, "least", 1.2, "ss_hot", 498.6), (IRN, "greatest", 0.8, "ff_hot", 53.4),
    (IRN, "greatest", 1.0, "ss_hot", 52.99), (IRN, "greatest", 1.2, "tt", 52.3)])
def test_worst_of_run(figure, which, capacitance, corner, value):
    figures = photodiode.sweep(SPEC)[figure]
    at = {name: figures[name][capacitance] for name in photodiode.CORNERS}
    assert photodiode.worst(at, which) == (corner, value)


@pytest.mark.parametrize("values, which, corner", [
    ({"tt": 300.0, "ff_hot": 250.0}, "least", "ff_hot"),
    ({"tt": 250.0, "ff_hot": 300.0}, "least", "tt"),
    ({"tt": 90.0, "ss_hot": 110.0}, "greatest", "ss_hot"),
    ({"tt": 110.0, "ss_hot": 90.0}, "greatest", "tt"),
    ({"ss_hot": 80.0, "tt": 80.0}, "least", "tt"),
    ({"ff_hot": 80.0, "ss_cold": 80.0}, "greatest", "ss_cold")])
def test_worst_both_orders(values, which, corner):
    assert photodiode.worst(values, which) == (corner, values[corner])


def test_worst_unknown_sense_fails():
    with pytest.raises(photodiode.PhotodiodeError):
        photodiode.worst({"tt": 1.0}, "lowest")


# TABLE
def test_table_rows():
    text = photodiode.table(photodiode.sweep(SPEC), "the test run")
    assert "Figures from the test run. The drawn blocks are extracted" in text
    rows = [row.split("\n     - ") for row in text.split("   * -")[1:]]
    assert [cell.strip() for cell in rows[0]] == ["parameter", "photodiode", "tt", "ss_cold",
                                                  "ss_hot", "ff_hot", "worst", "unit"]
    assert len(rows) == 1 + 3 * 3
    assert [cell.strip() for cell in rows[1]] == [
        "-3 dB bandwidth, high gain", "0.8 pF", "704", "712", "730.4", "760.9", "704 (tt)", "MHz"]
    assert [cell.strip() for cell in rows[3]] == [
        "", "1.2 pF", "458.5", "470.2", "462.9", "455", "455 (ff_hot)", "MHz"]
    assert [cell.strip() for cell in rows[9]] == [
        "", "1.2 pF", "52.3", "43.07", "51.75", "49.88", "52.3 (tt)", "nA rms"]


# MISSING OR GARBLED INPUT
def test_missing_corner_fails():
    with pytest.raises(photodiode.PhotodiodeError, match="ss_cold"):
        photodiode.sweep(CASES / "only_tt")


@pytest.mark.parametrize("case, message", [
    ("garbled", "bw_1p0_mhz = '605.7x' is not a number"),
    ("empty", "irn_0p8_na = '' is not a number"),
    ("twice", "bw_low_1p2_mhz printed 2 times"),
    ("absent", "bw_1p5_mhz printed 0 times")])
def test_bad_log_fails(case, message):
    with pytest.raises(photodiode.PhotodiodeError, match=message):
        photodiode.corner_figures(CASES / case, "tt")


def test_extracted_core():
    photodiode.check_extracted(SPEC / "photodiode" / "tt")
    with pytest.raises(photodiode.PhotodiodeError, match="rx_core is not extracted"):
        photodiode.check_extracted(CASES / "schematic" / "photodiode" / "tt")


def test_missing_corner_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert photodiode.main([str(CASES / "only_tt"), str(out), "the test run"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("photodiode: ") and "ss_cold" in error
    assert not out.exists()
