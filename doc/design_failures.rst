Design failures
===============

Each failure below was met while the first cut was simulated. The runs are scratch decks or
``signoff sim`` at the corner named, on the schematic.

TIA and post-amplifier
----------------------

- **Input current collapsed at the slow corners.** With the load resistor alone carrying the
  input device current, its drop fell to 0.23 V at ss_cold and 1.7 V, the TIA current roughly
  halved and the bandwidth fell to 169 MHz. A pfet_01v8 source from ``pbias`` now feeds the
  cascode source and carries most of the current, so gm follows the bias and not the load drop.
- **Inductor network underdamped.** A high loop gain pulled the TIA input impedance down to
  140 ohm, and the 160 nH and 1 pF network peaked by 5.7 dB. Rf/(1+T) is now near 400 ohm.
- **Corner spread of the input impedance.** Rf moves with the resistor corner while gm moved
  with the load drop, which gave a dip below -3 dB at ss_hot and over 10% overshoot at ff_hot.
  The load was raised to 1.66 kohm, Rf to 7.2 kohm, and the post-amplifier gain lowered to 0.55.
- **Unfiltered bias lines in the core.** The high source impedance of ``vcas`` let the cascode
  gates follow the signal (shorted bandwidth fell from 249 to 211 MHz at tt), and the mirrors
  multiplied the bias diode noise, so the input noise reached 77 nA at tt and 100 nA at ff_hot.
  ``nbias``, ``pbias`` and ``vcas`` are now low-passed near 3 MHz inside the core, and the
  post-amplifier tail gate likewise.
- **Charge injection of the fast switch.** The switch left 0.6 mV on ``ref`` when ``fast``
  fell. A half-size dummy device switched in antiphase now takes up the channel charge.

Bias and DAC
------------

- **A wide unit device is not N narrow ones.** A single pfet of w=13.44 carried 5.5 times less
  current per um than 32 fingers of 0.42 um, so bit 5 was about one LSB off. Each bit is now a
  multi-finger device of 0.42 um units.
- **Gate capacitance bypassed the degeneration.** Wide long units put about 2 pF on the bit-5
  source, which shorted its resistor above about 4 MHz (45 nA rms of noise). Short units bring
  the floor to 1.4 pA/rtHz.
- **Starved source reference.** A diode-fed reference under a 0.5 V source drop pushed the
  feeder into triode and left the LSB 15 to 25% low. A follower now drives the gate line.
- **Long feeders did not scale from the l=1 unit.** A single l=4 device gave 0.31 to 0.36 of a
  unit depending on corner. A stack of four l=1 devices holds 0.202 to 0.209.
- **Filter against settling.** The heavily filtered DAC gate lines took microseconds to settle
  from power-down. The filter resistors are bypassed for a timed window after ``on`` rises.
- **Leakage at ff_hot.** Logic at l=0.15 leaked 32 nA per off pfet, 0.17 to 0.6 uA in DAC
  power-down, and leakage into the megohm filters shifted gate lines by up to 19 mV. The DAC and
  bias logic and pull devices are now l=0.5.
- **pbias 15% above nbias.** The short weak-inversion copy that feeds the ``pbias`` diode ran
  high at equal drain voltage. It was trimmed from w=80 to w=72.
- **Half-unit sink released charge onto the sink gate.** When ``cal`` fell, the half-unit sink
  was cut off at its drain, which fell to vss, and its gate charge moved the 20 uA sink by
  0.6 uA for about a microsecond. The calibrated offset was 3.4 mV at tt in the wake bench and
  0.3 mV after the fix. The half unit is now steered to vdd while ``cal`` is low.

Comparator
----------

- **SR latch driven straight from the StrongARM nodes.** The NAND latch loaded the two latch
  nodes unequally, depending on its state, which gave an offset above 8 mV toward the last
  decision, so ``dec`` stuck. One inverter now buffers each latch node, followed by a NOR latch.
- **SR latch metastable at the operating point.** The symmetric latch came out of the operating
  point half-way and drew 26 uA in the power-down transient. One of its nfets is now wider than
  its twin (0.6 against 0.42 um), so it settles into a state at every corner.
