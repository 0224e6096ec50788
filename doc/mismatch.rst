Mismatch spread
===============

The calibration nulls the offset of the whole receiver, and any DC photocurrent within the DAC
range, at every wake-up. Its result depends on the device mismatch through the raw offset that
the search starts from, the comparator offset and the DAC steps. We run the dark calibration
(cal bench) and the calibration under 18 uA of DC photocurrent (ambient bench) over 64
mismatch samples at tt with ``make mismatch``. It is not part of CI, where the offset row runs
16 samples at each locked corner.

Both benches print three figures:

- ``offset_raw_mv``, the differential output at code 32 with the half-unit sink on, averaged
  over the last 100 ns before the search. In the ambient bench it includes the 18 uA of light.
- ``code``, the final DAC code read 250 ns after ``ready``.
- ``offset_mv``, the differential output averaged from 200 to 300 ns after ``ready``.

The samples are drawn with signoff's fixed seeds. Sample N has the same draw in both benches,
so the two columns of a sample differ only by the light.

Method
------

``make mismatch`` runs ``signoff sim`` on ``mismatch/mazlit.mismatch.toml`` with
``--samples 64 -j 3`` at tt. The configuration includes ``signoff/mazlit.toml`` and adds one
row, ``ambient_offset_mismatch``, which holds ``ambient.offset_mv`` within the 6 mV of the
offset row over 64 samples. ``bench/spread.py`` then reads the figures that each sample printed
in its run log and gives their mean, sigma (with n - 1), min and max. It fails when a sample is
missing a figure or prints one twice or unreadably, and when a code reaches 0 or 63.

Results
-------

The run was ``make mismatch`` on commit d3be00a, on 2026-12-21, on the schematic (no block is
drawn or extracted yet). It took about 18 minutes on three cores.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - mean
     - sigma
     - min
     - max
   * - cal
     - offset_raw_mv
     - -1.53
     - 5.18
     - -11.77
     - 9.22
   * - cal
     - code
     - 31.92
     - 1.48
     - 29
     - 35
   * - cal
     - offset_mv
     - -0.11
     - 1.34
     - -3.09
     - 3.01
   * - ambient
     - offset_raw_mv
     - 70.89
     - 4.11
     - 61.96
     - 80.36
   * - ambient
     - code
     - 10.61
     - 1.56
     - 8
     - 14
   * - ambient
     - offset_mv
     - -0.22
     - 1.37
     - -3.38
     - 2.59

The code never reached 0 or 63 in either bench. The dark search ends within 3 codes of the
middle, and the ambient search between codes 8 and 14, which leaves 8 codes to the end of the
range at tt.

Both offset rows are met in every sample: ``offset`` with -3.09 to 3.01 mV (worst at sample
40) and ``ambient_offset_mismatch`` with -3.38 to 2.59 mV (worst at sample 32). The light
leaves the calibrated spread unchanged (1.34 and 1.37 mV rms), as it should once the DAC takes
the photocurrent. In the ambient bench the wake-up took 1446 to 1488 ns and the 10 uA pulse
gave 41.0 to 43.9 mV over the samples, from signoff's own summary of the same run.

Ambient light at ss_cold
------------------------

The LSB is smallest at ss_cold, so 18 uA takes the ambient search closest to code 0 there
(code 5 without mismatch). We ran the ambient bench once more over 64 samples at ss_cold, with
the same configuration and ``bench/spread.py``, on commit d68d8f4 (the same circuit as d3be00a),
on 2026-12-21, on the schematic.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - mean
     - sigma
     - min
     - max
   * - ambient
     - offset_raw_mv
     - 74.29
     - 3.66
     - 66.51
     - 82.48
   * - ambient
     - code
     - 4.53
     - 2.08
     - 1
     - 9
   * - ambient
     - offset_mv
     - 0.31
     - 1.30
     - -2.68
     - 3.18

The code did not reach 0 in these 64 samples, but four of them (samples 9, 18, 21 and 49) ended
at code 1. The offset row is met in every sample (-2.68 to 3.18 mV). The code spreads by
2.08 codes rms, about twice what the raw offset alone explains at 3.2 mV a code, so the DAC's
own mismatch moves the end of its range. If the code is taken as normal, about 3% of parts
would run to code 0 with 18 uA at ss_cold, and such a part would leave part of the light
uncalibrated. The mean code sits only 2.2 sigma above code 0, although the nominal sink of
21.0 uA at ss_cold (dac, ss_cold) meets the +-20 uA range. This stands open.

Not run
-------

- The 64 samples were run at tt for both benches and at ss_cold for the ambient bench only.
  The dac bench has no mismatch samples, so its range rows hold the nominal sink and source
  only.
- The spread was not run with the extracted core.
