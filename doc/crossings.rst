Crossings
=========

The four locked corners tie process, supply, temperature and the passives together: slow
devices with 1.7 V and high resistors and capacitors, fast devices with 1.9 V and low ones. The
specification allows any supply from 1.7 to 1.9 V and any temperature from -20 to 85 C, so the
corners leave out the crossings where a fast process meets a low supply, a slow process a high
one, the skewed processes, and passives that move against the transistors. We run each block's
shortest bench at those crossings with ``make crossings``. It is not part of CI.

The record below predates the gain step. ``make crossings`` was not run again after the
low-gain devices, the input clamp and the post-amplifier change were added, and the low-gain
rows have not been run at the crossings.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temperature (C)
     - resistors and capacitors
   * - ss_cold
     - ss
     - 1.7
     - -20
     - high
   * - ss_cold_hv
     - ss
     - 1.9
     - -20
     - high
   * - ff_hot_lv
     - ff
     - 1.7
     - 85
     - low
   * - ff_cold_hv
     - ff
     - 1.9
     - -20
     - low
   * - sf_cold_lv
     - sf
     - 1.7
     - -20
     - typical
   * - fs_cold_lv
     - fs
     - 1.7
     - -20
     - typical
   * - sf_hot_hv
     - sf
     - 1.9
     - 85
     - typical
   * - fs_hot_hv
     - fs
     - 1.9
     - 85
     - typical
   * - ss_hot_rclow
     - ss
     - 1.7
     - 85
     - low
   * - ff_hot_rchigh
     - ff
     - 1.9
     - 85
     - high

ss_cold is the locked corner itself and is run again so that the slow and cold case is seen at
both supplies in one record. The other nine are added as corners in
``crossings/mazlit.crossings.toml``, which includes ``signoff/mazlit.toml`` and through it the
locked limits. Every figure is therefore judged against the same row as at the locked corners.
``--corner`` replaces each row's own corner list, so the rows that the limits hold at one corner
only (active current at tt, power-down current at ff_hot) are judged at every crossing here.
The loop rows ask for -20 and 85 C at every corner, so the loop bench runs at both
temperatures at each crossing, with the crossing's process, supply and passives.

Benches
-------

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - rows judged
   * - rx_core, corefilter, postamp
     - ac, loop
     - transimpedance, bandwidth, tia_stability, dummy_stability
   * - bias
     - startup
     - bias_startup
   * - dac
     - dac
     - dac_sink, dac_source, dac_monotonic
   * - preamp, strongarm, rx_ctrl
     - wake
     - wake, active_current, function_typical, function
   * - power-down
     - pd
     - powerdown_current

Every bench except dac includes the receiver (``circuit/rx.spice``), and wake and pd add the
logic. In each, ``rx_core`` is the netlist extracted by Magic (with its wiring capacitance) and
every other block is taken from its schematic. The dac bench holds
only the bias and the DAC, both schematic. Signoff's console and ``table.md`` still label every
row "met on the schematic", and ``values.csv`` marks every figure "schematic", although the
decks include the extracted core. The cell list at the head of each run's ``cells.spice`` shows
which netlist was used.

Results
-------

The tables below are from ``make crossings JOBS=7`` (``signoff sim`` with ``-j 7``) on commit
5797c60, run on 2026-12-22, with the extracted core and schematic blocks. The circuits are the
same through 293b2b3. The last column gives the rows of that bench, met or not, at that
crossing.

Since the previous record (31a649c, all schematic) the core has been drawn and extracted, the
input has gained its power-down clamp (pfet headers on the follower drains and an nfet clamp in
the DAC), ``pgate`` is fed through 12.9 kohm in ``corefilter``, and the DAC unit is 8% larger.
We have not run these changes one at a time at the crossings, so the shifts below are not
assigned to any one of them.

Every row is met at every crossing. The worst figures against their limits are listed first.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - crossing
   * - transimpedance
     - at least 66 dBohm
     - 70.7 dBohm
     - ss_hot_rclow
   * - bandwidth
     - at least 250 MHz
     - 279 MHz
     - ss_cold
   * - tia_stability
     - at least 45 deg
     - 46.9 deg
     - ss_cold_hv, 85 C
   * - dummy_stability
     - at least 45 deg
     - 57.6 deg
     - ss_cold_hv, 85 C
   * - bias_startup
     - at most 1000 ns
     - 340 ns
     - ss_cold
   * - dac_sink
     - at least 20 uA
     - 22.8 uA
     - ss_cold
   * - dac_source
     - at least 19.4 uA
     - 22.0 uA
     - ss_cold
   * - dac_monotonic
     - at least 0.1 uA
     - 0.671 uA
     - fs_cold_lv
   * - wake
     - at most 2000 ns
     - 1490 ns
     - ff_hot_rchigh
   * - active_current
     - at most 4.5 mA
     - 3.31 mA
     - ff_hot_lv
   * - function, function_typical
     - at least 20 mV
     - 34.2 mV
     - ss_hot_rclow
   * - powerdown_current
     - at most 3 uA
     - 0.097 uA
     - ff_hot_rchigh

