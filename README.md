# mazlit

Mazlit is a self-calibrating photodiode receiver macro on SKY130 for a pulsed time-of-flight ranging
chip. A shunt-feedback common-source cascode TIA turns the current of an off-die photodiode into a
voltage, and a matched dummy TIA behind a slow RC filter gives the reference. A resistively loaded
post-amplifier delivers the difference as a differential output, each side loaded by 150 fF. The
macro is powered down between laser bursts. After every wake-up, a SAR search in SystemVerilog
sets a 6-bit current DAC at the TIA input so that the differential output offset is nulled before
the burst arrives.

A close target returns an echo many times full scale. With the pin `gain_lo` high at the rise of
`en`, the burst runs in low gain: the transimpedance is 12 dB lower and the receiver stays
linear to 40 uA. The step is taken in the post-amplifier, the TIA's follower sinks rise and the
DAC's range doubles, while the TIA keeps its feedback and input impedance. An input clamp holds
`in` below 1.2 V under a 400 uA echo in both gains.

The two TIA load resistors hang from an internal supply, `vddl`, made from `vdd` through 200 ohm
with 47 pF of on-die MOS capacitance, so a 20 mV supply step with a 1 ns edge, as the laser
driver on the same die causes, moves the output by less than 2 mV. The bandwidth holds 250 MHz
for a photodiode from 0.5 to 1.0 pF; at 1.2 pF it does not at the slow corners (see Results).