- **Leaky short pfets.** A pfet_01v8 at L = 0.15 um leaks about 45 nA/um at ff_hot, 250 nA in the
  latch. Every pfet that is off in power-down is now at L = 0.35 um.
- **Slow preamplifier recovery.** With 24 kohm loads the preamplifier had not recovered from a
  40 mV input 8 ns later at ss_cold. It now runs 80 uA with 12 kohm loads.
- **Offset at ff_hot.** The latch at its high input common mode dominated, 1.12 mV rms in all.
  The preamplifier pair is now 72 um2 and the latch pair 32 um2, for 0.82 mV rms in 20 samples.

Logic
-----

- **Short first clock pulse.** With ``clk`` gated by an AND, ``en`` rising while ``clk`` is high
  gives a short first pulse, which Icarus lets clock the first synchroniser flop as its reset
  releases, so the wake-up starts one cycle early (``on`` 31.5 to 36.5 ns after ``en``). This is
  the one-cycle uncertainty of any reset synchroniser on an asynchronous enable, and the
  calibrated code is unchanged. A latch-based clock gate would remove the pulse, but its clock
  inverter toggles in power-down (about 0.03 pJ a cycle in the kit's ff Liberty for
  sky130_fd_sc_hd__dlclkp_1, 0.8 uA at 50 MHz and 1.9 V), so we keep the AND. The logic bench
  expects the start two or three edges after ``en``, with ``on`` 20 to 60 ns after it.
- **An Icarus quirk.** ``$isunknown`` on a concatenation of known values returned 1 in Icarus 13,
  so the testbenches test single signals or bits.

Logic at transistor level
-------------------------

These were met while ``rx_ctrl`` was first synthesised into standard cells for the pd bench
(``make cells`` and ``signoff sim``, fc9730d).

- **Power-domain cells in the mapping.** With the whole typical Liberty, abc used
  lpflow_inputiso1p_1 and lpflow_isobufsrc_1, which are isolation cells for a second supply.
  dfflibmap and abc now exclude the lpflow and probe cells, as the flow's platform does.
- **A buffer on an alias.** ``assign run_n = sync[1]`` left two names on one net, and
  ``insbuf`` placed a buf_1 between them. The script now splits the vectors before it purges
  the names, so a buffer is only added where a port would need one (none at present).
- **An unused tie output taken for an open input.** Yosys gives the directions of connected
  pins only, so the unused LO pin of conb_1 looked like an open input and the generator
  stopped. It now takes the pin directions from the Liberty blackboxes that Yosys reads.
- **Run time of the pd bench.** With some 1300 transistors of logic a corner takes about
  6.5 minutes, against 32 s with the logic in Icarus. KLU brought the tt run to 4.7 minutes and
  moved ``idd_ua`` from 3.83 to 3.86 nA, so the deck keeps the default solver like the others.

Benches
-------

- **Comparisons in the control language.** ``>`` inside a ``let`` is taken as an output
  redirect by ngspice and voided the wake run. The decks use ``gt``.
- **Time step of the whole-circuit runs.** A 20 ps step took 7.5 minutes for the wake bench.
  A 200 ps step runs in about 70 s and agrees with a 50 ps step within 0.01 mV at the output.
- **Noise definitions.** ``meas`` does not act on noise results, so the density at 250 MHz
  comes from a one-point ``.noise`` run, and ``.noise`` does nothing unless its input source has
  an ``ac`` value.
- **Reference error taken on the edge.** ``ref_err_mv`` was first read at the 50% crossing of
  ``fast``, where the switch's own transition kicks ``dout`` for a few hundred picoseconds, and
  read -3.4 mV at ff_hot. It is now taken 1 ns ahead of the edge (-0.04 mV at ff_hot), and the
  error that the search sees is printed as ``ref_hold_mv`` at the last strobe (-0.13 mV).

Second cut
----------

These were met while the DAC range and the power-down input were reworked after the review of
the first cut. The runs are ``signoff sim`` or scratch decks on the schematic, at the commit
named.

