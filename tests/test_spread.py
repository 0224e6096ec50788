import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "spread"

loader = importlib.util.spec_from_file_location("spread", ROOT / "bench" / "spread.py")
spread = importlib.util.module_from_spec(loader)
loader.loader.exec_module(spread)


# KNOWN ANSWERS
# offset_mv 1, 2, 3, 6; offset_raw_mv -6.5, 3.5, 12, 0.5; code 31, 34, 40, 29
def test_known_spread():
    summary, ends = spread.spread(CASES / "known", "cal")
    assert ends == []
    assert summary["offset_mv"]["samples"] == 4
    assert summary["offset_mv"]["mean"] == pytest.approx(3.0, abs=1e-9)
    assert summary["offset_mv"]["sigma"] == pytest.approx(math.sqrt(14 / 3), abs=1e-9)
    assert summary["offset_mv"]["min"] == 1.0
    assert summary["offset_mv"]["max"] == 6.0
    assert summary["offset_raw_mv"]["mean"] == pytest.approx(2.375, abs=1e-9)
    assert summary["offset_raw_mv"]["sigma"] == pytest.approx(math.sqrt(176.1875 / 3), abs=1e-9)
    assert summary["offset_raw_mv"]["min"] == -6.5
    assert summary["offset_raw_mv"]["max"] == 12.0
    assert summary["code"]["mean"] == pytest.approx(33.5, abs=1e-9)
    assert summary["code"]["sigma"] == pytest.approx(math.sqrt(23), abs=1e-9)


def test_known_spread_printed(capsys):
    assert spread.main([str(CASES / "known"), "cal"]) == 0
    lines = capsys.readouterr().out.splitlines()
    row = next(line.split() for line in lines if line.split()[:2] == ["cal", "offset_raw_mv"])
    assert row[2:] == ["4", "2.375", "7.663", "-6.500", "12.000"]
    assert "cal: code never at 0 or 63" in lines


# INPUTS THAT MUST FAIL
def test_code_at_an_end_fails(capsys):
    summary, ends = spread.spread(CASES / "ends", "ambient")
    assert ends == [2]
    assert spread.main([str(CASES / "ends"), "ambient"]) == 1
    assert "code at 0 or 63 in samples [2]" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("missing", "offset_mv printed 0 times"),
    ("twice", "offset_mv printed 2 times"),
    ("garbled", "'1.2.3' is not a number"),
])
def test_bad_sample_fails(case, message, capsys):
    with pytest.raises(spread.SpreadError, match=message):
        spread.spread(CASES / case, "cal")
    assert spread.main([str(CASES / case), "cal"]) == 1
    assert message in capsys.readouterr().err


def test_no_samples_fails(tmp_path, capsys):
    (tmp_path / "cal" / "tt").mkdir(parents=True)
    assert spread.main([str(tmp_path), "cal"]) == 1
    assert "no sample runs" in capsys.readouterr().err


def test_sample_without_log_fails(tmp_path):
    (tmp_path / "cal" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(spread.SpreadError, match="missing"):
        spread.spread(tmp_path, "cal")