The thinnest margin is the main TIA loop. Its phase margin is 46.9 deg at ss_cold_hv and 85 C,
only 1.9 deg above the 45 deg row, against 54.9 deg at the same crossing on the schematic. Every
main-loop margin has fallen by 5 to 9 deg, and every dummy-loop margin by 7 to 9 deg (57.6 deg
worst, from 66.1). Four of the twenty main-loop figures are now under 50 deg: ss_cold_hv at
both temperatures (47.1 and 46.9 deg), ff_hot_rchigh at -20 C (48.6 deg) and fs_hot_hv at
-20 C (48.8 deg). All four are at 1.9 V, and ss_cold itself, at 1.7 V, keeps 53.5 deg. No row
is missed, and the thinner margin has not been mended.

The bandwidth at ss_cold fell from 287 to 279 MHz, which leaves 29 MHz over the row. At the
other crossings it moved by up to 12% either way. fs_cold_lv (351 to 320 MHz) and ff_hot_rchigh
(376 to 344 MHz) fell, and the rest rose. The bias start-up is up to 12 ns slower (208 to 220 ns
at ff_cold_hv, and 333 to 340 ns at the worst crossing, ss_cold). The DAC range and LSB rose by
7 to 9% with the larger unit. Transimpedance, wake-up time, supply current and pulse are within
1.1% of the previous record, and the power-down current stays under 0.1 uA.

Transimpedance and loops
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - transimpedance (dBohm)
     - bandwidth (MHz)
     - peaking (dB)
     - bandwidth, inductor shorted (MHz)
     - rows
   * - ss_cold
     - 73.9
     - 279
     - 0.00
     - 196
     - met
   * - ss_cold_hv
     - 74.2
     - 676
     - 0.01
     - 265
     - met
   * - ff_hot_lv
     - 71.1
     - 610
     - 0.00
     - 223
     - met
   * - ff_cold_hv
     - 73.0
     - 622
     - 0.89
     - 335
     - met
   * - sf_cold_lv
     - 72.8
     - 636
     - 0.00
     - 250
     - met
   * - fs_cold_lv
     - 72.8
     - 320
     - 0.00
     - 205
     - met
   * - sf_hot_hv
     - 73.0
     - 628
     - 0.01
     - 274
     - met
   * - fs_hot_hv
     - 73.0
     - 650
     - 0.00
     - 254
     - met
   * - ss_hot_rclow
     - 70.7
     - 631
     - 0.00
     - 247
     - met
   * - ff_hot_rchigh
     - 75.0
     - 344
     - 0.00
     - 209
     - met

.. list-table::
   :header-rows: 1

   * - crossing
     - main, -20 C (deg)
     - main, 85 C (deg)
     - dummy, -20 C (deg)
     - dummy, 85 C (deg)
     - rows
   * - ss_cold
     - 55.3
     - 53.5
     - 63.2
     - 61.8
     - met
   * - ss_cold_hv
     - 47.1
     - 46.9
     - 57.6
     - 57.6
     - met
   * - ff_hot_lv
     - 54.8
     - 60.0
     - 63.6
     - 68.2
     - met
   * - ff_cold_hv
     - 53.7
     - 59.0
     - 60.6
     - 66.4
     - met
   * - sf_cold_lv
     - 53.4
     - 55.0
     - 62.9
     - 64.0
     - met
   * - fs_cold_lv
     - 55.2
     - 56.0
     - 64.5
     - 64.5
     - met
   * - sf_hot_hv
     - 51.5
     - 53.0
     - 59.8
     - 61.5
     - met
   * - fs_hot_hv
     - 48.8
     - 50.8
     - 58.8
     - 60.5
     - met
   * - ss_hot_rclow
     - 56.8
     - 55.1
     - 64.9
     - 63.5
     - met
   * - ff_hot_rchigh
     - 48.6
     - 55.8
     - 58.8
     - 64.8
     - met

The bandwidth depends on the supply at the slow corner. At ss_cold and 1.7 V the response droops
before the inductor resonance lifts it, and the first -3 dB point is 279 MHz. At 1.9 V the same
process and temperature give 676 MHz. The crossings with the lowest bandwidth after ss_cold are
fs_cold_lv (320 MHz) and ff_hot_rchigh (344 MHz). The high supply costs phase margin at the slow
corner, and ss_cold_hv has the smallest main and dummy margins at both temperatures.

Bias
~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - to 5% (ns)
     - to 0.3% (ns)
     - reference (uA)
     - rows
   * - ss_cold
     - 340
     - 605
     - 7.24
     - met
   * - ss_cold_hv
     - 308
     - 529
     - 7.68
     - met
   * - ff_hot_lv
     - 244
     - 413
     - 13.50
     - met
   * - ff_cold_hv
     - 220
     - 506
     - 10.91
     - met
   * - sf_cold_lv
     - 287
     - 509
     - 8.71
     - met
   * - fs_cold_lv
     - 289
     - 513
     - 8.30
     - met
   * - sf_hot_hv
     - 261
     - 502
     - 12.01
     - met
   * - fs_hot_hv
     - 268
     - 507
     - 11.63
     - met
   * - ss_hot_rclow
     - 273
     - 503
     - 13.02
     - met
   * - ff_hot_rchigh
     - 293
     - 546
     - 10.60
     - met