- **DAC range short at the cold corners.** The unit follows VT/R, so the dac bench on the
  circuit of 1eeea0b gave 14.5 uA of sink at code 0 and 15.4 uA of source at code 63 at ss_cold,
  and 18.2 uA of source at ss_hot. The unit is now 0.83 uA nominal and the sink 32 units, for
  21.0 and 20.3 uA at ss_cold (dac, ss_cold, 97be1d6).
- **Sink drifted against the units.** With its reference fed from ``pbias``, the sink was 29.9
  units at ss_cold and 33.9 units at ff_hot (dac, 3193b0a). ``pbias`` runs at 0.875 of ``nbias``
  at ss_cold and 0.941 at ff_hot (scratch operating point, 3193b0a), and the range at ss_cold
  had to be bought with a larger unit. Both references now take their current from ``nbias``,
  and the sink is 32.0 to 32.3 units (dac, all corners, 97be1d6).
- **Unbalanced code 32 cost bandwidth.** In an intermediate sizing the sink exceeded 32 units
  by 2.45 uA at ss_hot. The DC current through Rf moved the output levels, and ac.bw_mhz fell
  from 287 to 278 MHz (ac, ss_hot, scratch copy). The same deck with 2.45 uA of DC photocurrent
  added gave 290 MHz. At 3193b0a the sink was 1.0 uA over and gave 285 MHz, and with the
  balanced sink of 97be1d6 the bandwidth is 288 MHz (ac, ss_hot).
- **Bit switches cut the sources off near 0.70 V.** A regular nfet switch with its gate at vdd
  and its source at ``in`` ran out of gate drive at ss_cold, where the TIA holds ``in`` at
  0.67 V. With all bits on, the output current of an intermediate sizing fell from 20.3 uA at
  0.68 V to 13.9 uA at 0.74 V (scratch sweep, ss_cold). The dac bench held ``out`` at 0.62 V
  and did not show it. The switches are now nfet_01v8_lvt, and the bench prints the change of
  both full-scale currents from 0.5 to 0.75 V, under 3% at every corner (dac, 97be1d6).
- **An input clamp drew 122 uA in power-down.** An nfet from ``in`` to vss, gated by the DAC's
  ``sleep``, was tried for the light in power-down. The main follower still conducts there,
  because its gate ``out`` sits at vdd through the load resistor, so it drove the clamp through
  Rf: pd.idd_ua rose to 122 uA at ff_hot and 81 uA at ss_cold, and ``in`` sat at 0.49 V under
  18 uA at ff_hot (pd, scratch copy with the clamp). The clamp went into the design together with pfet headers
  that cut both followers off in power-down (below).

Benches (second cut)
--------------------

- **Control vectors lost between analyses.** A vector made with ``let`` belongs to the plot of
  the last analysis, so the code sweep's results were gone once the next ``dc`` ran. The dac
  bench carries values from one analysis to the next in ``set`` variables.


Power-down input and reference (second cut)
-------------------------------------------

- **Input clamp fed by the follower, closed.** The clamp that drew 122 uA is now in the DAC,
  and pfet headers gated by ``pgate`` cut both follower drains off while ``on`` is low. The pd
  bench gave 0.097 uA with ``in`` at 0.053 V under 18 uA at ff_hot (extracted, 35ab9ac).
- **Reference error taken for switch charge.** The error of ``ref`` at the last strobe grew at
  the ss corners, which looked like a turn-off kick that the half-size dummy did not cancel.
  The waveforms (wake, ss_hot, schematic scratch copy, 35ab9ac) show a kick of 0.05 mV. The
  error is the lag of ``ref`` behind ``dout``, which still drifts because ``pgate`` settles
  with about 230 ns. The 51 kohm filter resistor in ``corefilter`` drives 1 pF plus 3.6 pF of
  source gates. A resistor near 12.9 kohm brings ``ref_hold_mv`` within 0.01 mV at every corner
  in a scratch copy, and ``xrpfilt`` is now 12.9 kohm (l=12).
