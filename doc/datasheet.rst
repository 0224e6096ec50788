mazlit receiver macro
=====================

Mazlit is a self-calibrating photodiode receiver for pulsed time-of-flight ranging on SKY130. It
turns the current of an off-die photodiode into a differential voltage with at least 66 dBohm and
250 MHz, and it is powered down between laser bursts. After every wake-up it nulls its own
output offset with a 6-bit current DAC at its input, and it is ready within 2 us of enable.

- Shunt-feedback common-source cascode TIA, with a matched dummy TIA behind a 0.6 MHz RC filter
  as its reference.
- Resistively loaded differential post-amplifier, 150 fF of MIM load on each output.
- Beta-multiplier bias with start-up and power-down.
- 6-bit current-steering DAC of +-20 uA at the TIA input, with a clamp that holds the input
  low in power-down.
- Preamplifier and StrongARM comparator, and a SAR sequencer (``rx_ctrl``) clocked at 50 MHz.
- Series inductive noise matching: an off-die 160 nH inductor between photodiode and pad lowers
  the input noise density near the band edge (Ye Lu, "Design and Analysis of Low Noise
  Transimpedance Amplifiers for 10 Gb/s Optical Receivers", Chapter 4.4.2).

Block diagram
-------------

::

               off-die                |                        macro
    Ipd --+--- L 160n, Q 30 ---+ pad -+- in -> [TIA main] -out----> [post-amp] -outp/outn->
          |                    |      |   ^                           ^   |
        Cpd 1p             0.2 pF     |   |     [TIA dummy]-RC 0.6MHz-ref |
                                      | [DAC 6b + clamp] <--dac[5:0]--+   v
                                      |                       |    [preamp]->[StrongARM]-dec-+
                                      |  [bias] -> [core filter] -> core                     |
                                      |     [rx_ctrl: sequencer + SAR] <---------------------+
                                      |        ^ clk  ^ rst_n  ^ en   v ready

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
   * - ``ready``
     - digital output
     - CMOS, vdd
     - high once the offset search has ended; low while ``en`` is low

The controls between ``rx_ctrl`` and the analog receiver (``on``, ``cal``, ``fast``,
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
   * - photodiode capacitance
     -
     - 1
     -
     - pF
   * - signal current, full scale
     -
     -
     - 10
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
``en`` (full run of b11bae0). If ``en`` falls at any point, the sequence is abandoned and
starts afresh at the next rising edge.

Electrical characteristics
--------------------------

The table below and the curves are generated by ``make datasheet`` from the full signoff run of commit
b11bae0 (``.ci/run`` in a fresh clone with an empty HOME, SIGNOFF PASS). The four corners are
tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C), each
with the kit's resistor and capacitor corner of the same sense. In the netlist column,
"extracted" means that the run simulated the drawn and extracted ``rx_core`` with every other
block as its schematic, "schematic" that the block ran as its schematic alone, and "model" that
the figure comes from the Python model fitted at that corner. The offset rows before and after
calibration hold 16 mismatch samples a corner. The power-down row is taken at ff_hot only,
where the specification states it, with ``rx_ctrl`` as the kit's standard cells and the clock
running.

.. include:: datasheet/characteristics.rst

The limits that the integrator can rely on are the specification's rows and four rows of
the project's own, which the same run holds at every corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - worst in the run
   * - Recovery from a 100 uA, 20 ns photodiode pulse to within 5 mV
     - at most 30 ns
     - 17.2 ns (ss_cold)
   * - Calibrated code after that pulse
     - unchanged
     - unchanged at every corner
   * - Offset after ``en`` falls during the search and rises 200 ns later
     - within 6 mV
     - 1.73 mV (ss_cold)
   * - Wake-up from that second rising edge
     - at most 2000 ns
     - 1480 ns (ss_hot)

Each nanosecond of recovery hides 15 cm of range behind a saturating near echo, so 30 ns leaves
4.5 m blind.

Curves
------

.. figure:: datasheet/transimpedance.png

   Transimpedance at the four corners on the extracted core, with the 160 nH inductor (solid)
   and with it shorted (dashed). Full run of b11bae0 (ac bench).

.. figure:: datasheet/noise_density.png

   Input-referred noise current density at the four corners on the extracted core, with the
   inductor (solid) and shorted (dashed), over the integration band of the noise row.
   Full run of b11bae0 (noise bench).

.. figure:: datasheet/wake.png

   Wake-up at tt on the extracted core, with ``rx_ctrl`` in Icarus. ``outp - outn`` and the DAC
   code from enable through the search to a 10 uA pulse. Full run of b11bae0 (wake bench).

.. figure:: datasheet/offset.png

   Offset after calibration. The model's 5000 bursts at tt and at ss_hot (model bench) against
   the 64 transistor mismatch samples of the cal bench at the four corners (extracted core),
   both from the full run of b11bae0.

.. figure:: rx_core_layout.png

   The drawn core (``layout/rx_core.tcl``): both TIAs with their feedback networks and the
   reference filter.

Model figures
-------------

The model (``model/``, described in ``doc/model.rst``) is fitted at each corner to block
simulations that the model bench makes in the same run, and gives the figures marked "model"
in the table.

- Integrated input noise. The model's figure is compared with the transistors' ``.noise`` of
  the whole receiver on the extracted core, and agrees within 0.11 dB at every corner (the
  specification's limit is 1.5 dB). The noise rows of the table are the transistors' figures.
- Offset after calibration over 5000 bursts. Each burst draws the TIA pair, follower,
  post-amplifier, DAC and comparator mismatch and the reference error from the spreads of the
  block simulations and runs the search of ``rx_ctrl``. The mean plus three sigma is at most
  5.21 mV (ss_hot), and 99.96% of the bursts or more end within 6 mV at every corner.

The model leaves out the noise of the dummy TIA and its filter, any memory of the comparator
and the drift of ``pgate`` after wake-up, as ``doc/model.rst`` states.
