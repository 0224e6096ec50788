Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below is a
failing case worked through the plan, with its severity, the fix that the design now carries and
the run that covers it. A second reading of the plan added case S1, and the review of the first
cut, which ran decks outside the project on the landed schematic, added findings 11 to 14. The
review of the plan for the gain step added findings 15 to 21, the review of the release
findings 22 and 23, and the logic bench of the gain step case S2. The review of the plan for
the front end and the calibration loop added findings 24 to 29. Findings 26 to 28 and the
calibration half of 29 belong to the calibration loop, which is not built yet, and stand under
``calibration_loop`` in ``signoff/pending``.
"Covered" means that the named
run exists and ran in the last full ``signoff run``; where a run is missing or a figure is not met
yet, the last column says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An nfet_01v8 fast-settle switch between nodes at 1.05 to 1.3 V stays below threshold, so
       ``ref`` settles through 50 kohm and 5 pF from vdd and is still 10 to 20 mV off at the last
       strobe.
     - serious
     - pfet_01v8_lvt switch (L = 0.35 um) across the filter resistor, driven low while ``fast``
       is high
     - wake bench figure ``ref_err_mv`` when ``fast`` falls; rows offset and wake
   * - 2
     - The SAR ends on the largest code still below the comparator threshold, so the residual lies
       between minus one step and zero, 6.6 to 7.8 mV with a 3.1 mV step.
     - serious
     - half-unit sink at ``in`` while ``cal`` is high; weak-inversion beta multiplier; Rf near
       4 kohm for a 2.5 mV step; comparator sized for 0.8 mV rms
     - cal bench with the half-unit sink in place, row offset with 16 samples at four corners;
       logic bench cases 5 uV on both sides of every code boundary, row logic_bench
   * - 3
     - The 50 MHz clock ran in power-down and the flops drew about 30 uA against 3 uA.
     - serious
     - clock gated by ``en`` inside ``rx_ctrl``; ``en`` low and ``rst_n`` reset it
       asynchronously
     - pd bench with the clock running into ``rx_ctrl`` as the kit's standard cells at
       transistor level, row powerdown_current (0.110 uA at ff_hot, 0.013 uA of it in the
       logic, full run of b11bae0)
   * - 4
     - A 10 us supply ramp timed from its start cannot meet 1000 ns, whatever the circuit does.
     - serious as written
     - ramp case timed from vdd at 95% of its final value
     - startup bench, row bias_startup
   * - 5
     - With ``en`` high from supply-up and no reset, the flops start unknown and may raise
       ``ready`` with an uncalibrated code.
     - minor
     - ``rst_n`` port, asynchronous, active low
     - logic reset test with every flop unknown and ``en`` high from time zero, row logic_reset
   * - 6
     - A post-amplifier pair in strong inversion left its tail in triode at ff_hot.
     - minor
     - pair in moderate inversion, load drop about 0.15 V, gain near 1
     - ac bench at ff_hot, row transimpedance
   * - 7
     - Fixed RTL counts left a slow bias 6.5% off when ``fast`` fell, about 3 mV of drift.
     - minor
     - wake phase of 50 cycles; bias within 0.3% before ``fast`` falls
     - startup bench figure ``settle_ns``; rows wake and offset
   * - 8
     - The CPU budget counted the cal bench at half the wake bench and left out reruns.
     - minor
     - both budgeted at 90 s; faults aimed at rows without mismatch samples
     - CI time of the full run, recorded in the README
   * - 9
     - With a post-amplifier gain near 1, its noise refers to 22 to 26 nA rms at the input.
     - minor
     - 25 nA carried in the noise budget and in the model
     - noise bench at ss_hot, row noise; model bench at every corner, row model_noise
   * - 10
     - The inductor network gives the TIA loop a second unity crossing near 1 GHz with 45 to 55
       deg, hidden by a margin taken at the first crossing alone.
     - minor
     - loop bench takes the smallest margin over every unity crossing of both loops
     - loop bench, rows tia_stability and dummy_stability at -20 and 85 C
   * - S1
     - Power-down current is met only if the clock stops outside the macro. At ff_hot, 1.9 V and
       50 MHz, about 0.2 pF of flops and clock tree would draw about 19 uA, while the pd bench
       held the clock static.
     - serious
     - ``clk`` is gated by ``en`` at the input of ``rx_ctrl`` with an AND whose internal nodes
       stay still while ``en`` is low
     - pd bench with the 50 MHz clock toggling into the synthesised gate and flops at transistor
       level, row powerdown_current
   * - 11
     - Light in power-down. With ``on`` low, ``in`` had no DC path, so 18 uA of photocurrent drove
       it to 9.5 to 20 V, above the rating of the input gate, and every wake-up started far from
       the operating point.
     - serious
     - an nfet clamp from ``in`` to vss in the DAC, on while ``on`` is low, and pfet headers on
       both follower drains, gated by ``pgate``, so that the followers cannot drive the clamp
       through Rf in power-down
     - pd bench figure ``in_light_v`` under 18 uA at every corner it ran; ambient bench with
       18 uA from time zero, rows ambient_offset, ambient_wake and ambient_pulse at four corners
   * - 12
     - DAC range short at the cold corners. The unit followed VT/R, so the full scale was
       +-20 uA at tt but about +-14 uA at ss_cold, and 18 uA of DC photocurrent ran the search
       to code 0.
     - serious
     - unit raised to 0.92 uA at tt (0.71 uA at ss_cold), the sink reference taken from
       ``nbias`` so that the 32-unit sink tracks the sources, lvt bit switches; offset budget
       redone in the design notes
     - dac bench, rows dac_sink, dac_source and dac_monotonic at four corners; fault
       dac_short_bit5; ambient bench at ss_cold; ``make mismatch`` with 18 uA at tt (codes never
       at 0 or 63, ``doc/mismatch.rst``)
   * - 13
     - Bandwidth margin for the drawn core. 50 fF more on ``in`` with 20 fF on ``out`` and
       ``fbm`` cost 10 MHz at ss_hot, where the schematic gave 287 MHz.
     - minor
     - wiring kept at 35 fF on ``in``, 21 fF on ``out`` and 24 fF on ``fbm``, with no coupling
       from ``in`` to ``out`` or ``fbm``, which costs far more than capacitance to ground
     - ac bench on the extracted core, rows transimpedance and bandwidth at four corners; fault
       layout_out_beside_in
   * - 14
     - The crossings outside the locked corners stood as "run only in part" with no record.
     - minor
     - ``make crossings`` runs each block's shortest bench at the crossings, outside CI
     - ``doc/crossings.rst``, with every result of the last run, failures too
   * - 15
     - A branch that lowers the loop gain by loading ``out`` only above a few MHz leaves a
       pole-zero doublet, 10% of each search step still missing at the strobe (3.9 mV for the
       bit-4 trial at ss_hot), and adds 30 fF to 0.5 pF on ``out`` when off.
     - serious
     - no branch: the step is taken in the post-amplifier and the TIA keeps its loop in both
       states (see the design notes, and the design failures for the branches that were tried)
     - cal_low bench, row lowgain_offset with 8 samples at four corners; extracted ``out`` at
       21.0 fF against 25 fF (``doc/layout.rst``)
   * - 16
     - A 400 uA, 20 ns overload in low gain lands about 5.6 pC on ``in`` and lifts it by about
       3.3 V, above vdd and the gate's rating.
     - serious
     - input clamp (``inclamp``) active in both states, a pfet_01v8_lvt whose gate tracks the
       operating point through a replica, 0.5 mA at 1.10 to 1.18 V, about 12 fF on ``in``
     - wake_low bench (400 uA after the gain toggle), rows lowgain_overload and input_peak; overload bench, rows
       overload_recovery and input_peak_high; the clamp's leakage in the offset rows
   * - 17
     - The plan's CPU line added the gain step's decks to an old budget and came to about
       32 minutes of CI.
     - minor
     - CPU recounted from the release run; the low-gain wake-up and the toggle share a deck
     - CI time of the full run, in the README
   * - 18
     - A parallel Rg with its switch adds 4 to 5 fF to ``fbm``, which the extracted core held at
       23.7 of its 25 fF.
     - minor
     - Rf is not tapped. The low-gain follower sinks are short devices whose drains sit on
       ``fbm``, and the ``fbm`` track stops at the main sink
     - extracted ``fbm`` at 24.9 fF and ``in`` at 35.3 fF (``doc/layout.rst``); rows
       tia_stability and bandwidth
   * - 19
     - A 250 ohm floor on the low-gain input impedance gives a resonance Q of 1.5 and 20 to 25%
       overshoot.
     - minor
     - the TIA's Rf and loop are those of high gain, so its input impedance is too
     - loop bench figure ``zin_ratio`` at 398 MHz, row lowgain_input_impedance; row
       lowgain_overshoot
   * - 20
     - The transimpedance at ``out`` is the feedback resistance plus the follower's 1/gm, so a
       resistor ratio of 4 does not give 12 dB.
     - minor
     - the degeneration is sized from the simulated step at every corner; the step is a ratio
       of post-amplifier gains, which follow gm R of the pair
     - ac bench, row gain_step at four corners
   * - 21
     - A photocurrent into ``in`` is taken from the follower, whose sink carries 60 uA. In low
       gain 40 uA of signal and the DAC current would cut it off, and switching the main
       follower alone would move ``out`` against the dummy.
     - serious
     - both follower sinks rise to 160 uA together with ``lo``
     - step bench, row lowgain_linearity at four corners; rows lowgain_offset and
       lowgain_ambient
   * - 22
     - A 20 mV supply step with a 1 ns edge, receiver dark, gives a differential glitch of
       5.6 mV at tt and 7 mV at ss_cold, the size of a 1.5 uA echo.
     - minor (no row)
     - cause recorded in the design notes; no limit set
     - supply bench, run at the four corners by ``make datasheet``, figures and curves on the
       datasheet
   * - 23
     - ``signoff/rx_core.toml`` held the drawn core's bandwidth at tt, ss_hot and ff_hot, but not
       at ss_cold, where the whole receiver's bandwidth is worst.
     - minor
     - the drawn core's configuration runs at the four corners
     - ``signoff/rx_core.toml``, row core_bandwidth
   * - S2
     - A two-flop synchroniser of its own for ``gain_lo``, read at the first wake cycle, races
       ``sync[0]`` when ``en`` rises while ``clk`` is high, and the burst can start in high
       gain with ``gain_lo`` held high.
     - serious
     - one gain flop, and ``lo`` loaded from it one edge after ``sync[0]`` first takes a 1
     - logic bench case that forces the gain flop to miss the short first pulse, row
       logic_bench
   * - 24
     - The photodiode range pulls the input impedance two ways. At 0.8 pF the resonance is less
       damped and overshoots by 10 to 15%, while at 1.2 pF the bandwidth is short at the slow
       corners. Zin spreads from 382 to 680 ohm over the corners, so a lower Zin for 1.2 pF
       breaks 0.8 pF and the locked overshoot.
     - serious
     - load supply filter that takes load current off the fast corners, sources raised 15%;
       the loop bench prints Zin at every corner in both gains. Three recorded attempts did
       not close the window: bandwidth_12p, lowgain_bandwidth_12p and lowgain_overshoot_08p
       stand in ``signoff/pending`` with their best figures, and the datasheet states the range
       that is met
     - ac and step benches at 0.8 and 1.2 pF in both gains, rows bandwidth_08p,
       bandwidth_12p, overshoot_08p and their low-gain rows at four corners; locked rows
       bandwidth, overshoot and lowgain_overshoot; ``make photodiode``
   * - 25
     - An internal supply behind a series resistor takes its drop off the Vsg of every pfet
       whose gate comes from ``pbias`` made against the outer vdd.
     - serious
     - only the two TIA load resistors sit on the filtered node ``vddl``; every pfet, well and
       bias stays on vdd, so no bias crosses into it and the drop costs load current only,
       which the raised sources make up
     - rows supply_step and lowgain_supply_step with every bandwidth, noise and offset row in
       the same full run; planted case loads_on_vdd
   * - 26
     - The offset budget leaves out the drift after ``ready``, and the DAC gate filters (1.2 and
       0.6 us) cannot settle in a 200 ns settle phase.
     - serious
     - not built yet (calibration loop)
     - open, ``calibration_loop`` in ``signoff/pending``
   * - 27
     - A larger preamplifier pair alone leaves the comparator near 0.69 mV rms, since the latch,
       loads and gain give the rest, and the pair has little drain-source room at ff_hot.
     - serious
     - not built yet (calibration loop)
     - open, ``calibration_loop`` in ``signoff/pending``
   * - 28
     - A smallest step above zero does not bound a 7-bit DAC's quantisation, because calibrated
       codes cluster where the top bit switches.
     - serious
     - not built yet (calibration loop)
     - open, ``calibration_loop`` in ``signoff/pending``
   * - 29
     - Minor errors of the plan: the decoupling time constant for 1 mV is 5 to 8 ns, not
       20 ns; the decoupling had no area line; and several figures of the calibration budget.
     - minor
     - the load supply filter is built at 9.3 ns (200 ohm, 46.5 pF of nfet_01v8 gate) and drawn
       as its own block of 9271 um2 beside the core; the calibration figures are open with
       the calibration loop
     - ``signoff/loadsup.toml``, row loadsup_corner; rows supply_step and lowgain_supply_step