- **Headers slowed the pgate line.** The follower headers add 0.25 pF to ``pgate``, and
  ``ref_hold_mv`` at ss_hot moved from -1.51 mV (schematic, 97be1d6) to -1.79 mV (schematic,
  35ab9ac) and -1.99 mV on the extracted core.
- **vdd port label on nothing.** Once the follower drains left the vdd track at y = 39.5 um,
  the vdd column began at y = 49.2 um and its label at y = 45 um lay below it. LVS reported
  the whole supply as an unlabelled well net. The label is now at y = 60 um.
- **Header gate pads below the metal1 minimum area.** The kit generator contacts an l=0.35
  gate at both ends, and each bottom pad alone failed met1.6 (48 errors in Magic, 16 in
  KLayout). A metal1 strap now joins the bottom pads of each header unit.
- **Header column in the path of the layout fault.** A ``folm`` column at x = 20 um would have
  overlapped the ``out`` column that the layout fault moves to x = 19.7 um and shorted the two
  nets in the faulty copy. The header columns are at 21 and 22 um.

Drawn core
----------

These were met while ``rx_core`` was drawn in ``layout/rx_core.tcl`` and checked with
``signoff run signoff/rx_core.toml`` (commits a513a8c to 35ab9ac).

- **Strap positions off by half a micron.** Tcl divides integers as integers, so ``w/2`` gave 2
  for w=5 and the cascode gate straps landed on the drain stripes, which shorted ``out`` to
  ``cgate``. Sizes are converted to doubles first.
- **Gate tracks swapped in the second input row.** The ``in`` and ``din`` track offsets were
  taken from each row's own edge, which swaps them in the upper row, and LVS saw extra lvt
  devices. Each row now names its own tracks.
- **Latch-up and minimum-area errors.** The pfet row was more than 15 um from an n-tap and the
  followers from a p-tap, and isolated via pads and the unused gate pads of the l=0.35 pfets
  were under the minimum area. An n-tap row under the pfets, p-tap columns beside the cascodes
  and followers, minimum-length metal3 columns and no top contacts on the small pfets fixed
  them.
- **Resistors split in series change the circuit.** Each piece carries its own head
  resistance of about 220 ohm, so loads drawn as two halves grew by about a sixth and the
  bandwidth at ss_hot moved from 281 to 311 MHz, while LVS still matched on the summed length.
  Rf and the loads stay whole.
- **Stale layout in a scratch copy.** ``git archive`` gives files old timestamps, so
  ``make layout`` kept a GDS from an LVS-failing trial, and ``signoff sim`` simulated it. A
  scratch copy now runs ``signoff extract`` before it simulates.
- **vdd label on nothing.** Once the follower drains left the vdd track, the vdd column began
  above its label, and LVS reported the supply as an unlabelled well net. The label was moved
  onto the column.

Ambient light and crossings
---------------------------

- **Ambient light ran the search to code 0 at ss_cold.** With 18 uA and the first-cut DAC, the
  ambient bench gave code 0 and 18.2 mV (ambient, ss_cold, schematic, f3b380d). The scaled DAC
  gives code 7 and 0.23 mV (full run of 293b2b3, extracted core).
- **Search ended one code below a gap at fs_cold_lv.** On the first-cut DAC the wake bench at
  fs, 1.7 V and -20 C calibrated to code 31 with -14.4 mV (schematic, a1ff255). Bit 3 moved the
  output by about 10 mV where 20 mV was expected, and code 31 to 32 jumped by 16.7 mV. With the
  scaled DAC the same crossing calibrates to code 32 with -1.33 mV, and the dac bench gives
  0.18 LSB of DNL there (``make crossings``, 5797c60, extracted core). The cause inside the old DAC was not isolated further.

Measurement fragments
---------------------

- **A fragment deleted the caller's window.** ``within.ctl`` deletes its inputs ``tfrom`` and
  ``tto`` on the way out, so that a second call never reads stale ones. The first overload
  deck used ``tto`` again for its peak swing, which then failed to measure and voided
  ``peak_mv`` (overload, tt, working copy before 25a52bf). The peak is now taken to the end of
  the run.
