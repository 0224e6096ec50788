Crossings
=========

The four locked corners tie process, supply, temperature and the passives together: slow
devices with 1.7 V and high resistors and capacitors, fast devices with 1.9 V and low ones. The
specification allows any supply from 1.7 to 1.9 V and any temperature from -20 to 85 C, so the
corners leave out the crossings where a fast process meets a low supply, a slow process a high
one, the skewed processes, and passives that move against the transistors. We run each block's
shortest bench at those crossings with ``make crossings``. It is not part of CI.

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

The noise, step, cal and ambient benches are not run at the crossings, and neither are the
mismatch samples.

Results
-------

The tables below are from ``make crossings`` (``signoff sim`` with ``-j 3``) on commit 31a649c,
run on 2026-12-21, on the schematic. No block is drawn or extracted yet. The last column gives
the rows of that bench, met or not, at that crossing.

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
     - 287 MHz
     - ss_cold
   * - tia_stability
     - at least 45 deg
     - 54.9 deg
     - ss_cold_hv, 85 C
   * - dummy_stability
     - at least 45 deg
     - 66.1 deg
     - ss_cold_hv, 85 C
   * - bias_startup
     - at most 1000 ns
     - 333 ns
     - ss_cold
   * - dac_sink
     - at least 20 uA
     - 21.0 uA
     - ss_cold
   * - dac_source
     - at least 19.4 uA
     - 20.3 uA
     - ss_cold
   * - dac_monotonic
     - at least 0.1 uA
     - 0.609 uA
     - fs_cold_lv
   * - wake
     - at most 2000 ns
     - 1489 ns
     - ff_hot_rchigh
   * - active_current
     - at most 4.5 mA
     - 3.32 mA
     - ff_hot_lv
   * - function, function_typical
     - at least 20 mV
     - 34.1 mV
     - ss_hot_rclow
   * - powerdown_current
     - at most 3 uA
     - 0.0997 uA
     - ff_hot_rchigh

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
     - 287
     - 0.00
     - 189
     - met
   * - ss_cold_hv
     - 74.2
     - 603
     - 0.00
     - 252
     - met
   * - ff_hot_lv
     - 71.1
     - 593
     - 0.00
     - 217
     - met
   * - ff_cold_hv
     - 73.0
     - 608
     - 0.85
     - 319
     - met
   * - sf_cold_lv
     - 72.7
     - 600
     - 0.00
     - 238
     - met
   * - fs_cold_lv
     - 72.8
     - 351
     - 0.00
     - 200
     - met
   * - sf_hot_hv
     - 73.0
     - 600
     - 0.00
     - 260
     - met
   * - fs_hot_hv
     - 73.0
     - 595
     - 0.00
     - 243
     - met
   * - ss_hot_rclow
     - 70.7
     - 598
     - 0.00
     - 237
     - met
   * - ff_hot_rchigh
     - 75.0
     - 376
     - 0.00
     - 202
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
     - 60.6
     - 59.1
     - 70.8
     - 69.6
     - met
   * - ss_cold_hv
     - 55.4
     - 54.9
     - 66.2
     - 66.1
     - met
   * - ff_hot_lv
     - 63.1
     - 67.0
     - 71.6
     - 75.1
     - met
   * - ff_cold_hv
     - 62.1
     - 66.3
     - 69.1
     - 73.7
     - met
   * - sf_cold_lv
     - 61.7
     - 62.6
     - 71.2
     - 71.9
     - met
   * - fs_cold_lv
     - 61.5
     - 62.0
     - 71.7
     - 71.7
     - met
   * - sf_hot_hv
     - 60.2
     - 61.1
     - 68.7
     - 69.9
     - met
   * - fs_hot_hv
     - 57.2
     - 58.5
     - 67.1
     - 68.4
     - met
   * - ss_hot_rclow
     - 63.6
     - 62.2
     - 72.2
     - 71.1
     - met
   * - ff_hot_rchigh
     - 57.6
     - 63.0
     - 67.5
     - 72.3
     - met

