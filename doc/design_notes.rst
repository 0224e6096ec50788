Design notes
============

The first cut follows the plan in its blocks, ports, sequence and budgets. Where the plan did
not hold on the kit, the design was changed as below. The figures are from ``signoff sim`` on
the schematic at the corner named, unless a scratch deck is named.

Signal path
-----------

- **Rf is 7.2 kohm and the post-amplifier gain is 0.55.** With Rf near 4 kohm the loop gain
  needed for the bandwidth pulled the TIA input impedance down to 140 ohm, and the 160 nH and
  1 pF network peaked by 5.7 dB. Rf/(1+T) near 400 ohm damps it. The post-amplifier loads drop
  55 mV instead of 0.15 V, so the total stays near 72 dBohm (72.8 dBohm at tt) and the DAC step
  at the output stays near 2.5 mV. The output common mode is therefore about vdd - 55 mV.
- **A pfet_01v8 source feeds the cascode source.** It carries about 0.5 mA of the 0.8 mA of
  each input device, so gm follows the bias and not the load drop, which moves by a factor of
  2.5 between ss_cold and ff_hot.
- **Levels.** ``out`` sits at 1.13 to 1.42 V and ``fbm`` at 0.56 to 0.67 V over the corners,
  higher than planned, because the lvt input device needs about 0.6 V of Vgs at L = 0.15 um.
- **Bias filters beside the core.** ``nbias``, ``pbias`` and ``vcas`` are low-passed near 3 MHz
  to keep the bias noise and the signal out of the mirrors and cascode gates, and the
  post-amplifier tail gate likewise. The first cut held the three filters inside ``rx_core``.
  They now form their own block, ``corefilter``, placed next to the core, and feed it
  ``ngate``, ``pgate`` and ``cgate``. The drawn core then holds only the two TIAs, their
  feedback networks and the reference filter, whose matching matters, and the slow 1 pF
  filters with their clamps stay schematic. The ac bench at tt gives the same figures as
  before the split (72.8 dBohm, 597 MHz).
- **Loop-break ports.** ``rx_core`` has four ports beyond the plan, ``fbm``, ``rfm``, ``fbd`` and
  ``rfd``: the follower outputs and the far ends of the two Rf resistors. ``rx`` joins each pair
  with a top-level wire, and the loop bench instantiates ``rx_open`` and breaks the loops there
  with its probe. This keeps every ideal element out of the drawn core, which LVS must match.

Bias and DAC
------------

- **DAC unit and range.** The unit follows VT/R, so it is smallest at ss_cold. It is 0.92 uA at
  tt and 0.71 uA at ss_cold, 14% over the +-20 uA range there, and the sink is 32 units. The
  bits are multi-finger pfets of 0.63 um fingers under a 0.54 V source drop. A first scaling
  (0.85 uA at tt, commit 97be1d6) met the range with 5% to spare, but with 18 uA of light at
  ss_cold the 64-sample ambient run then ended at code 1 in four samples (code 4.5 +- 2.1), and
  a normal fit put about 3% of parts at code 0. Both feeder stacks were then widened by 8%.
  The figures below are from the dac bench (``signoff sim``, schematic, commit 5797c60) with
  ``out`` held at 0.62 V and ``cal`` low.

  .. list-table::
     :header-rows: 1

     * - corner
       - sink at code 0 (uA)
       - source at code 63 (uA)
       - LSB (uA)
       - largest DNL (LSB)
       - smallest step (uA)
       - half unit (uA)
     * - tt
       - 29.5
       - 28.4
       - 0.919
       - 0.006
       - 0.914
       - 0.443
     * - ss_cold
       - 22.8
       - 22.0
       - 0.711
       - 0.028
       - 0.704
       - 0.351
     * - ss_hot
       - 29.0
       - 27.5
       - 0.897
       - 0.053
       - 0.890
       - 0.431
     * - ff_hot
       - 39.5
       - 38.0
       - 1.230
       - 0.027
       - 1.197
       - 0.582

  With 18 uA of light at ss_cold over 64 mismatch samples (ambient, ``mismatch/`` configuration,
  extracted core, 5797c60) the code now spreads 6.8 +- 2.0 from 1 to 13, and a normal fit puts
  about 0.1% of parts at code 0.
  Both full-scale currents move by at most 3.1% (the source at ss_hot) with ``out`` anywhere
  from 0.5 to 0.75 V. The TIA holds ``in`` at 0.55 V (ff_hot) to 0.67 V (ss_cold), from a
  scratch operating point of the receiver at code 32 (97be1d6).
- **DAC references from one line.** The source reference and the sink reference both take their
  current from ``nbias`` through equal stacks of four l=1 nfets, and the sink's is turned round
  by a pfet mirror. The sink then stays within 1% of 32 units at every corner, so code 32 leaves
  at most about 0.2 uA through Rf and the range is the same both ways.
- **Bit switches.** The switches that steer each bit to ``in`` or to vss are nfet_01v8_lvt. A
  regular nfet with its gate at vdd and its source at ``in`` runs out of gate drive near 0.70 V
  at ss_cold.