- **A sharp resonance fell between samples.** The known-answer case of a pole followed by a
  resonance with a Q of 16 gave 7.82 dB of peaking at 100 points a decade, against 8.07 dB
  on a fine grid, because ``meas max`` takes the largest sample. The case now runs at 1000
  points a decade. The ac benches keep 100 points a decade, since their responses have no
  sharp peak (0.003 dB of peaking at tt).

Model bench
-----------

- **Code sweep over the DAC draws was slow.** Sixteen DAC copies swept over all 64 codes took
  166 s at tt, because every code step switches bits in every copy at once. The bit, sink and
  half-unit currents of each copy are now read in its switches at code 63, one operating point
  of 6 s.
- **Comparator bisection over the whole range was slow.** Fourteen steps over +-0.2 V with two
  strobes a step took 160 s at tt. The preamp's own offset and gain now come from two operating
  points, and eight steps of one strobe search a window around it that spans +-24 mV at the
  latch input (13 s).

Gain step
---------

These were met while the low-gain state was built. Unless a run is named, the figures come from
scratch copies of ``bench/ac.sp``, ``bench/step.sp`` and an input-impedance deck on the
schematic of commit a98adb1 with the core changed as described, at the corner named.

- **Tapped Rf with a switched branch on out.** The planned low gain split Rf into 2.0 and 5.5
  kohm, shorted the 5.5 kohm segment with an nfet_01v8 (w=8), raised both follower sinks to
  160 uA and lowered the loop gain with a pfet switch, a res_high_po and a MIM to vss on
  ``out``. Three sets of sizes were tried, and none met every low-gain row:

  - Branch near 600 ohm with 7.2 pF, Rf segment at 2.0 kohm: 10.1 dB of step, low-gain input
    impedance 0.77 of the high-gain one at 398 MHz and 0.84 at 100 MHz, 9.9% overshoot at
    40 uA (tt).
  - Rf segment at 1.55 kohm (11.2 to 12.0 dB of step), branch 395 to 625 ohm with 3.2, 7.2 and
    12.8 pF, each at ss_cold, tt and ff_hot: the input impedance ratio never passed 0.87 at
    100 MHz. Where the ss_cold bandwidth held, the 40 uA overshoot reached 13 to 23% at tt and
    21 to 31% at ff_hot. Where the overshoot was low, the low-gain bandwidth at ss_cold fell to
    209 to 262 MHz.
  - Branch near 230 ohm with 12.8 pF: ratio 0.99 at 100 MHz and 0.83 at 398 MHz, but the
    response drooped by 4 dB at 200 MHz at ss_cold.

  The branch lowers the loop gain only above its zero (25 to 60 MHz), while the transimpedance
  at 1 MHz still sees the full loop gain. The mid-band gain then sits 1.5 to 2 dB below the
  1 MHz figure that the bandwidth is measured from, and that droop took the margin that the
  ss_cold bandwidth has. A loop gain lowered down to DC would need a load resistor to vdd of
  about 400 ohm, 1.3 mA a TIA.
- **Series input resistor in low gain.** 395 ohm between ``in`` and the TIA gate, bypassed in
  high gain by an nfet_01v8 (w=20), damped the low-gain input well (390 MHz and 2.3% overshoot
  at ss_cold, ratio 0.95). The bypass switch left 70 to 120 ohm in series in high gain and took
  the high-gain bandwidth at ss_cold from 290 to 202 MHz, below the 250 MHz of the
  specification.
- **Pfet sources switched off in low gain.** Halving the input device gm with its current, with
  a lighter branch on ``out``, gave 111 MHz of low-gain bandwidth at ss_cold, where the load
  alone leaves the input device 0.18 mA.
- **Step moved to the post-amplifier.** The design now keeps the TIA as it is in both states,
  raises both follower sinks, and takes the 12 dB in the post-amplifier with source
  degeneration between split tails. Input impedance, loop and bandwidth of the TIA stay those
  of high gain.