Only the time to 5% is a row. The time to 0.3% is the later of the enable and the supply-ramp
cases.

DAC
~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - sink at code 0 (uA)
     - source at code 63 (uA)
     - LSB (uA)
     - largest DNL (LSB)
     - smallest step (uA)
     - rows
   * - ss_cold
     - 22.8
     - 22.0
     - 0.711
     - 0.028
     - 0.704
     - met
   * - ss_cold_hv
     - 24.2
     - 23.3
     - 0.754
     - 0.025
     - 0.748
     - met
   * - ff_hot_lv
     - 37.6
     - 36.2
     - 1.171
     - 0.030
     - 1.136
     - met
   * - ff_cold_hv
     - 31.3
     - 30.7
     - 0.984
     - 0.071
     - 0.915
     - met
   * - sf_cold_lv
     - 25.0
     - 24.4
     - 0.784
     - 0.146
     - 0.755
     - met
   * - fs_cold_lv
     - 26.1
     - 25.1
     - 0.814
     - 0.176
     - 0.671
     - met
   * - sf_hot_hv
     - 33.6
     - 32.3
     - 1.047
     - 0.136
     - 1.018
     - met
   * - fs_hot_hv
     - 34.6
     - 33.0
     - 1.072
     - 0.095
     - 0.971
     - met
   * - ss_hot_rclow
     - 38.7
     - 36.9
     - 1.200
     - 0.026
     - 1.192
     - met
   * - ff_hot_rchigh
     - 29.6
     - 28.3
     - 0.918
     - 0.021
     - 0.899
     - met

The range is narrowest at the locked ss_cold corner, with 2.8 uA over the sink row and 2.6 uA
over the source row. The skewed processes give the largest DNL (0.18 LSB at fs_cold_lv), well
short of a missing code.

Whole receiver
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - wake-up (ns)
     - supply (mA)
     - pulse (mV)
     - code
     - offset (mV)
     - rows
   * - ss_cold
     - 1451
     - 1.75
     - 47.2
     - 33
     - 1.75
     - met
   * - ss_cold_hv
     - 1490
     - 2.07
     - 49.1
     - 32
     - -0.35
     - met
   * - ff_hot_lv
     - 1488
     - 3.31
     - 35.4
     - 32
     - 0.32
     - met
   * - ff_cold_hv
     - 1488
     - 2.97
     - 43.0
     - 32
     - 0.72
     - met
   * - sf_cold_lv
     - 1489
     - 2.16
     - 41.8
     - 32
     - 0.05
     - met
   * - fs_cold_lv
     - 1489
     - 1.99
     - 42.6
     - 32
     - -1.33
     - met
   * - sf_hot_hv
     - 1489
     - 3.20
     - 43.8
     - 32
     - 0.29
     - met
   * - fs_hot_hv
     - 1489
     - 3.03
     - 44.3
     - 32
     - -1.99
     - met
   * - ss_hot_rclow
     - 1488
     - 3.11
     - 34.2
     - 32
     - -1.26
     - met
   * - ff_hot_rchigh
     - 1490
     - 2.83
     - 54.0
     - 32
     - -0.43
     - met

The wake bench has no light, and its offset is not a row. It is listed because the search runs
here with every block in the loop. It stays within 2.0 mV at every crossing (-1.99 mV at
fs_hot_hv), inside the 6 mV of the offset row.

Power-down
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - supply (uA)
     - in under 18 uA (mV)
     - rows
   * - ss_cold
     - 0.00024
     - 46.5
     - met
   * - ss_cold_hv
     - 0.00034
     - 41.0
     - met
   * - ff_hot_lv
     - 0.067
     - 59.3
     - met
   * - ff_cold_hv
     - 0.00077
     - 33.8
     - met
   * - sf_cold_lv
     - 0.00025
     - 40.0
     - met
   * - fs_cold_lv
     - 0.00037
     - 44.1
     - met
   * - sf_hot_hv
     - 0.01
     - 55.6
     - met
   * - fs_hot_hv
     - 0.054
     - 60.5
     - met
   * - ss_hot_rclow
     - 0.0039
     - 72.6
     - met
   * - ff_hot_rchigh
     - 0.097
     - 52.7
     - met

``in`` is the peak from 0.3 to 0.5 us after 18 uA of light starts in power-down. It has no row.
The clamp holds it between 34 mV (ff_cold_hv) and 73 mV (ss_hot_rclow) at every crossing. On
the schematic without the clamp it was still rising at 6.4 to 6.6 V.

Not run
-------

- The noise, step, cal and ambient benches are not run at the crossings.
- No mismatch samples are run at the crossings. The mismatch spread is recorded at tt, and for
  the ambient bench at ss_cold, in ``doc/mismatch.rst``.
