import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "cells"
SCRIPT = ROOT / "synth" / "cells_spice.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

sys.path.insert(0, str(SCRIPT.parent))
import cells_spice  # noqa: E402


def generate(tmp_path, case, kit=CASES / "kit.spice", top="top"):
    out = tmp_path / "cells.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(case), str(kit), str(out),
                             "--top", top], capture_output=True, text=True, timeout=60)
    return result, out


# BAD VARIANTS OF THE KNOWN NETLIST
def variant(tmp_path, change):
    design = json.loads((CASES / "small.json").read_text())
    cells = design["modules"]["top"]["cells"]
    if change == "missing_cell":
        cells["$abc$12$auto$1"]["type"] = "sky130_fd_sc_hd__xor2_1"
    elif change == "open_input":
        del cells["state_reg"]["connections"]["RESET_B"]
    elif change == "undriven":
        cells["state_reg"]["connections"]["D"] = ["x"]
    path = tmp_path / f"{change}.json"
    path.write_text(json.dumps(design))
    return path


def truncated(tmp_path, name, size):
    path = tmp_path / f"truncated_{name}"
    path.write_text((CASES / name).read_text()[:size])
    return path


def subckt(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end + 1]


# KNOWN NETLIST
def test_instances_follow_the_spice_port_order(tmp_path):
    result, out = generate(tmp_path, CASES / "small.json")
    assert result.returncode == 0, result.stderr
    assert subckt(out.read_text(), "top") == [
        ".subckt top vdd vss clk rst_n a q_1 q_0 y",
        "x0_nand2_1 tie a vss vss vdd vdd y sky130_fd_sc_hd__nand2_1",
        "x1_dfrtp_1 clk vss rst_n vss vss vdd vdd q_0 sky130_fd_sc_hd__dfrtp_1",
        "x2_conb_1 vss vss vdd vdd tie x2_conb_1_lo sky130_fd_sc_hd__conb_1",
        "xstate_reg clk y rst_n vss vss vdd vdd q_1 sky130_fd_sc_hd__dfrtp_1",
        ".ends top",
    ]


def test_only_used_cells_are_copied(tmp_path):
    result, out = generate(tmp_path, CASES / "small.json")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "generated" in text.splitlines()[0].lower()
    copied = sorted(line.split()[1] for line in text.splitlines()
                    if line.startswith(".subckt ") and "sky130_fd_sc_hd__" in line.split()[1])
    assert copied == ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1",
                      "sky130_fd_sc_hd__nand2_1"]
    # The continuation line of dfrtp_1 is joined into its port list
    assert subckt(text, "sky130_fd_sc_hd__dfrtp_1")[0] == (
        ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q")


def test_junctions_from_width(tmp_path):
    result, out = generate(tmp_path, CASES / "small.json")
    assert result.returncode == 0, result.stderr
    nand = subckt(out.read_text(), "sky130_fd_sc_hd__nand2_1")
    assert nand[1].endswith("w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58")
    assert nand[3].endswith("w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    flop = subckt(out.read_text(), "sky130_fd_sc_hd__dfrtp_1")
    assert flop[2].endswith("ad=0.5 as=0.5 pd=3 ps=3")  # given junctions are kept
    conb = subckt(out.read_text(), "sky130_fd_sc_hd__conb_1")
    assert conb[1] == "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u"


def test_spice_numbers():
    assert cells_spice.spice_number("420000u") == pytest.approx(0.42)
    assert cells_spice.spice_number("1e+06u") == pytest.approx(1.0)
    assert cells_spice.spice_number("2meg") == pytest.approx(2e6)
    assert cells_spice.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(cells_spice.NetlistError):
        cells_spice.spice_number("0.42um")


def test_real_kit_port_order(tmp_path):
    assert KIT.is_file(), f"the kit's cell SPICE is missing: {KIT}"
    result, out = generate(tmp_path, CASES / "gate.json", kit=KIT, top="gate")
    assert result.returncode == 0, result.stderr
    assert subckt(out.read_text(), "gate")[1:3] == [
        "xclock_gate en clk vss vss vdd vdd clk_gated sky130_fd_sc_hd__and2_0",
        "xflop clk_gated d rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1",
    ]


# BAD INPUTS
@pytest.mark.parametrize("change, message", [
    ("missing_cell", "sky130_fd_sc_hd__xor2_1 of $abc$12$auto$1 is not in"),
    ("open_input", "input RESET_B of state_reg"),
    ("undriven", "connected to 'x'"),
])
def test_bad_netlist_fails(tmp_path, change, message):
    result, out = generate(tmp_path, variant(tmp_path, change))
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("case, kit, message", [
    ("garbled", "kit", "cannot read the Yosys netlist"),
    ("absent", "kit", "cannot read the Yosys netlist"),
    ("small", "no_ends", "sky130_fd_sc_hd__dfrtp_1 has no .ends"),
    ("small", "absent", "cannot read the kit"),
])
def test_unreadable_input_fails(tmp_path, case, kit, message):
    cases = {"small": CASES / "small.json", "absent": tmp_path / "absent.json",
             "garbled": truncated(tmp_path, "small.json", 700)}
    kits = {"kit": CASES / "kit.spice", "absent": tmp_path / "absent.spice",
            "no_ends": truncated(tmp_path, "kit.spice", 530)}
    result, out = generate(tmp_path, cases[case], kit=kits[kit])
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_wrong_top_fails(tmp_path):
    result, out = generate(tmp_path, CASES / "small.json", top="other")
    assert result.returncode != 0
    assert "no module other" in result.stderr
    assert not out.exists()


# CELL WRAPPER OF THE PD BENCH
# The wrapper calls rx_ctrl by position, so a port added to the RTL must be added to the call
# in the same place.
def test_wrapper_follows_the_synthesised_ports(tmp_path):
    design = tmp_path / "rx_ctrl.json"
    environment = dict(os.environ, RTL=str(ROOT / "rtl/rx_ctrl.sv"), LIBERTY=str(LIBERTY),
                       JSON=str(design), REPORT=str(tmp_path / "rx_ctrl.stat"))
    synthesis = subprocess.run([os.environ.get("YOSYS", "yosys"), "-q", "-c",
                                str(ROOT / "synth/rx_ctrl.tcl")],
                               env=environment, capture_output=True, text=True, timeout=600)
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
    result, out = generate(tmp_path, design, kit=KIT, top="rx_ctrl")
    assert result.returncode == 0, result.stderr
    ports = subckt(out.read_text(), "rx_ctrl")[0].split()[2:]

    wrapper = (ROOT / "bench/ctrl_cells.spice").read_text().splitlines()
    call = next(line.split() for line in wrapper if line.startswith("xcells "))
    assert call[-1] == "rx_ctrl"
    nodes = [{"vlogic": "vdd", "0": "vss"}.get(node, re.sub(r"^d(\d)$", r"dac_\1", node))
             for node in call[1:-1]]
    assert nodes == ports


def test_both_wrappers_have_one_port_list():
    def port_line(name):
        lines = (ROOT / "bench" / name).read_text().splitlines()
        return next(line for line in lines if line.startswith(".subckt ctrl "))
    assert port_line("ctrl_cells.spice") == port_line("ctrl.spice")