The noise near the band edge is lowered by series inductive noise matching: an off-die 160 nH
inductor between the 1 pF photodiode and the pad resonates with the diode capacitance near
400 MHz (Ye Lu, "Design and Analysis of Low Noise Transimpedance Amplifiers for 10 Gb/s Optical
Receivers", Chapter 4.4.2). Every bench that sees the input also runs with the inductor shorted.

```
            bench (off-die)        |                          macro
                                   |        lo: sinks x2.7           lo: gain -12 dB
 Ipd --+--- L 160n, Q 30 ---+ pad -+- in -> [TIA main] -out----> [post-amp] -outp/outn-> 2 x 150 fF
       |                    |      |   ^                          ^   |
     Cpd 1p             0.2 pF     |   |     [TIA dummy]-RC 1MHz--ref |
                                   |   +--[input clamp]               v
                                   | [DAC 6b + clamp] <--dac[5:0]--+ [preamp]->[StrongARM]-dec-+
                                   |   lo: range x2                |                           |
                                   |  [beta-multiplier bias] -> [core filter] -> core          |
                                   |     [rx_ctrl: sequencer + SAR, clk 50 MHz] <--------------+
                                   |        ^ en   ^ gain_lo   lo -> core, post-amp, DAC
```

## Pins

| pin | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.7 to 1.9 V, and ground |
| `in` | analog input | photodiode anode through the pad and the series inductor; light drives current into it |
| `outp`, `outn` | analog output | differential output, rises with light; 150 fF on each side inside |
| `clk` | digital input | 50 MHz; may run while `en` is low |
| `rst_n` | digital input | chip reset, active low, asynchronous |
| `en` | digital input | low powers the receiver down; a rising edge starts wake-up and calibration |
| `gain_lo` | digital input | low gain for the next burst; taken once, with `on`, after the rise of `en`; must be steady for 60 ns after that rise |
| `ready` | digital output | high once the offset search has ended |

## Results

The datasheet for integrators is [doc/datasheet.rst](doc/datasheet.rst). It holds the pins, operating conditions,
wake-up sequence, the electrical characteristics over the four corners and the main curves.

Every figure below comes from the full `signoff run signoff/mazlit.toml --release` of commit
f5cd725 on 2026-12-23, in the clean clone where `.ci/run` had just run, and from the runs of the
six block configurations in that `.ci/run`, each SIGNOFF PASS. The corners are the four locked
ones (tt 1.8 V 27 C, ss_cold 1.7 V -20 C, ss_hot 1.7 V 85 C, ff_hot 1.9 V 85 C, with the kit's
resistor and capacitor corners). The last column says which netlist made the figure. "Six blocks
extracted" means that the run simulated the extracted core, load supply filter, core filter,
post-amplifier, preamplifier and StrongARM latch from their drawn layouts, with the bias block,
the DAC, the input clamp and the wires between blocks as schematic. signoff prints these rows as
"met on the schematic" because those blocks of the same netlist are schematic, while the run's
`cells.spice` holds the extracted ones. Every locked row is met. Of the rows of the project's
own, three photodiode-range rows are not met and stand in `signoff/pending` with their best
figures (see the last table).

| row | limit | worst | where | range over corners | netlist |
|---|---|---|---|---|---|
| transimpedance at 1 MHz | at least 66 dBohm | 71.1 dBohm | ff_hot | 71.1 to 74.6 | six blocks extracted |
| -3 dB bandwidth | at least 250 MHz | 262.1 MHz | ss_cold | 262.1 to 649.5 | six blocks extracted |
| input-referred noise, 10 kHz to 250 MHz | at most 100 nA rms | 53.0 nA rms | ss_hot |  | six blocks extracted |
| offset after calibration, 16 mismatch samples a corner | within 6 mV | -3.15 mV | ff_hot sample 16 | -3.15 to 2.68 | six blocks extracted |
| wake-up to within 5 mV | at most 2000 ns | 1490 ns | ss_hot | 1451 to 1490 | six blocks extracted |
| active supply current | at most 4.5 mA | 2.61 mA | tt |  | six blocks extracted |
| power-down supply current, clock running, logic as standard cells | at most 3 uA | 0.111 uA | ff_hot |  | six blocks extracted, logic in cells |
| pulse for 10 uA after calibration, typical | at least 20 mV | 44.3 mV | tt |  | six blocks extracted |
| pulse for 10 uA after calibration | at least 20 mV | 35.7 mV | ff_hot | 35.7 to 52.3 | six blocks extracted |
| main TIA phase margin, -20 and 85 C | at least 45 deg | 51.3 deg | tt temp=-20 | 51.3 to 59.1 | six blocks extracted |
| dummy TIA phase margin, -20 and 85 C | at least 45 deg | 60.0 deg | ff_hot temp=-20 | 60.0 to 65.8 | six blocks extracted |
| bias start-up to 5% | at most 1000 ns | 355.0 ns | ss_cold | 234.6 to 355.0 | six blocks extracted |
| model against transistors, integrated noise | at most 1.5 dB | 0.144 dB | ss_hot | 0.0857 to 0.144 | model and six blocks extracted |
| DAC current from `in` at code 0 | at least 20 uA | 22.8 uA | ss_cold | 22.8 to 39.5 | schematic (bias and DAC) |
| DAC current into `in` at code 63 | at least 19.4 uA | 22.0 uA | ss_cold | 22.0 to 38.0 | schematic (bias and DAC) |
| smallest DAC step | at least 0.1 uA | 0.704 uA | ss_cold | 0.704 to 1.2 | schematic (bias and DAC) |
| offset with 18 uA of ambient light | within 6 mV | 1.81 mV | tt | -1.75 to 1.81 | six blocks extracted |
| wake-up with 18 uA of ambient light | at most 2000 ns | 1490 ns | ss_hot | 1446 to 1490 | six blocks extracted |
| pulse on 18 uA of ambient light | at least 20 mV | 35.8 mV | ff_hot | 35.8 to 52.5 | six blocks extracted |
| recovery from a 100 uA, 20 ns pulse | at most 30 ns | 15.0 ns | ss_cold | 7.6 to 15.0 | six blocks extracted |
| code kept through the 100 uA pulse | kept | kept |  | every corner | six blocks extracted |
| peak of `in` in the 100 uA pulse | below 1.2 V | 0.922 V | ss_cold | 0.779 to 0.922 | six blocks extracted |
| offset after a search cut short by `en` | within 6 mV | 1.61 mV | ss_cold | -1.36 to 1.61 | six blocks extracted |
| wake-up from the second rising edge of `en` | at most 2000 ns | 1480 ns | ss_hot | 1441 to 1480 | six blocks extracted |
| model offset after calibration, mean + 3 sigma over 5000 bursts | at most 6 mV | 5.83 mV | ff_hot | 4.35 to 5.83 | model on six blocks extracted |
| noise matching at 250 MHz (stretch) | at least 1 dB | 1.8 dB | ss_hot | 1.8 to 2.03 | six blocks extracted |
| overshoot for a 10 uA pulse (stretch) | at most 10% | 4.74% | ff_hot | 3.69 to 4.74 | six blocks extracted |
| logic bench failures | 0 | 0 | RTL |  | RTL in Icarus |
| outputs unknown after reset | 0 | 0 | RTL |  | RTL in Icarus |
| flow setup slack, slow and fast, 5% derate | at least 0 ns | 12.9 ns | sky130hd |  | routed logic |
| flow hold slack, slow and fast, 5% derate | at least 0 ns | 0.095 ns | sky130hd |  | routed logic |
| routing and DRC violations of the flow | 0 | 0 | sky130hd |  | routed logic |

The low-gain state has rows of the project's own, held at the four corners by the same run:

| row | limit | worst | where | range over corners | netlist |
|---|---|---|---|---|---|
| gain step, transimpedance at 1 MHz high minus low | 11 to 13 dB | 11.5 dB | ff_hot | 11.5 to 12.0 | six blocks extracted |
| low-gain -3 dB bandwidth | at least 250 MHz | 254.2 MHz | ss_cold | 254.2 to 646.4 | six blocks extracted |
| low-gain main TIA phase margin, -20 and 85 C | at least 45 deg | 56.7 deg | tt temp=-20 | 56.7 to 67.4 | six blocks extracted |
| low-gain input impedance over high-gain at 398 MHz | at least 0.9 | 0.907 | ss_cold temp=85 | 0.907 to 0.939 | six blocks extracted |
| low-gain overshoot for a 40 uA pulse | at most 10% | 8.56% | tt | 6.15 to 8.56 | six blocks extracted |
| low-gain pulse at 40 uA against ten times 4 uA | within 1 dB | 0.163 dB | ss_hot | -0.0398 to 0.163 | six blocks extracted |
| low-gain input-referred noise | at most 200 nA rms | 73.5 nA rms | ss_hot |  | six blocks extracted |
| low-gain offset after calibration, 8 mismatch samples a corner | within 6 mV | -2.26 mV | ss_hot sample 4 | -2.26 to 1.79 | six blocks extracted |
| low-gain wake-up to within 5 mV | at most 2000 ns | 1488 ns | tt | 1448 to 1488 | six blocks extracted |
| offset after `gain_lo` falls with `en` high | within 6 mV | 1.05 mV | ss_cold | -0.686 to 1.05 | six blocks extracted |
| code kept after `gain_lo` falls with `en` high | kept | kept |  | every corner | six blocks extracted |
| low-gain offset with 18 uA of ambient light | within 6 mV | -0.767 mV | ss_hot | -0.767 to 0.713 | six blocks extracted |
| low-gain recovery from a 400 uA, 20 ns pulse | at most 30 ns | 9.38 ns | ss_hot | 8.01 to 9.38 | six blocks extracted |
| peak of `in` in the low-gain 400 uA pulse | below 1.2 V | 1.08 V | ss_hot | 1.01 to 1.08 | six blocks extracted |
| low-gain DAC current from `in` at code 0 | at least 40 uA | 45.6 uA | ss_cold | 45.6 to 78.9 | schematic (bias and DAC) |
| low-gain DAC current into `in` at code 63 | at least 40 uA | 43.9 uA | ss_cold | 43.9 to 76.1 | schematic (bias and DAC) |
| smallest low-gain DAC step | at least 0.1 uA | 1.41 uA | ss_cold | 1.41 to 2.39 | schematic (bias and DAC) |

The photodiode range and the supply step have rows of the project's own in the same run. The
three rows marked pending are missed and stand in `signoff/pending`:

| row | limit | worst | where | range over corners | netlist |
|---|---|---|---|---|---|
| -3 dB bandwidth, 0.8 pF photodiode | at least 250 MHz | 320.1 MHz | ss_cold | 320.1 to 728.2 | six blocks extracted |
| -3 dB bandwidth, 1.2 pF photodiode (pending) | at least 250 MHz | 221.2 MHz | ss_cold | 221.2 to 482.9 | six blocks extracted |
| low-gain -3 dB bandwidth, 0.8 pF photodiode | at least 250 MHz | 312.8 MHz | ss_cold | 312.8 to 721.3 | six blocks extracted |
| low-gain -3 dB bandwidth, 1.2 pF photodiode (pending) | at least 250 MHz | 214.5 MHz | ss_cold | 214.5 to 534.1 | six blocks extracted |
| overshoot for a 10 uA pulse, 0.8 pF photodiode | at most 10% | 9.88% | ff_hot | 6.19 to 9.88 | six blocks extracted |
| low-gain overshoot for a 40 uA pulse, 0.8 pF photodiode (pending) | at most 10% | 14.9% | tt | 8.22 to 14.9 | six blocks extracted |
| input-referred noise, 1.2 pF photodiode | at most 100 nA rms | 56.0 nA rms | ss_hot |  | six blocks extracted |
| glitch of a 20 mV supply rise and fall with 1 ns edges | at most 2 mV | 1.39 mV | ss_hot | 0.802 to 1.39 | six blocks extracted |
| low-gain glitch of a 20 mV supply rise and fall with 1 ns edges | at most 1 mV | 0.598 mV | ss_hot | 0.401 to 0.598 | six blocks extracted |

Each drawn block has a configuration of its own with one row on the block alone, extracted, at
the four corners. All six are DRC clean in the kit's KLayout deck and in Magic's full rules
and match their schematics in LVS.

| configuration | row | limit | worst | where | range over corners |
|---|---|---|---|---|---|
| `signoff/rx_core.toml` | core bandwidth to `out`, post-amplifier on `out`, `vddl` from 200 ohm and 40 pF | at least 250 MHz | 271 MHz | ss_cold | 271 to 644 |
| `signoff/loadsup.toml` | -3 dB corner from vdd to `vddl`, both loads as 0.83 kohm to 1.2 V | at most 30 MHz | 23.5 MHz | ff_hot | 18.9 to 23.5 |
| `signoff/corefilter.toml` | lowest corner of the `ngate`, `pgate` and `cgate` filters, core and clamp as load | at least 1.5 MHz | 2.08 MHz | ss_hot | 2.08 to 3.17 |
| `signoff/postamp.toml` | post-amplifier bandwidth with its 150 fF loads and the preamplifier | at least 1000 MHz | 1652 MHz | ss_hot | 1652 to 2124 |
| `signoff/preamp.toml` | preamplifier bandwidth into the StrongARM latch | at least 65 MHz | 86.5 MHz | ss_hot | 86.5 to 120 |
| `signoff/strongarm.toml` | decision time at 1 mV, worse of both signs | at most 10 ns | 6.57 ns | ss_cold | 2.79 to 6.57 |

The seven planted faults are caught in the same runs:

| fault | slip | caught by |
|---|---|---|
| `loads_on_vdd` | the core's load supply pin tied to `vdd` at the top level instead of `vddl` | supply_step, 6.64 mV at ss_cold (fails at all four corners) |
| `dac_short_bit5` | bit 5 of the DAC drawn with 16 units | dac_monotonic, -1.89 uA at ff_hot |
| `dac_low_sink_polarity` | the DAC's low-gain sink switched by `lob` instead of `lowon` | dac_sink_low, 22.8 uA at ss_cold (fails at all four corners) |
| `comparator_pair_minimum` | preamp input pair drawn and netlisted at l=0.15 instead of 1.2 | model_offset, 15.0 mV at ff_hot (fails at all four corners) |
| `layout_out_beside_in` | `out` routed beside `in` in the drawn core | bandwidth, 227 MHz at ss_cold |
| `logic_ready_early` | `ready` raised with the last strobe, one cycle early | logic_bench, 512 failures |
| `strongarm_latch_asymmetric` (`signoff/strongarm.toml`) | one latch node's strap carried 1.33 um past its twin's | latch_decide, 20 ns ("no decision") at all four corners |

Against the release of 312b8a8, the loads' filter and the 15% more source current moved the
rows below by more than their printed digits (design notes, "Front end for real photodiodes and
supplies"):

| row | 312b8a8 | f5cd725 | cause |
|---|---|---|---|
| bandwidth, ss_cold | 277.9 MHz | 262.1 MHz | the filter's drop takes load current off the input device; the 15% more source current gives most of it back |
| low-gain bandwidth, ss_cold | 271.0 MHz | 254.2 MHz | the same |
| low-gain input impedance ratio, ss_cold at 85 C | 0.910 | 0.907 | the same |
| overshoot for 10 uA, ff_hot (stretch) | 6.05% | 4.74% | the drop falls hardest on the fast corners, where Zin was lowest |
| low-gain overshoot for 40 uA, tt | 9.14% | 8.56% | the same |
| main TIA phase margin, tt at -20 C | 50.2 deg | 51.3 deg | the same |
| recovery from 100 uA | 12.6 ns (ss_hot) | 15.0 ns (ss_cold) | moved with this change; not traced further |
| offset, 16 samples a corner | -3.21 to 3.09 mV | -3.15 to 2.68 mV | other mismatch draws, since the netlist holds other devices |
| low-gain offset, 8 samples a corner | -2.01 to 1.61 mV | -2.26 to 1.79 mV | the same |
| model offset, mean + 3 sigma | 5.75 mV (ff_hot) | 5.83 mV (ff_hot) | the same; 0.17 mV of margin, which the calibration-loop work addresses |

`.ci/run` in a fresh clone of commit f5cd725 with `shared` beside it, started with no HOME and
CI=true, was green: `make test` exited 0, every block configuration was SIGNOFF PASS, and
`signoff/mazlit.toml` was SIGNOFF OPEN with only the three pending rows open. `make test` took
1591 s (26.5 minutes) on 8 cores, so CI does **not** stay under 25 minutes. The receiver's spec
stage took 1022 s against 798 to 1049 s before, and its fault stage 510 s. The fault stage is
set by the planted `comparator_pair_minimum`, whose model bench ran its four corners one after
another (about 2 minutes each, from 00:46 to 00:55 in that run), while the other faults ended by
the fourth minute. The new rows add the supply bench, four receivers to the ac bench, four to
the step bench and one to the noise bench, and the load supply filter adds 49 devices to every
receiver. A first clean-clone run, of 1b73368, was stopped during its fault stage: its spec
stage had taken 1246 s, because the decoupling was then drawn as 147 fingers that the
extraction turned into 147 MOSFETs in every receiver. f5cd725 draws 49 single-finger units and
adds the 1.2 pF step receivers. The commits after it change only documents, the best figure
quoted in one pending reason and one merged test. A second clean-clone `.ci/run`, of 62b2d84,
was green with every receiver figure equal to the release run and took 1525 s (25.4 minutes),
again over the 25 minutes.

The release run, `signoff run signoff/mazlit.toml --release` in the same clone of f5cd725 after
`.ci/run`, gave **SIGNOFF FAIL**: lock 2 of 2, faults 6 of 6, and spec 53 of 56. The three rows
that fail are the pending rows bandwidth_12p (221.2 MHz at ss_cold), lowgain_bandwidth_12p
(214.5 MHz) and lowgain_overshoot_08p (14.9% at tt); the release accepts no open row. Every
locked row is met. The datasheet states the photodiode range that is met, 0.5 to 1.0 pF.

## Layout

![floorplan of the drawn blocks](doc/floorplan.png)

Six blocks are drawn, each by a short Magic script of its own in `layout/` on the kit's device
generators (pictures: `make layout-png`). The floorplan above places them as the wire loads of
`circuit/rx.spice` assume: the load supply filter left of the core beside its load resistors,
the core filter below the core with its filtered lines on the edge that faces it, the
post-amplifier right above the core's `out`, and the preamplifier and the StrongARM latch to
its right. Nothing joins them yet.

| block | script | size (um) | matching |
|---|---|---|---|
| `rx_core` | `layout/rx_core.tcl` | 117.9 x 74.4 | input pair in a two-dimensional common centroid with dummies inside its ring; cascodes, followers, sinks and pfet sources as interdigitated pairs; Rf and loads interleaved with dummies |
| `loadsup` | `layout/loadsup.tcl` | 100.9 x 91.9 | none needed; 49 identical MOS capacitor units in a 7 x 7 array with taps between them, the two 400 ohm resistors above |
| `corefilter` | `layout/corefilter.tcl` | 77.2 x 41.9 | none needed; three 1 pF MIMs in a row on the edge that faces the core |
| `postamp` | `layout/postamp.tcl` | 38.8 x 37.4 | mirror-symmetric; pair ABBABAAB with dummies, loads between dummies, the two 150 fF MIMs alike |
| `preamp` | `layout/preamp.tcl` | 28.8 x 87.3 | pair ABBA over BAAB with dummies in a ring, load segments ABBA with dummies, tail in one row |
| `strongarm` | `layout/strongarm.tcl` | 46.9 x 37.2 | mirror-symmetric about the clock devices; pair ABBABAAB with dummies; latch twins within 2 aF extracted |

![rx_core layout](doc/rx_core_layout.png)

`rx_core` has its input pair in the middle of the bottom row, with the cascodes, followers and
pfet sources above it. The four follower sinks sit at the end of the follower row, the 60 uA
pair in the middle and the low-gain pair outside them. The Rf and load resistors are on the
left, and the 5 pF reference capacitor is on the right, with the `fast` and `lo` inverters
above it. The bias block, the DAC and the input clamp are simulated as their schematics.
`doc/layout.rst` gives each block's floorplan, matching, extracted wiring and row, and the wire
loads between blocks.

## Benches

Every bench is a plain ngspice deck in `bench/` on the whole receiver (`circuit/rx.spice`),
behind the photodiode model, the 160 nH inductor with its 13.4 ohm and the 0.2 pF pad. Controls
are driven through 1 kohm with 200 ps edges.

| bench | what it runs | figures |
|---|---|---|
| ac | AC from the photodiode current to outp - outn at code 32, inductor in place and shorted, and in low gain; 0.8 and 1.2 pF photodiodes in both gains | `zt_dbohm` at 1 MHz, `bw_mhz` at the first -3 dB crossing, `peaking_db`, the same with `_short` and with `_low`, `gain_step_db`, and `bw_08p_mhz`, `bw_12p_mhz`, `bw_low_08p_mhz`, `bw_low_12p_mhz` |
| noise | `.noise` from 10 kHz to 250 MHz at code 40, inductor in place and shorted, in low gain, and with a 1.2 pF photodiode | `irn_na`, `irn_short_na`, `irn_low_na`, `irn_12p_na`, `match_db` (density at 250 MHz, shorted over in place) |
| loop | Middlebrook double injection between each follower output and its Rf, the main loop in both gains; input impedance at `in` without the photodiode network | `pm_main_deg`, `pm_dummy_deg`, `pm_main_low_deg`, the smallest margin over every unity crossing; `zin_high_ohm`, `zin_low_ohm` at 398 MHz and `zin_ratio` |
| step | 20 ns pulses with 200 ps edges: 10 uA in high gain, 40 and 4 uA in low gain, and 10 and 40 uA with 0.8 and 1.2 pF photodiodes | `overshoot_pct` and `overshoot_low_pct` of outp - outn over its settled pulse value, `linearity_low_db` (40 uA against ten times 4 uA), `overshoot_08p_pct`, `overshoot_low_08p_pct`, `overshoot_12p_pct`, `overshoot_low_12p_pct` |
| startup | `on` rising from a zero state, and a 10 us supply ramp with `on` high timed from vdd at 95% | `start_ns` to 5% of the final reference current, `settle_ns` to 0.3%, worst case |
| pd | `en` low with the 50 MHz clock running into `rx_ctrl` as transistors in the kit's standard cells, synthesised from the RTL, dark and then with 18 uA of light | `idd_ua`, supply current of the receiver and the logic averaged over 0.5 us in the dark, the logic's share `idd_logic_ua`, and `in_light_v` under light |
| dac | the DAC alone behind the bias block, code swept 0 to 63, `in` held at 0.62 V, in both gains | `dac_sink_ua` at code 0, `dac_source_ua` at code 63, `dac_lsb_ua`, `dac_dnl_lsb`, `dac_min_step_ua`, the half unit, the change of both full scales from 0.5 to 0.75 V, and the same with `_low` |
| wake | power-down, wake-up, calibration and one 10 uA pulse, with `rx_ctrl` in Icarus through d_cosim | `wake_ns` (enable to within 5 mV of the calibrated output), `idd_ma`, `pulse_mv`, `code`, `ref_err_mv` 1 ns before `fast` falls, `ref_hold_mv` at the last strobe |
| cal | the same sequence without light, 16 mismatch samples at every corner | `offset_mv` (mean over 100 ns from 200 ns after `ready`), `offset_raw_mv` (code 32 with the half-unit sink on, in the last 100 ns before the search) |
| ambient | the wake sequence with 18 uA of DC photocurrent from time zero through 1.2 us of power-down, and the 10 uA pulse on top | `offset_mv`, `offset_raw_mv`, `wake_ns`, `pulse_mv`, `code`, `in_pd_v` (`in` at the end of power-down) |
| overload | the wake sequence, then a 100 uA photodiode pulse of 20 ns with 200 ps edges (ten times full scale) | `recover_ns` (end of the pulse to within 5 mV of the calibrated output for good), `code_before`, `code_after`, `code_kept`, `peak_mv` and `undershoot_mv` against the calibrated output, `in_peak_v`, `offset_mv` |
| reenable | `en` rises, falls during the search while `cal` is high, and rises again 200 ns later, then one 10 uA pulse | `offset_mv`, `offset_raw_mv`, `wake_ns` from the second rising edge, `pulse_mv`, `code`, `off_ns` |
| wake_low | the wake sequence in low gain and a 40 uA pulse, then `gain_lo` falls with `en` high, then a 400 uA, 20 ns pulse | `wake_low_ns`, `idd_low_ma`, `pulse_low_mv`, `offset_low_mv`, `held_offset_mv` and `held_code_kept` after the toggle, `recover_low_ns`, `in_peak_low_v`, `code_low_kept` |
| cal_low | the cal sequence in low gain, 8 mismatch samples at every corner | `offset_low_mv`, `offset_raw_low_mv`, `code_low` |
| ambient_low | the ambient sequence in low gain, with a 40 uA pulse on top | `offset_low_mv`, `offset_raw_low_mv`, `wake_low_ns`, `pulse_low_mv`, `code_low` |
| supply | dark, code 32, both gains: supply to output from 1 kHz to 1 GHz, and 20 mV supply steps with 1 ns edges | `glitch_mv` and `glitch_low_mv` (larger of rise and fall), `psr_1m_db`, `psr_100m_db`, `psr_peak_db`, `step_up_mv`, `step_down_mv`, and the same with `_low` |
| core_ac | `signoff/rx_core.toml`: the drawn core alone, from the photodiode network to `out` with the post-amplifier as its load | `bw_mhz` |
| loadsup_ac | `signoff/loadsup.toml`: the load supply filter alone, driven from vdd, with both TIA loads as 0.83 kohm to 1.2 V | `corner_mhz` (-3 dB from vdd to vddl), `drop_mv` |
| photodiode | `make photodiode`, outside CI: ac and noise with the photodiode swept from 0.5 to 1.5 pF in 0.1 pF steps | `bw_0p5_mhz` to `bw_1p5_mhz`, the same with `_low`, `irn_0p5_na` to `irn_1p5_na` |
| corefilter_ac | `signoff/corefilter.toml`: the three bias filters, each driven through a 0 V probe on its bias line, with the core and input clamp as load | `ngate_mhz`, `pgate_mhz`, `cgate_mhz`, `slowest_mhz` |
| postamp_ac | `signoff/postamp.toml`: the post-amplifier in high gain from `sig` - `ref` through 1.6 kohm each, the preamplifier and latch on its outputs, at 1.05 and 1.45 V and with the comparator on and off | `bw_mhz`, the lowest of the four, with the gain |
| preamp_ac | `signoff/preamp.toml`: the preamplifier from inputs behind 131 ohm and 150 fF into the StrongARM latch | `gain_db`, `bw_mhz` |
| strongarm_decide | `signoff/strongarm.toml`: one strobe at +1 and -1 mV on the latch inputs, driven by the preamplifier | `decide_ns`, the worse of both signs, and each sign |
| model | `python3 -m model`: block simulations at the corner (operating points, block `.noise`, the DAC's currents and the comparator's offset over 12 fixed-seed mismatch draws), the fitted model of noise and offset, 5000 calibration bursts, and the transistors' `.noise` of the whole receiver to compare (`doc/model.rst`) | `noise_error_db`, the model's and the transistors' integrated noise, `offset_mean_mv`, `offset_sigma_mv`, `offset_within_pct`, `offset_3sigma_mv`, `comparator_sigma_mv`, `step_mv` |
| logic | Icarus self-checking bench around a model of the receiver, and a reset test from unknown flops | `failures`, `reset_unknowns` |
| flow | `flow/run.sh`: the stock OpenROAD flow on sky130hd to GDS, slack at the slow and fast libraries with a 5% derate, and the DRC of the routed block | `setup_slack_ns`, `hold_slack_ns`, `violations` |

Figures that several decks share are defined once, in ngspice control fragments in `bench/`
that the decks source. Each fragment deletes its results before it measures, so a missed
measure leaves a figure undefined and voids the run. Each has known-answer cases in
`tests/cases/`, run by `make check`.

| fragment | gives | used by |
|---|---|---|
| `bandwidth.ctl` | value at 1 MHz, first -3 dB crossing, peaking clamped at 0 | ac (seven times), core_ac, photodiode |
| `overshoot.ctl` | base, settled value, peak and overshoot of a pulse | step (seven times) |
| `sequence.ctl` | enable edge, `fast`, `ready`, settled window and code of the last wake-up | wake, cal, ambient, overload, reenable |
| `code.ctl` | code on d5 to d0 at a given time | sequence.ctl, overload |
| `offset.ctl` | calibrated and raw offset windows | wake, cal, ambient, overload, reenable |
| `within.ctl` | last entry into the 5 mV band around the calibrated output | settle.ctl, overload |
| `settle.ctl` | wake-up settling time and 10 uA pulse | wake, ambient, reenable |
| `margin.ctl` | smallest phase margin over every unity crossing | loop |
| `worst.ctl` | larger of two cases | startup |
| `glitch.ctl` | larger excursion after a supply rise and after its fall, with its sign, and the larger magnitude | supply |

## Commands

The main job runs the whole receiver at typical, as transistors with the logic in Icarus, through
power-down, wake-up, calibration and one 10 uA photodiode pulse, and prints its figures:

    make demo

The tests build everything from source and run `signoff run` on every configuration in `signoff/`:

    make test

Both need [signoff](#sign-off), ngspice 45 with d_cosim (`ivlng.so`), Icarus Verilog, Yosys with
its built-in `read_slang`, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`, which this
machine provides. `make` draws the six blocks with Magic into `build/layout/` and
synthesises `rx_ctrl` into `build/synth/rx_ctrl_cells.spice` before any bench runs. `.ci/run` installs the Debian
and Python packages that are missing and runs `make test`, then prints `signoff/pending`.

Two runs outside CI record the design beyond the locked corners. `make crossings` runs each
block's shortest bench at ten crossings of process, supply, temperature and passives
(`doc/crossings.rst`), and `make mismatch` runs the cal and ambient benches over 64 mismatch
samples at tt (`doc/mismatch.rst`). Both take `JOBS=N` for the number of cores. Both records
predate the gain step and were not run again for it. `make photodiode
PHOTODIODE_RUN_NAME="..."` sweeps the photodiode from 0.5 to 1.5 pF at the four corners and
writes `doc/datasheet/photodiode.rst` and its plot, and also takes `JOBS=N`. `make datasheet
RUN_NAME="..."` draws the plots and the characteristics tables of `doc/datasheet.rst` from the
full run in `build/signoff/mazlit`, whose ac, noise, supply, wake and model benches write the
curves.

## Sign-off

`signoff` is the sign-off tool this project needs. It runs the benches in `bench/` at the locked
corners and judges each figure against the specification's rows in `signoff/mazlit.limits.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `circuit/` | one ngspice subcircuit per block, and `rx.spice` with the instances and the wire loads between blocks |
| `layout/` | one Magic script a drawn block, `draw.tcl` with the painting procedures they share, and the script of the pictures |
| `rtl/` | `rx_ctrl.sv`, the sequencer and SAR |
| `synth/` | the Yosys script that maps `rx_ctrl` into the kit's standard cells, and the writer of its transistor-level netlist |
| `bench/` | ngspice decks, the input network and the co-simulation wrapper of the logic |
| `model/` | the Python model of offsets and noise, run as the model bench |
| `signoff/` | the configurations of the receiver and of each drawn block, the locked limits and the pending list |
| `crossings/`, `mismatch/`, `photodiode/` | the configurations of the three runs outside CI |
| `flow/` | the OpenROAD flow script for `rx_ctrl` on sky130hd |
| `tests/` | known-answer tests of the measurement fragments, the model and the scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its generator and plots, the model's notes, design notes, design failures, the review table, the layout notes and the records of the crossings and mismatch runs |