- **Settling window.** The DAC gate lines are filtered at 130 and 270 kHz to keep the bias noise
  out of ``in``. For 0.7 to 1.0 us after ``on`` rises, the filter resistors are bypassed so the
  lines settle from power-down before the search. The window closes about 170 ns before the
  first strobe at ss_hot.
- **Half-unit sink.** The half unit is steered to vdd while ``cal`` is low, so that its gate
  charge stays put when ``cal`` falls.


Offset budget
-------------

The calibrated offset is the sum of half a DAC step at the output, the comparator offset and
the error of the reference that the search compares against. The step is the LSB of the dac
bench times the transimpedance of the ac bench. It follows VT, so it is largest at 85 C. For
the comparator we take 3 sigma of the 0.82 mV rms found in 20 mismatch samples of the first
cut, 2.46 mV. The reference error is ``ref_hold_mv`` of the wake bench, the difference between
``ref`` and the dummy output at the last strobe. Every figure is from the full run of commit
293b2b3 (dac bench on the schematic, ac and wake benches on the extracted core).

.. list-table::
   :header-rows: 1

   * - corner
     - LSB (uA)
     - transimpedance (dBohm)
     - half step (mV)
     - reference error (mV)
     - sum with 2.46 mV (mV)
   * - tt
     - 0.919
     - 72.80
     - 2.01
     - -0.002
     - 4.47
   * - ss_cold
     - 0.711
     - 73.88
     - 1.76
     - 0.000
     - 4.22
   * - ss_hot
     - 0.897
     - 74.43
     - 2.36
     - -0.005
     - 4.83
   * - ff_hot
     - 1.230
     - 71.48
     - 2.31
     - -0.004
     - 4.77

The half step exceeds the 2.2 mV that the plan allows at 85 C by 0.16 mV, because the unit was
raised by 8% for the ambient light at ss_cold (see the DAC notes above). The plan's budget held
1.0 mV for the reference error, which is now under 0.01 mV since ``pgate`` settles before the
search (see below), so the sum stays at most 4.83 mV, 1.17 mV inside the 6 mV limit. With the
first scaling of the DAC and the slow ``pgate`` line the same sum reached 6.15 mV at ss_hot
(97be1d6).

The linear sum is a bound, since the half step and the comparator offset are independent. The
cal bench with 16 mismatch samples at each corner gave the offsets below (same run).

.. list-table::
   :header-rows: 1

   * - corner
     - offset after calibration (mV)
     - codes
   * - tt
     - -3.15 to 1.05
     - 29 to 34
   * - ss_cold
     - -2.06 to 2.28
     - 29 to 35
   * - ss_hot
     - -2.18 to 1.78
     - 29 to 35
   * - ff_hot
     - -3.42 to 0.98
     - 29 to 34

The 64-sample run at tt (``doc/mismatch.rst``) reached -4.19 mV, with a sigma of 1.20 mV.

Logic
-----

- **Clock gate.** ``clk`` is gated by ``en`` at the input of ``rx_ctrl``, so the flops are still
  in power-down even where the chip keeps the 50 MHz clock running. The pd bench runs with the
  clock toggling.
- **Sequence times.** ``on`` and ``cal`` rise at the first edge after the synchroniser releases,
  40 to 60 ns after ``en``, or 20 to 40 ns when ``en`` rises while ``clk`` is high and the
  short first pulse clocks the synchroniser (see the design failures). ``ready`` follows
  1440 ns later (1485 ns after ``en`` in the wake bench at tt).

Logic at transistor level
-------------------------

The pd bench runs ``rx_ctrl`` as transistors, so that the power-down current holds the leakage
of the logic and whatever the running clock draws through the clock gate. ``make`` builds the
netlist from the RTL in two steps:

- Yosys reads ``rtl/rx_ctrl.sv`` through its built-in slang front end and maps it onto the
  kit's sky130_fd_sc_hd cells against the typical Liberty (``sky130_fd_sc_hd__tt_025C_1v80.lib``),
  with ``synth/rx_ctrl.tcl``. The lpflow and probe cells are excluded. Constants go to a
  conb_1 tie cell, and the clock gate ``clk & en`` stays as Yosys maps it, one and2_0 that
  drives the clock pins of all 25 flops.
- ``synth/cells_spice.py`` reads the Yosys JSON and writes ``build/synth/rx_ctrl_cells.spice``.
  Each instance follows the port order of the kit's cell SPICE, which differs from the Verilog
  order, and VPWR and VPB go to the logic supply, VGND and VNB to ground. Only the subcircuits
  of the cells used are copied from the kit's ``sky130_fd_sc_hd.spice``.

The synthesis command is::

    RTL=rtl/rx_ctrl.sv LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
      JSON=build/synth/rx_ctrl.json REPORT=build/synth/rx_ctrl.stat yosys -c synth/rx_ctrl.tcl

At fc9730d it gives 108 cells of 37 types and 1135 um2 of cell area, with 1269 transistors.