The bandwidth depends on the supply at the slow corner. At ss_cold and 1.7 V the response droops
before the inductor resonance lifts it, and the first -3 dB point is 287 MHz. At 1.9 V the same
process and temperature give 603 MHz. The crossings with the lowest bandwidth after ss_cold are
fs_cold_lv (351 MHz) and ff_hot_rchigh (376 MHz). The smallest phase margin is also at the slow
corner with the high supply (54.9 deg at 85 C).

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
     - 333
     - 554
     - 7.24
     - met
   * - ss_cold_hv
     - 305
     - 540
     - 7.68
     - met
   * - ff_hot_lv
     - 240
     - 403
     - 13.50
     - met
   * - ff_cold_hv
     - 208
     - 506
     - 10.91
     - met
   * - sf_cold_lv
     - 275
     - 508
     - 8.71
     - met
   * - fs_cold_lv
     - 283
     - 512
     - 8.30
     - met
   * - sf_hot_hv
     - 258
     - 502
     - 12.01
     - met
   * - fs_hot_hv
     - 266
     - 507
     - 11.63
     - met
   * - ss_hot_rclow
     - 269
     - 502
     - 13.02
     - met
   * - ff_hot_rchigh
     - 293
     - 542
     - 10.60
     - met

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
     - 21.0
     - 20.3
     - 0.655
     - 0.031
     - 0.648
     - met
   * - ss_cold_hv
     - 22.2
     - 21.6
     - 0.695
     - 0.028
     - 0.688
     - met
   * - ff_hot_lv
     - 34.8
     - 33.7
     - 1.088
     - 0.031
     - 1.054
     - met
   * - ff_cold_hv
     - 28.8
     - 28.4
     - 0.909
     - 0.073
     - 0.842
     - met
   * - sf_cold_lv
     - 23.0
     - 22.7
     - 0.725
     - 0.158
     - 0.696
     - met
   * - fs_cold_lv
     - 24.0
     - 23.2
     - 0.750
     - 0.187
     - 0.609
     - met
   * - sf_hot_hv
     - 31.1
     - 30.0
     - 0.971
     - 0.144
     - 0.942
     - met
   * - fs_hot_hv
     - 32.0
     - 30.6
     - 0.993
     - 0.102
     - 0.892
     - met
   * - ss_hot_rclow
     - 35.8
     - 34.3
     - 1.113
     - 0.028
     - 1.105
     - met
   * - ff_hot_rchigh
     - 27.4
     - 26.3
     - 0.851
     - 0.022
     - 0.833
     - met

The range is narrowest at the locked ss_cold corner. The skewed processes give the largest DNL
(0.19 LSB at fs_cold_lv), well short of a missing code.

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
     - 1449
     - 1.77
     - 47.1
     - 33
     - 1.76
     - met
   * - ss_cold_hv
     - 1488
     - 2.08
     - 49.1
     - 32
     - -0.33
     - met
   * - ff_hot_lv
     - 1488
     - 3.32
     - 35.2
     - 32
     - 0.45
     - met
   * - ff_cold_hv
     - 1488
     - 2.99
     - 42.8
     - 32
     - 0.95
     - met
   * - sf_cold_lv
     - 1488
     - 2.17
     - 41.7
     - 32
     - 0.37
     - met
   * - fs_cold_lv
     - 1488
     - 2.00
     - 42.4
     - 32
     - -0.98
     - met
   * - sf_hot_hv
     - 1488
     - 3.21
     - 43.8
     - 32
     - 0.49
     - met
   * - fs_hot_hv
     - 1488
     - 3.04
     - 44.2
     - 32
     - -1.60
     - met
   * - ss_hot_rclow
     - 1488
     - 3.12
     - 34.1
     - 32
     - -0.52
     - met
   * - ff_hot_rchigh
     - 1489
     - 2.84
     - 54.0
     - 32
     - -0.53
     - met

The wake bench has no light, and its offset is not a row. It is listed because the search runs
here with every block in the loop. It stays within 1.8 mV at every crossing, inside the 6 mV of
the offset row.

Power-down
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - supply (uA)
     - in under 18 uA (V)
     - rows
   * - ss_cold
     - 0.00019
     - 6.41
     - met
   * - ss_cold_hv
     - 0.00029
     - 6.59
     - met
   * - ff_hot_lv
     - 0.069
     - 6.40
     - met
   * - ff_cold_hv
     - 0.00067
     - 6.61
     - met
   * - sf_cold_lv
     - 0.00019
     - 6.44
     - met
   * - fs_cold_lv
     - 0.00033
     - 6.39
     - met
   * - sf_hot_hv
     - 0.012
     - 6.43
     - met
   * - fs_hot_hv
     - 0.054
     - 6.64
     - met
   * - ss_hot_rclow
     - 0.004
     - 6.51
     - met
   * - ff_hot_rchigh
     - 0.1
     - 6.55
     - met

``in`` is taken 0.3 to 0.5 us after 18 uA of light starts in power-down. It has no row. With
no DC path at ``in`` while ``on`` is low it is still rising at 6.4 to 6.6 V at every crossing,
as at the locked corners, and stands open.
