import re
from dataclasses import dataclass
from pathlib import Path

from . import netlist

# FREQUENCY GRID
# Every AC and noise analysis runs on the grid of bench/noise.sp, so the spectra line up point by point.
SWEEP = "dec 50 10k 250meg"
CODE = 40
COPIES = 16
SEARCH_STEPS = 9


@dataclass
class Setup:
    root: Path
    folder: Path
    header: Path
    cells: Path
    vdd: float
    seed: int = 11

    def circuit(self, name):
        return netlist.read(self.root / "circuit" / f"{name}.spice")


def bits(code: int) -> dict:
    return {f"d{bit}": (code >> bit) & 1 for bit in range(6)}


def mismatch_header(setup: Setup, seed: int) -> Path:
    """Copy of the corner header with mismatch switched on and its own seed."""
    text = netlist.read(setup.header)
    text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise netlist.NetlistError(f"{setup.header} has no MC_MM_SWITCH=0 and seed line to replace")
    path = setup.folder / f"header_mismatch_{seed}.spice"
    path.write_text(text)
    return path


def receiver_includes(setup: Setup) -> str:
    return "\n".join([
        f".include {setup.header}",
        f".include {setup.cells}",
        f".include {setup.root / 'circuit' / 'rx.spice'}",
        f".include {setup.root / 'bench' / 'frontend.spice'}",
    ]) + "\n"


def controls(code: int) -> str:
    """Static controls through 1 kohm as in the receiver benches, cal low."""
    text = ["vsup vdd 0 {vdd}", "von son 0 {vdd}", "vlow slow 0 0", "vhigh shigh 0 {vdd}",
            "ron son on 1k", "rcal slow cal 1k", "rfast slow fast 1k", "rlo slow lo 1k",
            "rstrobe slow strobe 1k"]
    for name, level in bits(code).items():
        text.append(f"r{name} {'shigh' if level else 'slow'} {name} 1k")
    return "\n".join(text) + "\n"


def schematic_core(setup: Setup) -> str:
    """The schematic core and a receiver around it, renamed beside the netlist's own cells."""
    core = netlist.subcircuit(setup.circuit("rx_core"), "rx_core")
    receiver = netlist.subcircuit(setup.circuit("rx"), "rx_open")
    return (netlist.rename(core, "rx_core", "rx_core_schematic")
            + netlist.rename(receiver, "rx_open", "rx_open_schematic", {"rx_core": "rx_core_schematic"}))


def write(setup: Setup, name: str, text: str) -> Path:
    path = setup.folder / f"{name}.sp"
    path.write_text(text)
    return path


# OPERATING POINT AND TRANSFER
# The extracted receiver gives the levels and the transimpedance, the schematic copy gives the
# device quantities by name, since the extracted core renumbers its devices.
SCHEMATIC_DEVICES = {"xmmin": "nfet_01v8_lvt", "xmmcas": "nfet_01v8", "xmmsrc": "pfet_01v8",
                     "xmmfol": "nfet_01v8"}
OP_NODES = {"v_in": "in", "v_out": "xrx.xrx.out", "v_ref": "xrx.xrx.ref", "v_outp": "outp",
            "v_outn": "outn", "v_fbm": "xrx.fbm", "v_pgate": "xrx.xrx.pgate",
            "v_cgate": "xrx.xrx.cgate", "v_ngate": "xrx.xrx.ngate", "v_dout": "xrx.xrx.xcore.dout",
            "s_in": "inm", "s_out": "xrxm.out", "s_dm": "xrxm.xcore.dm", "s_fbm": "fbmm",
            "s_pgate": "xrxm.pgate", "s_cgate": "xrxm.cgate", "s_ngate": "xrxm.ngate",
            "s_folm": "xrxm.xcore.folm", "s_vddl": "xrxm.vddl"}


def device(instance: str, kind: str) -> str:
    return f"m.{instance}.msky130_fd_pr__{kind}"


# The receiver behind the input network, with the inductor in place and shorted, as in the noise bench
RECEIVERS = ("ipd 0 anode dc 0 ac 1\nxfe anode in frontend\n"
             "xrx vdd 0 in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec rx\n"
             "ipds 0 anodes dc 0 ac 1\nxfes anodes ins frontend_short\n"
             "xrxs vdd 0 ins outps outns on cal fast lo strobe d5 d4 d3 d2 d1 d0 decs rx\n")