.. list-table::
   :header-rows: 1

   * - cells
     - count
   * - dfrtp_1 (reset flops)
     - 20
   * - dfstp_1 (set flops: ``fast``, ``dac[5]``, two bits of ``bit_index``, one state bit)
     - 5
   * - and2_0 (one of them the clock gate)
     - 4
   * - conb_1 (tie)
     - 1
   * - other combinational cells
     - 78

The standard cells are built from the kit's own devices (pfet_01v8_hvt, nfet_01v8 and
special_nfet_01v8, with res_generic_po in the tie cell). Our own circuits use only the devices
named in the specification, and the cells are taken from the kit as they are, with one
addition. The kit's cell SPICE gives no junction areas, and ngspice then leaves the drain and
source diodes out, so the generator gives every MOSFET the areas and perimeters of a 0.29 um
diffusion strip, as in our own circuits. In a scratch operating point of the logic alone in
reset at ff_hot this added 0.2 nA (11.0 against 10.8 nA).

The netlist was run once through a wake-up in a scratch deck of the logic alone at tt
(fc9730d), with a behavioural comparator that holds ``dec`` high while the code is above 45.
``on`` rose 43 ns and ``ready`` 1483 ns after ``en``, the search ended on code 45, and the
logic drew 21.7 uA while it ran. This is the only functional run of the cells. The logic bench
checks the RTL.

``bench/ctrl_cells.spice`` wraps the netlist under the name and ports of the d_cosim wrapper and
feeds it from a source of its own at ``{vdd}``. The deck prints ``idd_ua`` as the sum of both
sources and ``idd_logic_ua`` as the logic share. The clock runs at 50 MHz through 1 kohm and
``en`` stays low, so the asynchronous reset holds every flop. The wake, cal and ambient benches
keep ``rx_ctrl`` in Icarus.

The figures below come from ``signoff sim signoff/mazlit.toml pd --corner C`` at fc9730d, with
``rx_core`` extracted and the other analog blocks as their schematic. Each corner takes about
6.5 minutes, against 32 s with the logic in Icarus.

.. list-table::
   :header-rows: 1

   * - corner
     - idd_ua (uA)
     - idd_logic_ua (uA)
     - in_light_v (V)
   * - tt
     - 0.0038
     - 0.0028
     - 0.049
   * - ss_cold
     - 0.0025
     - 0.0023
     - 0.047
   * - ss_hot
     - 0.0065
     - 0.0026
     - 0.073
   * - ff_hot
     - 0.110
     - 0.013
     - 0.053

The ff_hot figure is 27 times below the 3 uA limit. The logic adds 13 nA there, and
the receiver draws 97 nA as before. Below about 3 nA the logic share is at the floor of the
simulator. ngspice places its gmin of 1e-12 S across the junctions, and a scratch operating
point of the logic alone at tt gave 1.22 nA with the default gmin and 0.33 nA with 1e-14 S.
The transient average is also 1.3 to 2.1 nA above the operating point of the same run at every
corner. We have not traced that difference, which is under a thousandth of the limit.

Power-down input
----------------

