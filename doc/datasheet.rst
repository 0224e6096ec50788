mazlit receiver macro
=====================

Mazlit is a self-calibrating photodiode receiver for pulsed time-of-flight ranging on SKY130. It
turns the current of an off-die photodiode into a differential voltage with at least 66 dBohm and
250 MHz, and it is powered down between laser bursts. After every wake-up it nulls its own
output offset with a 6-bit current DAC at its input, and it is ready within 2 us of enable.

- Shunt-feedback common-source cascode TIA, with a matched dummy TIA behind a 0.6 MHz RC filter
  as its reference.
- Resistively loaded differential post-amplifier, 150 fF of MIM load on each output, with a
  12 dB gain step for close targets.
- Beta-multiplier bias with start-up and power-down.
- Load supply filter: the two TIA loads hang from an internal supply behind 200 ohm and 47 pF
  of on-die MOS capacitance, so supply steps reach the output filtered.
- 6-bit current-steering DAC of +-20 uA at the TIA input, +-40 uA in low gain, with a clamp
  that holds the input low in power-down.
- Input clamp that holds ``in`` below 1.2 V under a 400 uA echo in both gains.
- Preamplifier and StrongARM comparator, and a SAR sequencer (``rx_ctrl``) clocked at 50 MHz.
- Series inductive noise matching: an off-die 160 nH inductor between photodiode and pad lowers
  the input noise density near the band edge (Ye Lu, "Design and Analysis of Low Noise
  Transimpedance Amplifiers for 10 Gb/s Optical Receivers", Chapter 4.4.2).

Block diagram
-------------

::

               off-die                |            lo                   lo              macro
                                      |            v                    v
    Ipd --+--- L 160n, Q 30 ---+ pad -+- in -> [TIA main] -out----> [post-amp] -outp/outn->
          |                    |      |   ^                           ^   |
        Cpd 1p             0.2 pF     |   | lo->[TIA dummy]-RC 0.6MHz-ref |
                                      | [DAC 6b + clamp] <--dac[5:0]--+   v
                                      |                       |    [preamp]->[StrongARM]-dec-+
                                      |  [bias] -> [core filter] -> core                     |
                                      |     [rx_ctrl: sequencer + SAR] <---------------------+
                                      |        ^ clk  ^ rst_n  ^ en  ^ gain_lo   v ready   v lo

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - ``vdd``
     - supply
     - 1.7 to 1.9 V
     - analog and logic supply
   * - ``vss``
     - supply
     - 0 V
     - ground and substrate
   * - ``in``
     - analog input
     - 0.56 to 0.67 V DC, set by the TIA
     - photodiode anode through the pad and the series inductor; light drives current into it
   * - ``outp``, ``outn``
     - analog output
     - common mode near vdd - 55 mV
     - differential output, ``outp - outn`` rises with light; each side carries 150 fF inside
   * - ``clk``
     - digital input
     - CMOS, vdd
     - 50 MHz clock; may run while ``en`` is low
   * - ``rst_n``
     - digital input
     - CMOS, vdd
     - chip reset, active low, asynchronous
   * - ``en``
     - digital input
     - CMOS, vdd
     - enable; low powers the receiver down, a rising edge starts wake-up and calibration
   * - ``gain_lo``
     - digital input
     - CMOS, vdd
     - high asks for low gain in the next burst; sampled after the rising edge of ``en``
       (see Gain step)
   * - ``ready``
     - digital output
     - CMOS, vdd
     - high once the offset search has ended; low while ``en`` is low

The controls between ``rx_ctrl`` and the analog receiver (``on``, ``cal``, ``fast``, ``lo``,
``strobe``, ``dac[5:0]`` and ``dec``) stay inside the macro.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply
     - 1.7
     - 1.8
     - 1.9
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - clock
     -
     - 50
     -
     - MHz
   * - photodiode capacitance (bandwidth held to 1.0 pF, see below)
     - 0.5
     - 1
     - 1.0
     - pF
   * - signal current, full scale, high gain
     -
     -
     - 10
     - uA
   * - signal current, full scale, low gain
     -
     -
     - 40
     - uA
   * - DC photocurrent (ambient) during calibration
     -
     -
     - 18
     - uA
   * - series inductor (optional)
     -
     - 160
     -
     - nH, Q of 30
   * - pad and wiring at ``in``
     -
     - 0.2
     -
     - pF

Wake-up sequence
----------------

``rst_n`` low or ``en`` low resets ``rx_ctrl`` asynchronously and holds its clock gated, so the
logic draws only leakage. A rising edge of ``en`` then runs the sequence below once. The counts
are parameters of ``rtl/rx_ctrl.sv`` (``WAKE_CYCLES`` = 50, ``SETTLE_CYCLES`` = 10). The times
below are those of the wake bench at 50 MHz, whose first clock edge comes 5 ns after ``en``. A
different clock phase moves every time by up to one cycle.

.. list-table::
   :header-rows: 1

   * - phase
     - clock cycles
     - time from ``en`` (ns)
     - state
   * - synchroniser
     - 2
     - 0 to 45
     - receiver off, code 32
   * - wake
     - 50
     - 45 to 1045
     - bias, TIAs and post-amplifier on, reference filter in fast mode, comparator on
   * - settle
     - 10
     - 1045 to 1245
     - reference filter slow, the dummy output is held on its capacitor
   * - search
     - 12
     - 1245 to 1485
     - six trial bits from bit 5 down, one strobe per bit
   * - done
     -
     - from 1485
     - ``ready`` high, comparator and half-unit sink off, code held until ``en`` falls

The wake bench at tt measured ``fast`` falling 1045 ns and ``ready`` rising 1485 ns after
``en`` (release run of f5cd725). If ``en`` falls at any point, the sequence is abandoned and
starts afresh at the next rising edge.

Gain step
---------

A close target returns an echo many times full scale, which the high-gain path compresses and
times late. Low gain lowers the transimpedance by 12 dB (11 to 13 dB at every corner) and keeps
the receiver linear to 40 uA of photocurrent, four times the high-gain full scale. The step is
taken in the post-amplifier by source degeneration. Its tails are split, with a 1.26 kohm
resistor between the sources that a switch shorts in high gain. The TIA keeps its feedback
resistor and its loop. Both followers, main and dummy, raise their sinks from 60 to 160 uA in
low gain, so that the main follower carries the larger photocurrent and the reference keeps
tracking.

The wake-up sequence and the calibration are the same in both gains, and the search runs in the
gain of the burst, because a code holds only for the gain it was found at.

``rx_ctrl`` samples ``gain_lo`` through the enable synchroniser and loads ``lo`` together with
``on``, one clock edge after the first synchroniser flop. ``gain_lo`` must be steady from the
rising edge of ``en`` until ``on`` rises, which is at most 60 ns at 50 MHz. A change of
``gain_lo`` while ``en`` is high has no effect until the next wake-up. Reset and power-down give
high gain.

Electrical characteristics
--------------------------

The table below and the curves are generated by ``make datasheet`` from the release run of
commit f5cd725. That run was SIGNOFF FAIL on the three open photodiode-range rows alone, with
every locked row met. The four corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot
(1.7 V, 85 C) and ff_hot (1.9 V, 85 C), each with the kit's resistor and capacitor corner of the
same sense. In the netlist column, "extracted" means that the run simulated the six drawn
blocks (core, load supply filter, core filter, post-amplifier, preamplifier and StrongARM latch)
extracted, with the bias block, the DAC and the input clamp as their schematics, "schematic" that the block ran as its schematic alone, and "model" that
the figure comes from the Python model fitted at that corner. The offset rows before and after
calibration hold 16 mismatch samples a corner in high gain and 8 in low gain. The power-down
row is taken at ff_hot only, where the specification states it, with ``rx_ctrl`` as the kit's
standard cells and the clock running.

.. include:: datasheet/characteristics.rst

The limits that the integrator can rely on are the specification's rows and the rows of the
project's own below, which the same run holds at every corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - worst in the run
   * - Recovery from a 100 uA, 20 ns photodiode pulse to within 5 mV
     - at most 30 ns
     - 15.0 ns (ss_cold)
   * - Calibrated code after that pulse
     - unchanged
     - unchanged at every corner
   * - Peak of ``in`` during and after that pulse
     - below 1.2 V
     - 0.922 V (ss_cold)
   * - Offset after ``en`` falls during the search and rises 200 ns later
     - within 6 mV
     - 1.61 mV (ss_cold)
   * - Wake-up from that second rising edge
     - at most 2000 ns
     - 1480 ns (ss_hot)

Each nanosecond of recovery hides 15 cm of range behind a saturating near echo, so 30 ns leaves
4.5 m blind.

In low gain, besides the gain step, the project's own rows below hold at the four corners.
Their figures are in the characteristics table.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
   * - -3 dB bandwidth, 160 nH in place
     - at least 250 MHz
   * - Main TIA phase margin at -20 and 85 C
     - at least 45 deg
   * - Input impedance at 398 MHz against high gain at the same corner, -20 and 85 C
     - at least 0.9 times
   * - Overshoot for a 40 uA, 20 ns pulse with 200 ps edges
     - at most 10%
   * - Output for 40 uA against ten times that for 4 uA
     - within 1 dB
   * - Input noise, 10 kHz to 250 MHz, at ss_hot
     - at most 200 nA rms
   * - Offset after calibration, 8 mismatch samples a corner
     - within 6 mV
   * - Offset after calibration with 18 uA of ambient light
     - within 6 mV
   * - Wake-up to within 5 mV of the calibrated output
     - at most 2000 ns
   * - Offset after ``gain_lo`` falls with ``en`` high
     - within 6 mV, code unchanged
   * - Recovery from a 400 uA, 20 ns pulse to within 5 mV
     - at most 30 ns
   * - Peak of ``in`` during and after that pulse
     - below 1.2 V

Photodiode range
----------------

The receiver is specified with a 1 pF photodiode behind the 160 nH inductor. With the same
inductor, the bandwidth holds 250 MHz in both gains at every corner for a photodiode from 0.5
to 1.0 pF. At 1.1 pF it falls to 240 MHz in high gain and 233 MHz in low gain at ss_cold, and
at 1.2 pF to 221 and 214 MHz. At 0.8 pF the overshoot for a 10 uA pulse stays within 10% at
every corner in high gain, while in low gain a 40 uA pulse overshoots by up to 14.9% at tt.
The input noise stays below 100 nA from 0.5 to 1.5 pF. These three rows are open in
``signoff/pending``. A photodiode above 1.0 pF needs a smaller inductor to keep 250 MHz at
the slow corners.

.. include:: datasheet/photodiode.rst

.. figure:: datasheet/photodiode.png

   Bandwidth in both gains and input noise against the photodiode capacitance with the 160 nH
   inductor, at the four corners on the extracted blocks (``make photodiode``, run named in the
   table above).

Supply rejection
----------------

Only the two TIA load resistors hang from an internal supply, ``vddl``, made from ``vdd`` through
200 ohm with 47 pF of on-die MOS capacitance (about 9 ns). A 20 mV step of ``vdd`` with a 1 ns
edge, with the DAC at the calibrated code and no light, then gives a differential glitch of at
most 2 mV in high gain and 1 mV in low gain at every corner (rows supply_step and
lowgain_supply_step). Before the filter the same step gave 5.5 mV at tt and 6.8 mV at ss_hot,
the size of a 1.5 uA echo. The glitch rows give the larger excursion of each step with its
sign, and the first two rows the larger of the rise and the fall.

.. include:: datasheet/supply.rst

Curves
------

.. figure:: datasheet/transimpedance.png

   Transimpedance at the four corners on the extracted blocks. High gain with the 160 nH
   inductor (solid) and with it shorted (dashed), beside low gain with the inductor. Full run
   named in the table (ac bench).

.. figure:: datasheet/noise_density.png

   Input-referred noise current density at the four corners on the extracted blocks, over the
   integration band of the noise rows. High gain with the inductor (solid) and shorted
   (dashed), beside low gain with the inductor. Full run named in the table (noise bench).

.. figure:: datasheet/wake.png

   Wake-up at tt on the extracted blocks, with ``rx_ctrl`` in Icarus. ``outp - outn`` and the DAC
   code from enable through the search to a 10 uA pulse. Release run of f5cd725 (wake bench).

.. figure:: datasheet/offset.png

   Offset after calibration. The model's 5000 bursts at tt and at ss_hot (model bench) against
   the 64 transistor mismatch samples of the cal bench at the four corners (extracted blocks),
   both from the release run of f5cd725.

.. figure:: datasheet/supply_rejection.png

   Gain from ``vdd`` to ``outp - outn`` at the four corners on the extracted blocks, in high gain
   (solid) and low gain (dashed), DAC at code 32 and no light (supply bench).

.. figure:: datasheet/supply_step.png

   Change of ``outp - outn`` for a 20 mV rise of ``vdd`` in 1 ns and for the fall 100 ns later,
   in both gains, at tt and at the corner of the largest glitch in high gain (supply bench).

.. figure:: rx_core_layout.png

   The drawn core (``layout/rx_core.tcl``): both TIAs with their feedback networks and the
   reference filter.

Layout
------

.. image:: floorplan.png
   :width: 70%

Six blocks are drawn on the kit's device generators and simulated extracted in every figure
above: the TIA core (117.9 um by 74.4 um), the load supply filter (100.9 um by 91.9 um), the
bias filters (77.2 um by 41.9 um), the post-amplifier (38.8 um by 37.4 um), the comparator
preamplifier (28.8 um by 87.3 um) and the StrongARM latch (46.9 um by 37.2 um), placed as in
the picture. The bias block, the DAC and the
input clamp are not drawn yet. ``doc/layout.rst`` gives the matching of each block.

Model figures
-------------

The model (``model/``, described in ``doc/model.rst``) is fitted at each corner to block
simulations that the model bench makes in the same run, and gives the figures marked "model"
in the table.

- Integrated input noise. The model's figure is compared with the transistors' ``.noise`` of
  the whole receiver on the extracted blocks, and agrees within 0.15 dB at every corner (the
  specification's limit is 1.5 dB). The noise rows of the table are the transistors' figures.
- Offset after calibration over 5000 bursts. Each burst draws the TIA pair, follower,
  post-amplifier, DAC and comparator mismatch and the reference error from the spreads of the
  block simulations and runs the search of ``rx_ctrl``. The mean plus three sigma is at most
  5.83 mV (ff_hot), and 99.90% of the bursts or more end within 6 mV at every corner.

The model leaves out the noise of the dummy TIA and its filter, any memory of the comparator
and the drift of ``pgate`` after wake-up, as ``doc/model.rst`` states.