def operating_point(setup: Setup) -> Path:
    bench = controls(CODE)
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for name, node in OP_NODES.items():
        control += [f"let {name} = v({node})", f'echo "{name} = $&{name}"']
    for name, kind in SCHEMATIC_DEVICES.items():
        for quantity in ("gm", "gmbs", "gds", "id"):
            control += [f"let {name}_{quantity} = @{device('xrxm.xcore.' + name, kind)}[{quantity}]",
                        f'echo "{name}_{quantity} = $&{name}_{quantity}"']

    # DC transimpedance from a current into in
    control += ["dc ical -1u 1u 1u",
                "let zt_diff = ((v(outp)[2] - v(outn)[2]) - (v(outp)[0] - v(outn)[0])) / 2e-6",
                "let zt_out = (v(xrx.xrx.out)[2] - v(xrx.xrx.out)[0]) / 2e-6",
                'echo "zt_diff = $&zt_diff"', 'echo "zt_out = $&zt_out"']

    # Photodiode to out, inductor in place and shorted
    control += [f"ac {SWEEP}", "let zpd = mag(v(xrx.xrx.out))", "let zpd_short = mag(v(xrxs.xrx.out))",
                "wrdata transfer.txt zpd zpd_short"]
    text = ("Operating point and transfer of the receiver for the noise and offset model\n"
            + receiver_includes(setup) + schematic_core(setup) + bench
            + RECEIVERS + "ical 0 in dc 0\n"
            + "ipdm 0 anodem dc 0\nxfem anodem inm frontend\n"
            + "xrxm vdd 0 inm outpm outnm on cal fast lo strobe d5 d4 d3 d2 d1 d0 decm fbmm fbmm fbdm fbdm"
            + " rx_open_schematic\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return write(setup, "operating_point", text)


# BLOCK NOISE AND ADMITTANCE
NOISE_BLOCKS = (("stage", "v(stage)", "vgate"), ("load", "v(loadnoise)", "vgate"),
                ("rf", "v(rfnoise)", "vrf"), ("follower", "v(folnoise)", "vfolgate"),
                ("dac", "v(dacnoise)", "vdac"), ("post", "v(postp, postn)", "vsig"))


def blocks(setup: Setup, op: dict) -> Path:
    core = netlist.subcircuit(setup.circuit("rx_core"), "rx_core")
    lines = ["vsup vdd 0 {vdd}"]

    # Input stage: input device, cascode and pfet source with out held
    lines += [f"vgate gsrc 0 dc {op['s_in']} ac 1", "vsgate gsrc gate 0", "vsgatealone gsrc gatealone 0",
              f"vcgate cgate 0 dc {op['s_cgate']}", f"vpgate pgate 0 dc {op['s_pgate']}",
              f"vhold holds 0 dc {op['s_out']}", "vshold holds hold 0", "hstage stage 0 vshold 1",
              netlist.copy_device(core, "xmmin", "xin", ["drain", "gate", "0", "0"]),
              netlist.copy_device(core, "xmmcas", "xcas", ["hold", "cgate", "drain", "0"]),
              netlist.copy_device(core, "xmmsrc", "xsrc", ["drain", "pgate", "vdd", "vdd"]),
              f"vdrainalone drainalone 0 dc {op['s_dm']}",
              netlist.copy_device(core, "xmmin", "xinalone", ["drainalone", "gatealone", "0", "0"])]

    # Load resistor and Rf, each into a held node
    lines += [f"vload loads 0 dc {op['s_out']}", "vsload loads load 0", "hload loadnoise 0 vsload 1",
              f"vloadtop loadtop 0 dc {op['s_vddl']}",
              netlist.copy_device(core, "xrmload", "xload", ["loadtop", "load", "0"]),
              f"vrf rfs 0 dc {op['s_in']} ac 1", "vsrf rfs rfin 0", "hrf rfnoise 0 vsrf 1",
              f"vrffar rffar 0 dc {op['s_fbm']}",
              netlist.copy_device(core, "xrmf", "xrf", ["rffar", "rfin", "0"])]

    # Follower with its header and sink, fbm held
    lines += [f"vfolgate folgate 0 dc {op['s_out']} ac 0", f"vngate ngate 0 dc {op['s_ngate']}",
              f"vfbm fbms 0 dc {op['s_fbm']}", "vsfbm fbms fbm 0", "hfol folnoise 0 vsfbm 1",
              netlist.copy_device(core, "xmmfolen", "xfolen", ["folm", "pgate", "vdd", "vdd"]),
              netlist.copy_device(core, "xmmfol", "xfol", ["folm", "folgate", "fbm", "0"]),
              netlist.copy_device(core, "xmmsink", "xsink", ["fbm", "ngate", "0", "0"])]

    # DAC and input clamp behind their own bias, in held at its level
    lines += ["xbiasd vdd 0 vdd nbiasd pbiasd vcasd bias",
              "xfiltd vdd 0 vdd nbiasd pbiasd vcasd ngated pgated cgated corefilter",
              "xclampd vdd 0 dacout pgated ngated inclamp",
              "vcode code 0 dc " + str(CODE), "vcal dcal 0 dc 0",
              f"vdac dacs 0 dc {op['v_in']} ac 1", "vsdac dacs dacout 0", "hdac dacnoise 0 vsdac 1",
              "xdac vdd 0 dacout pbiasd nbiasd vdd dcal 0 d5 d4 d3 d2 d1 d0 dac"]
    for bit in range(6):
        lines.append(f"bd{bit} d{bit} 0 v={setup.vdd} * (floor((v(code) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")

    # Post-amplifier behind its own bias, inputs at the levels of out and ref
    lines += ["xbiasp vdd 0 vdd nbiasp pbiasp vcasp bias",
              f"vsig sig 0 dc {op['v_out']} ac 0", f"vref ref 0 dc {op['v_ref']}",
              "xpost vdd 0 sig ref postp postn nbiasp vdd 0 postamp"]

    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for name, instance, kind in (("fol", "xfol", "nfet_01v8"), ("sink", "xsink", "nfet_01v8")):
        for quantity in ("gm", "gmbs", "gds"):
            control += [f"let {name}_{quantity} = @{device(instance, kind)}[{quantity}]",
                        f'echo "{name}_{quantity} = $&{name}_{quantity}"']
    control += [f"ac {SWEEP}",
                "let omega = 2 * pi * real(frequency)",
                "let c_stage = abs(imag(i(vsgate))) / omega",
                "let gm_stage = mag(i(vshold))",
                "let g_rf = abs(real(i(vrf)))",
                "let c_rf = abs(imag(i(vrf))) / omega",
                "let c_dac = abs(imag(i(vdac))) / omega",
                "let c_static = abs(imag(i(vsgatealone))) / omega",
                "wrdata admittance.txt c_static c_stage gm_stage g_rf c_rf c_dac"]

    # Each noise run leaves its spectrum in plot noise1, noise3 and so on, and makes the total current.
    for index, (name, output, source) in enumerate(NOISE_BLOCKS):
        control += [f"noise {output} {source} {SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata noise_{name}.txt inoise_spectrum onoise_spectrum"]

    # DAC transfer, then the half unit at code 32
    control += ["dc vcode 0 63 1", "let dac_current = i(vdac)", "wrdata dac_transfer.txt dac_current",
                f"alter vcal dc = {setup.vdd}", "dc vcode 32 32 1", "let dac_half = i(vdac)",
                'echo "dac_half = $&dac_half"']
    text = ("Blocks of the receiver around its operating point\n"
            f".include {setup.header}\n.include {setup.cells}\n" + "\n".join(lines) + "\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return write(setup, "blocks", text)


# WHOLE RECEIVER
def receiver_noise(setup: Setup) -> Path:
    """The transistors' .noise of the whole receiver, as bench/noise.sp runs it."""
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"noise v(outp, outn) ipd {SWEEP}", "let total = inoise_total * 1e9",
               'echo "transistor_noise_na = $&total"', "setplot noise1",
               "wrdata receiver_noise.txt inoise_spectrum",
               f"noise v(outps, outns) ipds {SWEEP}", "let total = inoise_total * 1e9",
               'echo "transistor_noise_short_na = $&total"']
    text = ("Input-referred noise of the whole receiver, inductor in place and shorted\n"
            + receiver_includes(setup) + controls(CODE)
            + RECEIVERS
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return write(setup, "receiver_noise", text)


# MISMATCH DRAWS
# Every copy of a block draws its own mismatch, so one run holds all the draws of a corner.
def offsets(setup: Setup, copies: int = COPIES) -> Path:
    """TIA and post-amplifier offsets without the DAC, one copy a draw."""
    lines = ["vsup vdd 0 {vdd}", "xbias vdd 0 vdd nbias pbias vcas bias",
             "xfilt vdd 0 vdd nbias pbias vcas ngate pgate cgate corefilter"]
    control = ["set num_threads=1", "op"]
    for copy in range(1, copies + 1):
        lines += [f"xcore{copy} vdd 0 in{copy} out{copy} ref{copy} ngate pgate cgate 0 0 fb{copy} fb{copy}"
                  f" fbd{copy} fbd{copy} vddl{copy} rx_core",
                  f"xsup{copy} vdd 0 vddl{copy} loadsup",
                  f"xpost{copy} vdd 0 out{copy} ref{copy} outp{copy} outn{copy} nbias vdd 0 postamp"]
        control += [f"let tia_{copy} = v(out{copy}) - v(ref{copy})", f'echo "tia_{copy} = $&tia_{copy}"',
                    f"let raw_{copy} = v(outp{copy}) - v(outn{copy})", f'echo "raw_{copy} = $&raw_{copy}"']
    text = ("Offsets of the TIA and post-amplifier over mismatch draws\n"
            f".include {mismatch_header(setup, setup.seed)}\n.include {setup.cells}\n"
            + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return write(setup, "offsets", text)


DAC_SWITCHES = {**{f"bit{bit}": (f"xmout{bit}", "nfet_01v8_lvt") for bit in range(6)},
                "sink": ("xmsink", "nfet_01v8"), "half": ("xmhalfdump", "nfet_01v8")}


def dac_draws(setup: Setup, op: dict, copies: int = COPIES) -> Path:
    """Bit, sink and half-unit currents of each DAC copy at code 63, read in its switches."""
    lines = ["vsup vdd 0 {vdd}", "xbias vdd 0 vdd nbias pbias vcas bias", "vhigh high 0 dc {vdd}",
             "vcal cal 0 dc 0"]
    control = ["set num_threads=1", "op"]
    for copy in range(1, copies + 1):
        lines += [f"vdac{copy} dac{copy} 0 dc {op['v_in']}",
                  f"xdac{copy} vdd 0 dac{copy} pbias nbias high cal 0 high high high high high high dac"]
        for name, (switch, kind) in DAC_SWITCHES.items():
            control += [f"let {name}_{copy} = abs(@{device(f'xdac{copy}.{switch}', kind)}[id])",
                        f'echo "{name}_{copy} = $&{name}_{copy}"']
    text = ("Currents of the DAC over mismatch draws\n"
            f".include {mismatch_header(setup, setup.seed + 2)}\n.include {setup.cells}\n"
            + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return write(setup, "dac_draws", text)


# The comparator's threshold is the largest term of the residual offset after the quantisation,
# so it gets more draws than the other blocks, which narrows its confidence bound.
COMPARATOR_COPIES = 24
LATCH_WINDOW = 0.048      # V at the latch input, either side of the preamp's own offset
PROBE = 1e-3              # V, input step for the preamp gain


def comparator(setup: Setup, common_mode: float, copies: int = COMPARATOR_COPIES) -> Path:
    """Offset of the preamp and latch in each copy.

    The preamp's own offset and gain come from two operating points. A bisection on the latch
    decision then searches a window around it that spans LATCH_WINDOW at the latch input.
    """
    lines = ["vsup vdd 0 {vdd}", "xbias vdd 0 vdd nbias pbias vcas bias",
             f"vcm cm 0 dc {common_mode}",
             "vstrobe sdrive 0 pulse(0 {vdd} 2n 200p 200p 4.8n 20n)", "rstrobe sdrive strobe 1k",
             "cstrobe strobe 0 5f"]
    for copy in range(1, copies + 1):
        lines += [f"vp{copy} inp{copy} cm dc 0", f"vn{copy} inn{copy} cm dc 0",
                  f"xpre{copy} vdd 0 inp{copy} inn{copy} prep{copy} pren{copy} nbias vdd preamp",
                  f"cpp{copy} prep{copy} 0 3f", f"cpn{copy} pren{copy} 0 3f",
                  f"xlatch{copy} vdd 0 prep{copy} pren{copy} strobe dec{copy} strongarm"]

    # PREAMP OFFSET AND GAIN
    control = ["set num_threads=1", "op"]
    for copy in range(1, copies + 1):
        control += [f"let out = v(prep{copy}) - v(pren{copy})", f'set zero_{copy} = "$&out"']
    for copy in range(1, copies + 1):
        control += [f"alter vp{copy} dc = {PROBE / 2}", f"alter vn{copy} dc = {-PROBE / 2}"]
    control += ["op"]
    for copy in range(1, copies + 1):
        control += [f"let out = v(prep{copy}) - v(pren{copy})",
                    f"let gain = (out - $zero_{copy}) / {PROBE}", f'set gain_{copy} = "$&gain"',
                    f"let centre = -$zero_{copy} / gain", f"let width = {LATCH_WINDOW} / abs(gain)",
                    'let edge = centre - width', f'set low_{copy} = "$&edge"',
                    'let edge = centre + width', f'set high_{copy} = "$&edge"',
                    f'echo "preamp_{copy} = $&centre"', f'echo "gain_{copy} = $&gain"',
                    f'echo "window_{copy} = $&width"']

    # BISECTION ON THE DECISION
    # One strobe from the operating point decides, since the strobe resets the latch first.
    control.append(f"repeat {SEARCH_STEPS}")
    for copy in range(1, copies + 1):
        control += [f"let middle = ($low_{copy} + $high_{copy}) / 2", f'set middle_{copy} = "$&middle"',
                    "let side = middle / 2", f"alter vp{copy} dc = $&side",
                    "let side = -middle / 2", f"alter vn{copy} dc = $&side"]
    control += ["tran 100p 10n"]
    for copy in range(1, copies + 1):
        control += [f"meas tran decision find v(dec{copy}) at=9.5n",
                    f"if decision > {setup.vdd / 2}", f"set high_{copy} = $middle_{copy}", "else",
                    f"set low_{copy} = $middle_{copy}", "end", "unlet decision"]
    control += ["destroy all", "end"]
    for copy in range(1, copies + 1):
        control += [f"let found = ($low_{copy} + $high_{copy}) / 2", f'echo "comparator_{copy} = $&found"']
    text = ("Offset of the comparator over mismatch draws\n"
            f".include {mismatch_header(setup, setup.seed + 1)}\n.include {setup.cells}\n"
            + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return write(setup, "comparator", text)


# REFERENCE AT THE STROBES
FAST_FALL = 200e-9
CLOCK = 20e-9


def strobe_times():
    """Rising strobes of the search, counted in clocks from the fall of fast as rx_ctrl runs them."""
    return [FAST_FALL + CLOCK * (11 + 2 * bit) for bit in range(6)]


def reference(setup: Setup) -> Path:
    lines = ["vsup vdd 0 {vdd}", "xbias vdd 0 vdd nbias pbias vcas bias",
             "xfilt vdd 0 vdd nbias pbias vcas ngate pgate cgate corefilter",
             f"vfast fdrive 0 pwl(0 {{vdd}} {FAST_FALL} {{vdd}} {FAST_FALL + 200e-12} 0)",
             "rfast fdrive fast 1k",
             "xcore vdd 0 in out ref ngate pgate cgate fast 0 fb fb fbd fbd vddl rx_core",
             "xsup vdd 0 vddl loadsup"]
    end = strobe_times()[-1] + CLOCK
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 100p {end} 0 1n", "let ref_error = v(ref) - v(xcore.dout)",
               "wrdata reference.txt ref_error"]
    text = ("Reference of the dummy TIA after fast falls\n"
            + f".include {setup.header}\n.include {setup.cells}\n"
            + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return write(setup, "reference", text)