- **Post-amplifier tails in triode under the low-gain swing.** With the pair on nfet_01v8 the
  tail node fell to 0.16 V at ff_hot while ``out`` swung 0.3 V down at 40 uA, and the pulse
  grew by 0.69 dB against ten times a 4 uA pulse. The pair is now nfet_01v8_lvt, the tail
  stays at 0.29 V or above, and the linearity figure is 0.13 dB at ff_hot (schematic). The
  degeneration was shortened from 1.43 to 1.26 kohm to keep the step inside 11 to 13 dB with
  the larger gm.
- **Low-gain sinks drawn as long devices.** The first layout drew each 100 uA sink as w=20 l=1
  with four fingers after the existing sinks, and ran the ``fbm`` track over them. ``fbm`` rose
  to 27.9 fF of wiring against 25 fF, and the main phase margin at tt and -20 C fell from 50.9
  to 48.2 deg (extracted, commit d5f3922). The sinks are now w=10 l=0.5 with two fingers,
  placed outside the first sinks (ABBA), and the ``fbm`` track stops at the main sink:
  24.9 fF and 49.7 deg.
- **Gain taken from the short first pulse.** The first version of the gain pin gave
  ``gain_lo`` a two-flop synchroniser of its own, and ``lo`` took its second flop at the first
  wake cycle. That value came from the edge at which ``sync[0]`` first takes a 1. When ``en``
  rises while ``clk`` is high, that edge arrives as the reset releases, the gain flop and
  ``sync[0]`` race, and if only ``sync[0]`` takes the edge the burst starts in high gain with
  ``gain_lo`` held high. The gain flop is now a single flop, and ``lo`` takes its sample one
  edge later. The logic bench forces this race and failed on the first version.
- **gain_lo unconstrained in the flow.** Under the same one-period max delay as ``rst_n`` and
  ``en``, ``check_setup`` still counted the gain flop's D pin as an unconstrained endpoint,
  because the port had no input delay, and ``flow/slack.tcl`` stopped at the slow corner.
  Reset pins are no setup endpoints, which is why ``rst_n`` and ``en`` never showed this.
  ``gain_lo`` now also gets a zero input delay.
- **String ternary in Icarus.** ``cond ? "high" : "low"`` printed " low", padded to the width
  of "high". The logic bench uses a small function instead.
- **Low-gain source switch stacked on the bit's out switch.** The DAC's second source first
  joined each bit's drain through an nfet_01v8_lvt switch driven by ``lowon``. Its source sat
  above ``out`` by the out switch's drop, and at ``out`` = 0.75 V at ss_cold it ran out of gate
  drive: the low-gain source at code 63 fell from 43.3 to 28.2 uA, and the source range over
  0.5 to 0.75 V reached 37%. Each second source now has its own out switch, sourced at
  ``out``, and its own dump, and the range is 2.7% at ss_cold as in high gain.
- **CI over 20 minutes.** The first full run of the gain step (``.ci/run`` in a fresh clone of
  f00d617) was green but took 1338 s, against 20 minutes. Every whole-receiver run had become
  about a quarter slower, and ngspice's statistics showed the same number of timepoints with
  more device load time: the DAC's 26 per-bit low-gain gates alone cost about 3 s of a 42 s cal
  run at tt. The second out switches now share one switch to ``out``, and the low-gain overload
  runs at the end of the low-gain wake deck instead of in a deck of its own.
- **A datasheet failure-path test passed for the wrong reason.** The first test of a missing
  supply folder also had the main table failing, so a generator that dropped the supply
  errors whenever the main table read well still passed. A second test now reads the main
  table well and requires exactly the one supply error, exit status 1 and no output.

Drawn blocks
------------

These were met while the core filter, the post-amplifier, the preamplifier and the latch were
drawn. The runs are each block's own ``signoff run signoff/BLOCK.toml``, or ``signoff sim`` on
the receiver where named.

- **MIM capacitors too close.** The first core filter placed its three 1 pF capacitors 25 um
  apart and its via stacks 1.1 um below their bottom plates. The kit keeps a MIM 1.2 um
  (KLayout, capm.2b_a) or 1.34 um (Magic, capm.11) from unrelated metal3. The capacitors now
  stand 26 um apart and the vias 2 um below. The post-amplifier met the same rules with its
  output via3 0.3 um below a bottom plate, and a bottom-plate strip 0.345 um from the other
  capacitor's top plate on metal4 (met4.5b). Its capacitors now overlap their metal3 plates
  and merge them.