While ``on`` is low, an nfet in the DAC (``xmclamp``, gated by the DAC's ``sleep``) holds ``in``
near vss, so photocurrent in power-down cannot charge the input. The clamp alone is not enough.
The load resistor still holds ``out`` at vdd in power-down, and a follower with its drain on
vdd would drive the clamp through Rf. Each follower drain is therefore fed through a pfet
header (``xmmfolen``, ``xmdfolen``) gated by ``pgate``, which ``corefilter`` clamps to vdd while
``on`` is low.

In operation the headers sit in deep triode. A scratch operating point of the receiver at code
32 (schematic, 35ab9ac) gave the figures below. The followers keep about 1 V across them, far
above their saturation voltage of 0.04 to 0.06 V.

.. list-table::
   :header-rows: 1

   * - corner
     - header drop (mV)
     - header resistance (ohm)
     - header saturation voltage (V)
   * - tt
     - 28.2
     - 486
     - 0.29
   * - ss_cold
     - 25.5
     - 580
     - 0.23
   * - ss_hot
     - 31.0
     - 527
     - 0.32
   * - ff_hot
     - 32.4
     - 408
     - 0.37

A header of half the width (w=20) gave 282.8 MHz in the ac bench at ss_hot, against 286.4 MHz
with w=40 (schematic, scratch copy of 35ab9ac), so the wider device was kept. The pd bench with
18 uA of light on the extracted core (35ab9ac) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - idd_ua
     - in_light_v
   * - ss_cold
     - 0.0002
     - 0.047
   * - ss_hot
     - 0.0039
     - 0.073
   * - ff_hot
     - 0.097
     - 0.053

The pd bench lists ``idd_ua`` under ``as_printed`` in ``signoff/mazlit.toml``, because signoff
otherwise takes the 0.24 nA at ss_cold for a figure in the wrong unit.

Reference at the last strobe
----------------------------

The reference error in the offset budget is not charge injection of the fast switch. In a
scratch copy of the wake bench that writes the waveforms (ss_hot, schematic, 35ab9ac), ``ref``
moves by only 0.05 mV when ``fast`` falls, so the half-size dummy does its job. The dummy output
itself is still rising. ``dout`` gains 3.5 mV between the fall of ``fast`` and the last strobe,
and ``ref`` follows it through 55 kohm and 5 pF with a lag of 1.8 mV.

The drift comes from ``pgate``. ``corefilter`` feeds it from ``pbias`` through 51 kohm into
1 pF, but the two pfet sources of the core add about 3.6 pF of gate capacitance, so the line
settles with a time constant near 230 ns instead of 50 ns. At ss_hot ``pgate`` was still 13 mV
away from ``pbias`` when ``fast`` fell and 2.2 mV away at the last strobe. The headers add
0.25 pF to the same line, which moved ``ref_hold_mv`` at ss_hot from -1.51 mV (schematic,
97be1d6) to -1.79 mV (schematic, 35ab9ac).

``xrpfilt`` in ``corefilter`` is therefore 12.9 kohm (l=12), which puts the line near the
intended 3 MHz with the 4.9 pF that it drives. The figures below are from the wake bench on the
extracted core at 35ab9ac, before the change and in a scratch copy with it. The same bench on
the design with the change gave ``ref_hold_mv`` = -0.004 mV at ss_hot (extracted core).

.. list-table::
   :header-rows: 1

   * - corner
     - ref_err_mv, 51 kohm
     - ref_hold_mv, 51 kohm
     - ref_err_mv, pgate at l=12
     - ref_hold_mv, pgate at l=12
   * - tt
     - -0.097
     - -0.604
     - 0.000
     - -0.003
   * - ss_cold
     - -0.171
     - -1.375
     - -0.001
     - -0.001
   * - ss_hot
     - -0.319
     - -1.992
     - -0.001
     - -0.004
   * - ff_hot
     - -0.058
     - -0.245
     - 0.000
     - -0.003

With the scratch change the wake bench gave wake_ns 1488 to 1490, pulse_mv 37.0 to 51.4 and
code 32 at every corner, and at ss_hot the noise bench gave 54.6 nA (54.4 nA
without), the ac bench 282.2 MHz (unchanged), the loop bench 53.4 deg (unchanged) and the
startup bench 339.4 ns (333.9 ns without), all on the extracted core. The cal bench at ss_hot
with 16 mismatch samples gave -2.64 to 1.40 mV (sigma 1.05 mV, codes 29 to 34), against -2.19
to 3.21 mV (sigma 1.73 mV) without it, and the linear offset sum at ss_hot would fall to
4.64 mV.

With the 51 kohm feed the linear offset sum at ss_hot was 2.18 + 2.46 + 1.99 = 6.63 mV, over
the 6 mV row, although the cal bench with 16 mismatch samples stayed inside it, at -3.02 to
1.03 mV at tt and -2.19 to 3.21 mV at ss_hot (extracted, 35ab9ac). The 12.9 kohm feed is in the
design, and the offset budget above gives the sum with it.

Overload and re-enable
----------------------

A near target can return an echo far above full scale just ahead of the far target that is
being ranged. The overload bench runs the wake sequence and, after calibration, drives a
100 uA photodiode pulse of 20 ns with 200 ps edges, ten times full scale. The TIA and the
post-amplifier clip, and ``outp - outn`` rises by only about 0.1 V instead of the 0.43 V of a
linear response. ``recover_ns`` runs from the end of the falling edge until the output is back
within 5 mV of its calibrated value for good, which the bench checks up to 1 us after the
pulse.

Every range bin behind the echo that the receiver has not recovered for is lost, at 15 cm a
nanosecond. We hold the recovery to at most 30 ns, which leaves 4.5 m blind behind a
saturating echo, so a far target a few metres behind a near one is still seen. The worst
figure is 17.2 ns at ss_cold. The code is held by ``rx_ctrl`` from ``ready`` until ``en``
falls, and the comparator is not strobed after the search, so the pulse cannot reach it
through the circuit. The bench still reads the code before and after the pulse, and the row
on ``code_kept`` catches a glitch of the logic or its supply.

The reenable bench drops ``en`` 1.35 us after its first rise, inside the search (the deck
checks that ``cal`` is high and that a strobe has been given), and raises it again 200 ns
later. ``en`` low resets ``rx_ctrl`` at once and powers the analog blocks down, so the second
rise starts a whole new sequence. The sequence and settling fragments take their events after
the last rising edge of ``en``. The second calibration gives the same code as a single
wake-up at every corner, and its offset is within 0.08 mV of the overload bench's. The
wake-up is about 10 ns shorter than in the wake bench only because the second edge meets the
50 MHz clock at another phase. The 10 uA pulse after the second calibration gives 37.0 to
51.4 mV over the corners.

The figures below are from ``signoff sim signoff/mazlit.toml overload reenable --corner
tt,ss_cold,ss_hot,ff_hot -j 2`` at commit 25a52bf, on the extracted core with every other
block as its schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - recover_ns
     - peak_mv
     - undershoot_mv
     - code before and after
     - reenable offset_mv
     - reenable offset_raw_mv
     - reenable wake_ns
     - reenable code
   * - tt
     - 15.4
     - 108.1
     - -15.1
     - 32, 32
     - -0.24
     - -2.02
     - 1478.9
     - 32
   * - ss_cold
     - 17.2
     - 92.5
     - -1.6
     - 33, 33
     - 1.73
     - -3.85
     - 1440.6
     - 33
   * - ss_hot
     - 12.8
     - 125.3
     - -4.2
     - 32, 32
     - -1.21
     - -3.29
     - 1479.9
     - 32
   * - ff_hot
     - 9.1
     - 118.1
     - -2.1
     - 32, 32
     - 0.11
     - -1.83
     - 1478.2
     - 32

Neither bench runs with mismatch samples, and the offset rows of the cal bench remain the
ones that carry the mismatch.

Gain step
---------

A near target returns an echo many times full scale, and at 72 dBohm the receiver compresses it
and times its edge late. While ``lo`` is high the transimpedance is 12 dB lower and the receiver
stays linear to 40 uA. The calibration runs the same sequence in both states.

Control
~~~~~~~

``gain_lo`` goes through one flop of its own in ``rx_ctrl``, clocked by the gated clock and
cleared with ``en`` like the synchroniser. ``lo`` is loaded from that flop once, at the first
wake-up cycle, together with ``on``. ``gain_lo`` is therefore sampled one edge after
``sync[0]`` first takes a 1, and ``lo`` is the second flop of its synchroniser. We do not take
the gain from the edge that starts the wake-up, because when ``en`` rises while ``clk`` is high
that edge comes as the reset releases, and the gain flop could miss it while ``sync[0]`` takes
it. ``lo`` is cleared by ``run_n``, so reset and power-down give high gain, and a change of
``gain_lo`` with ``en`` high reaches only the gain flop. ``gain_lo`` must be steady from the
rise of ``en`` until ``on`` rises, which is at most 60 ns at 50 MHz. The synthesised
``rx_ctrl`` has 112 cells.

Where the step is taken
~~~~~~~~~~~~~~~~~~~~~~~

The plan tapped Rf and lowered the TIA loop gain with a switched RC branch on ``out``. We take
the step in the post-amplifier instead, and the TIA keeps its Rf and loop in both states.

- The TIA's input impedance is Rf/(1+T). With Rf four times lower it can only stay at 0.9 of
  its high-gain value if T falls by about 4.5 as well. An RC branch lowers T only above its
  zero, so the mid-band gain sits 1.5 to 2 dB below the 1 MHz figure that the bandwidth is
  measured from, and that droop took the ss_cold bandwidth margin. Lowering T down to DC costs
  about 1.3 mA a TIA. The three sets of sizes that we tried are in the design failures.
- With Rf unchanged, 40 uA moves ``fbm`` by 0.29 V and ``out`` by about 0.33 V. The input
  device, cascode and sinks keep their headroom over that swing, and the input device current
  changes by a quarter, so the TIA stays linear once the followers carry enough current.
- Input impedance, loop and bandwidth are then those of high gain by construction. The
  full run of db5d789 gives ``zin_ratio`` of 0.91 to 0.94 and a low-gain phase margin 5 deg
  above the high-gain one at the worst corner (55.6 against 50.3 deg), because the followers
  carry more current.

The DAC nulls the TIA offset through the same Rf in both states, so the low-gain range is not
needed for the offset. It is doubled all the same, as the plan asks, and nulls up to about
40 uA of ambient light in low gain.

Sizing
~~~~~~

- **Post-amplifier degeneration.** The tail is split into two 0.4 mA halves (w=80 l=1 each).
  A 1.26 kohm res_high_po joins the two sources, and an nfet_01v8 of w=80 shorts it while
  ``lo`` is low. The switch leaves about 20 ohm, 0.25 dB of high gain. The step is
  (1/gm + R/2) / (1/gm + Rsw/2). It follows gm R of the pair, and the beta-multiplier bias
  holds gm R nearly constant over the corners, so the step stayed within 11.7 to 12.2 dB with
  the core alone drawn, and within 11.5 to 12.0 dB with the post-amplifier drawn too.
- **Post-amplifier pair.** The pair is nfet_01v8_lvt. With nfet_01v8 the tail node fell to
  0.16 V at ff_hot under the 0.3 V low-gain swing, and the pulse grew by 0.7 dB against ten
  times a 4 uA pulse. The lvt pair keeps the tail at 0.29 V or above. Its larger gm raised the
  high-gain DAC step at the output to 4.97 mV at ss_hot and the model's offset row to 5.63 mV,
  so the loads were trimmed from 140 to 131 ohm (gain back near 0.55, step 4.73 mV, model row
  5.43 mV at ss_hot, ``signoff sim signoff/mazlit.toml model --corner ss_hot`` at f00d617).
- **Follower sinks.** Each TIA gets a second sink of 100 uA (w=10 l=0.5), whose gate
  ``sinkgate`` is joined to ``ngate`` while ``lo`` is high and pulled to vss otherwise. The
  followers carry 160 uA in low gain, so a 40 uA pulse and the offset current leave about 70%
  of it. The dummy's sink switches too, so ``ref`` follows ``out`` when the follower Vgs
  rises by about 48 mV. The sinks are short to keep their drains small on ``fbm``, which is at
  24.9 of its 25 fF of wiring.
- **DAC range in low gain.** While ``lo`` is high every bit gets a second source equal to its
  own on the same ``pgate``, with an out switch and a dump of its own driven by the bit's own
  select. The six second out switches meet on ``lowout``, which reaches ``out`` through one
  nfet_01v8_lvt (w=4) gated by ``lowon`` (``lo`` and ``on``), and the second dumps share one
  enable on ``lowon``. A second 32-unit sink and half unit reach ``out`` and ``halfdrain``
  through series switches on ``lowon``. In high gain the second sources therefore have no path
  and carry nothing, and the dac bench gives the high-gain figures of the release. In low gain sink,
  source, LSB and half unit are twice the high-gain values within 0.1% at every corner (45.6 uA
  of sink and 43.9 uA of source at ss_cold). A header pfet at each second resistor's supply end
  was measured and not used, because it puts the second drains behind the on switch of every
  set bit, 10 fF more on ``in`` at code 32. The first version gave each second out switch a
  gate of its own, a NOR of the bit and ``lowon``. Those 26 gates made every whole-receiver run
  about a quarter slower (a cal run at tt took 49 s against 37.5 s now) and took CI over its
  20 minutes, so the second out switches now share one switch to ``out``. The dac bench gave
  the same sink, source and step to 0.1% after the change. The open switches add about 3 fF on
  ``in`` in high gain, and the set bits' second drains about 27 fF at code 32 in low gain.

Input clamp
~~~~~~~~~~~

An overload of 400 uA for 20 ns carries 8 pC, and without a clamp it lifted ``in`` to 3.8 to
4.4 V. ``inclamp`` is a pfet_01v8_lvt (w=46 l=0.35) from ``in`` to vss, active in both states.
Its gate is held one Vsg below a knee node by a diode of the same type with its body on vdd,
so both see the same body effect. The knee is a 10.7 kohm drop above a one-finger copy of the
TIA input device (nfet_01v8_lvt, w=10) fed from ``pgate`` at about the device's current
density, so it follows the operating point of ``in`` over the corners. The drop is close to
PTAT, which keeps the leakage at the operating point from rising with temperature. A 1 pF MIM
holds the clamp gate within 10 mV through the overload, and a pfet gated by ``ngate`` parks it
below a threshold in power-down so that it settles from a known level after ``on`` rises.

A DC sweep of the block alone gave 10 uA at 0.75 to 0.86 V and 0.5 mA at 1.10 to 1.18 V, and
a leakage of 25 to 66 nA at the operating point, which calibration nulls to within a DAC step
(24 mismatch samples at ff_hot gave 24 to 156 nA). The clamp puts 10.6 to 12.5 fF on ``in``
(AC admittance), and its wire is estimated at 2 fF. These are scratch decks on the schematic of
commit 138ff67. The pfet_01v8 was too weak at ss_cold, where its source at 1.2 V sits 0.5 V
below its body.

The overload bench (100 uA, high gain) and the low-gain wake deck (400 uA after the gain
toggle) print the peak of ``in``. The full run gives it in the README.

Supply rejection
~~~~~~~~~~~~~~~~

Before the load supply filter, a 20 mV supply step with a 1 ns edge gave a differential glitch
of 5.6 mV at tt and up to 7.0 mV at the slow corners in high gain, and 1.0 to 1.7 mV in low
gain (supply bench on the extracted core, run by ``make datasheet`` at db5d789). The section
"Front end for real photodiodes and supplies" below gives its cause and the filter that now
holds it to 1.4 mV.

Drawn blocks
------------

The core filter, the post-amplifier, the comparator preamplifier and the StrongARM latch are
drawn beside the core, and every bench of the receiver simulates all five extracted. Their
schematics did not change. ``circuit/rx.spice`` keeps only the wires between blocks, from the
floorplan in the layout notes, and the ``out`` estimate fell from 6 to 3 fF, because the
post-amplifier now sits right above the core's ``out`` column and its own 2.9 fF of ``sig``
wiring is in its extraction. The layout notes give each block's matching and its row.

The full ``signoff run signoff/mazlit.toml`` of commit 312b8a8 met every row and caught every
planted case. Against the last run with only the core drawn (db5d789), the rows below moved by
more than their printed digits. Scratch configurations that extracted one new block at a time
(``signoff sim`` of the startup and step benches) put the moves on their blocks.

.. list-table::
   :header-rows: 1

   * - Row
     - Core drawn (db5d789)
     - Five blocks drawn (312b8a8)
     - Cause
   * - transimpedance, ff_hot
     - 71.2 dBohm
     - 71.1 dBohm
     - post-amplifier pair drawn as 3.5 um lvt fingers, 0.26 dB less gain
   * - pulse for 10 uA, tt
     - 45.4 mV
     - 44.1 mV
     - the same
   * - gain step, ff_hot
     - 11.7 dB
     - 11.5 dB
     - the same fingers, whose lower gm shrinks the ratio of the degenerated to the shorted pair
   * - low-gain bandwidth, ss_cold
     - 265.6 MHz
     - 271.0 MHz
     - the extracted tails of the post-amplifier (39 fF each, 15.5 fF between them) across the
       1.26 kohm degeneration lift the low-gain response near 1 GHz
   * - low-gain overshoot, tt
     - 8.62%
     - 9.14%
     - the same; 9.13% with the post-amplifier alone extracted, 8.53% with none of the new blocks
   * - bias start-up, ss_cold
     - 343.3 ns
     - 354.1 ns
     - the core filter's plates (about 50 fF on each filtered line), 9 ns; the post-amplifier, 3 ns
   * - offset, 16 samples a corner
     - -2.32 to 3.41 mV
     - -3.21 to 3.09 mV
     - other mismatch draws, since the extracted netlists hold other devices
   * - low-gain offset, 8 samples a corner
     - -1.04 to 2.43 mV
     - -2.01 to 1.61 mV
     - the same
   * - model offset, mean + 3 sigma
     - 5.34 mV (ss_hot)
     - 5.75 mV (ff_hot)
     - the comparator's draws fell on the drawn devices; 24 draws now give 0.07 +- 1.31 mV at
       ff_hot, against 1.02 mV from 12 draws in the model notes' run
       (6d78ca1)

The model's offset row keeps only 0.25 mV of margin at ff_hot. Its comparator term is an upper
90% bound from 24 draws, which moved with the draws by more than the design moved: the same
preamplifier and latch gave a bound of 0.84 mV at ss_hot from 12 draws on the schematic and
1.17 mV from 12 draws with the preamplifier drawn, and 0.93 mV from 24. The residual offset is
the subject of the calibration-loop work that follows, whose comparator budget is 0.5 mV.

Front end for real photodiodes and supplies
-------------------------------------------

The locked rows hold at the bench photodiode of 1 pF with a clean supply. A real photodiode
spreads from 0.8 to 1.2 pF, and the laser driver on the same die steps the supply as it fires.
Both now have rows of our own at the four corners. The supply rows are met. The photodiode rows
are met at 0.8 pF in high gain and for bandwidth in both gains, and three of them stand in
``signoff/pending`` after the attempts below.

Load supply filter
~~~~~~~~~~~~~~~~~~

We split the supply step by block in a scratch copy of the supply bench on the extracted blocks
(d78589b), stepping the supply of one block at a time. The core gave -13.0 mV at tt in high
gain with ``pgate`` held, the core filter +6.6 mV (``pgate`` rides the supply through its
capacitor, so the core's pfet sources hold their current), the DAC +0.6 mV and the clamp
+0.9 mV, for -5.5 mV together. With the core's loads on a supply of their own (scratch, schematic
core), the two load resistors alone gave -5.7 mV and everything else +1.8 mV. The glitch is
therefore the loads: above the loop bandwidth ``out`` follows the supply through its load, the
dummy's ``dout`` does the same, and ``ref`` sees ``dout`` only behind its 0.6 MHz filter.

Only the two load resistors now hang from ``vddl``, which ``loadsup`` makes from vdd through
200 ohm (two 400 ohm res_high_po segments in parallel) with 46.5 pF of nfet_01v8 gate to vss, a
time constant of 9.3 ns at tt. Every pfet, well, header and bias line stays on vdd, so no bias
crosses into the filtered node and the drop costs no Vsg. The filter also needs no amplifier
and no bias of its own. The glitch in high gain fell from 5.5 mV to 1.19 mV at tt and from 6.8
to 1.39 mV at ss_hot, and in low gain from 1.5 to 0.52 mV at tt (release run of f5cd725 in the
README results, against the supply run of 312b8a8).

The drop across the 200 ohm comes off the load current, because the loop holds ``out`` at
``in`` plus the follower's Vgs. On its own it took the drawn core's row core_bandwidth to
244.9 MHz at ss_cold (``signoff/rx_core.toml`` with a 200 ohm and 40 pF stand-in in its bench),
since the load current fell by about 18% there. ``pbias`` is therefore made by a diode of 1.74
bias units instead of 2 (``xmp6``), so the core's 50-unit pfet sources carry 15% more, and the
input clamp's knee copy shrinks from 3 to 2.6 units to keep its current. The core's row came
back to 271.3 MHz. The drop falls hardest on the fast corners, where the load current was
largest, so the input device current spreads less over the corners than before.

Operating point of both receivers at each corner (scratch operating point on the extracted
blocks of 1b73368, whose circuits differ from f5cd725 only in how the decoupling is drawn):

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd minus vddl, high / low gain (mV)
     - vddl minus out, high / low gain (V)
     - Vsg of the pfet sources, both gains (V)
   * - ss_cold
     - 53 / 47
     - 0.219 / 0.193
     - 1.302
   * - ss_hot
     - 78 / 70
     - 0.322 / 0.286
     - 1.218
   * - tt
     - 101 / 94
     - 0.420 / 0.389
     - 1.273
   * - ff_hot
     - 152 / 143
     - 0.633 / 0.598
     - 1.247

The cost, against the release:

- current: the active current at tt is 2.608 mA against 2.610 mA, since the 15% more source
  current replaces the load current that the drop removes;
- area: ``loadsup`` is 100.9 x 91.9 um, about as large as the core, most of it the 49 units of
  MOS capacitance;
- headroom: ``vddl`` sits 0.22 V above ``out`` at ss_cold in high gain and 0.19 V in low gain,
  out of the 0.27 V from vdd to ``out``. The load current there is what the loop leaves, so the
  bandwidth rows carry the cost (262.1 and 254.2 MHz at ss_cold in high and low gain, against
  277.9 and 271.0 MHz at 312b8a8);
- Vsg: none. The sources, headers and clamp keep their gates against the vdd that they sit on
  (1.30 V at ss_cold in both gains).

A smaller series resistor with more capacitance would keep more load current at ss_cold. On
the drawn core's bench, 150 ohm with 53 pF gave 253.1 MHz at ss_cold and 100 ohm with 80 pF
262.3 MHz before the source current was raised, at 1.3 and 2 times the capacitor area. We
kept 200 ohm, because the drop also takes load current off the fast corners, where the
0.8 pF overshoot needs it (below).

Photodiode range
~~~~~~~~~~~~~~~~

The two ends pull the input impedance Zin = Rf/(1 + T) two ways. The resonance of the 160 nH
inductor with 0.8 pF is damped by a high Zin, and the first -3 dB crossing at 1.2 pF needs a low
one, because the pole of Zin with the photodiode and the input capacitance sets the droop below
the resonance. On a hand model of the network (1.2 pF, 0.6 pF at ``in``) the first crossing
falls from 520 to 240 MHz as the resistive part of Zin goes from 450 to 550 ohm, while a high
Zin is exactly what keeps 0.8 pF from ringing. Zin follows 1/gm of the input device, whose
current at ss_cold (0.47 mA) is 40% of that at ff_hot (1.16 mA), because the bias current
follows VT/R and the load current follows the headroom above ``out`` (schematic operating point,
d78589b). The slow corners are where 1.2 pF fails, the fast corners where 0.8 pF rings.

Each attempt below was run on the schematic with the load supply filter in scratch decks of the
ac and step benches (this working tree), with the extracted figures of the design as built
beside them. Extraction takes about 1 point more overshoot in high gain and 2 in low gain.

.. list-table::
   :header-rows: 1

   * - Attempt
     - bandwidth 1.2 pF, ss_cold, high / low gain (MHz)
     - overshoot 0.8 pF, tt, high / low gain (%)
     - overshoot 0.8 pF, ff_hot, high / low gain (%)
   * - 1: sources raised 25%, no series resistor
     - 274 / 267
     - 10.1 / 14.9 (with 100 ohm)
     - 11.2 / 13.4 (with 100 ohm)
   * - 2: load current cut by a series resistor of 200 to 600 ohm, sources raised 25 to 70%
     - 233 to 238 / 223 to 230
     - 8.5 to 9.2 / 13.6 to 15.3
     - 9.1 to 9.5 / 12.0 to 12.3
   * - 3: 50 fF less on ``in``
     - 240 / 232
     - 8.8 / 13.3
     - 10.6 / 12.7
   * - 4: input device 224 um wide instead of 320 um
     - 231 / 223
     - 6.2 / 11.0
     - 8.3 / 10.8
   * - built: 200 ohm, sources raised 15% (extracted, release run of f5cd725)
     - 221.2 / 214.5
     - 8.9 / 14.9
     - 9.9 / 12.5

More source current buys the 1.2 pF bandwidth at every corner at once, so the fast corners ring
more. Taking the load current off the fast corners with the series resistor narrows the spread
but leaves ss_cold short. Less capacitance on ``in`` helps 1.2 pF by about 4% per 50 fF. The
narrower input device improved both ends on the schematic, but cut the main loop's phase margin
by 5 to 8 degrees (56.1 degrees at tt against 61.5), which on the extracted core (51.3 degrees)
would leave the locked 45 degree row with no margin. A pfet current source in place of the
series resistor, meant to make the load current a copy of the bias, doubled the load below the
decoupling corner and cut the 1 pF bandwidth to 175 to 330 MHz.

The low-gain overshoot at 0.8 pF is a large-signal effect. At tt the TIA's own ``out`` overshoots
by 8.0% for 40 uA and by 4.2% for 4 uA in low gain, against 4.4% for 10 uA in high gain
(schematic). The 0.29 V swing of ``out`` adds about 175 uA of load current to the input device,
and the higher gm lowers Zin during the pulse. That needs a different low-gain scheme, for
example a step of Rf as well as of the post-amplifier, which the gain-step design did not take.

The range that is met comes from the photodiode sweep (``make photodiode``, datasheet). In both
gains the bandwidth holds 250 MHz at every corner from 0.5 to 1.0 pF, and at 1.1 pF it is 240
and 233 MHz at ss_cold. At 0.8 pF the high-gain overshoot is within 10% at every corner, while
the low-gain overshoot exceeds it at tt and ff_hot. The noise stays below 100 nA from 0.5 to
1.5 pF.