- **A figure lost between analyses.** The core filter's bench ran three AC analyses and printed
  the three corners at the end. Each new analysis hides the vectors of the last, so every run
  stopped with "no such variable". Each corner is now kept in a variable after its own analysis.
- **Preamplifier outputs across the load bank.** With the load resistors beside the pair, both
  output tracks crossed the bank to reach the edge, carried 23 to 24 fF each and 6.4 fF between
  them, and the bandwidth at ss_hot fell from 95.1 MHz (schematic) to 82.0 MHz. The bank now
  stands above the pair.
- **Latch offset from the drawing.** The first latch passed DRC and LVS with 1.7 mV of built-in
  offset, from 56 aF of imbalance on the latch nodes, 60 aF on the drains and 9 aF of extra
  strobe coupling from the unmirrored SR latch, buffer and crossings within 8 um. +1 mV was
  never decided at tt, ss_hot and ff_hot. See the layout notes for the fix.
- **SR latch gate lines on the wrong stripes.** They first started on the transistor stripes,
  which shorted ``dec`` to vss in LVS. They now start on the gate pads.
- **Clamp drain over its gate pad.** The post-amplifier's first tail clamp ran its drain strap
  past its own gate pad, which would have joined ``tgate`` to ``onb``. It was redrawn with the
  gate contact at the bottom before the first build.
- **Comparator draws reshuffled.** With the preamplifier drawn, the model's 12 fixed-seed
  comparator draws fell on other devices. At ss_hot (``signoff sim ... model``) the comparator
  came out at 0.56 +- 1.17 mV (mean and upper bound of sigma) instead of about 0 +- 0.84 mV,
  and the model's offset row read 6.09 mV against at most 6 mV. Twelve draws put the bound
  40% above the sample sigma, so the bound moved with the draws more than the design did. The
  comparator deck now runs 24 draws (0.31 +- 0.93 mV, row 5.40 mV at the same corner).
- **Planted comparator case no longer caught.** ``comparator_pair_minimum`` changed only the
  schematic, which the model no longer simulates once the preamplifier is drawn. It now draws
  and netlists the pair at l=0.15. In its first full run the ff_hot draws then ran past the
  comparator deck's +-24 mV window at the latch input, the bench stopped, and signoff counted
  a crash rather than a catch. The window is now +-48 mV with one more bisection step, so the
  resolution is unchanged, and the case reads 16.3 mV at ff_hot.

Front end for real photodiodes and supplies
-------------------------------------------

- **The load filter's drop starved the slow corners.** With the two loads on ``vddl`` behind
  200 ohm and nothing else changed, the drawn core's row core_bandwidth fell from 284 to
  244.9 MHz at ss_cold (``signoff/rx_core.toml``). The loop holds ``out``, so the 49 mV drop came
  off the load current, about 18% of it at ss_cold. ``pbias`` now comes from a narrower diode,
  so the core's sources carry 15% more, and the row reads 271.3 MHz.
- **A current-fed load supply collapsed the bandwidth.** A pfet from ``pgate`` in place of the
  series resistor was meant to make the load current a copy of the bias. Below the decoupling
  corner the shared node let each load see twice its resistance, and the 1 pF bandwidth fell to
  175 to 330 MHz over the corners (scratch decks, schematic). The series resistor was kept.
- **A narrower input device cost phase margin.** An input device of 224 um instead of 320 um
  improved the 1.2 pF bandwidth and the 0.8 pF overshoot on the schematic, but lowered the main
  loop's phase margin by 5 to 8 degrees, which the extracted core cannot spare. The device was
  kept at 320 um.
- **Overshoot at 0.8 pF in low gain is not linear.** The 40 uA pulse moves ``out`` by 0.29 V and
  adds about 175 uA to the input device through the load, which lowers Zin during the pulse.
  The TIA's own overshoot at tt is 8.0% for 40 uA against 4.2% for 4 uA. The row stands in
  ``signoff/pending`` at 14.9%.
