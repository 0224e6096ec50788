Mismatch spread
===============

The calibration nulls the offset of the whole receiver, and any DC photocurrent within the DAC
range, at every wake-up. Its result depends on the device mismatch through the raw offset that
the search starts from, the comparator offset and the DAC steps. We run the dark calibration
(cal bench) and the calibration under 18 uA of DC photocurrent (ambient bench) over 64
mismatch samples at tt with ``make mismatch``. It is not part of CI, where the offset row runs
16 samples at each locked corner.

The record below predates the gain step. ``make mismatch`` was not run again after the
low-gain devices, the input clamp and the post-amplifier change were added. The full run holds
the low-gain offset with 8 samples at each locked corner.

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
``--samples 64`` at tt, on ``JOBS`` cores. The configuration includes ``signoff/mazlit.toml``
and adds one row, ``ambient_offset_mismatch``, which holds ``ambient.offset_mv`` within the
6 mV of the offset row over 64 samples. ``bench/spread.py`` then reads the figures that each
sample printed in its run log and gives their mean, sigma (with n - 1), min and max. It fails
when a sample is missing a figure or prints one twice or unreadably, and when a code reaches 0
or 63.

Both benches simulate the whole receiver, with ``rx_core`` as extracted by Magic and every other
block from its schematic. Signoff's console still labels every row "met on the schematic". The
cell list at the head of each run's ``cells.spice`` shows the extracted core.

Results
-------

The run was ``make mismatch JOBS=7`` on commit 293b2b3 (the circuits of 5797c60), on
2026-12-22, with the extracted core and schematic blocks. It took about 16 minutes on seven
cores.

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
     - -2.23
     - 6.16
     - -20.75
     - 14.11
   * - cal
     - code
     - 32.05
     - 1.57
     - 28
     - 36
   * - cal
     - offset_mv
     - -0.32
     - 1.20
     - -4.19
     - 2.20
   * - ambient
     - offset_raw_mv
     - 70.67
     - 5.06
     - 57.19
     - 81.71
   * - ambient
     - code
     - 12.45
     - 1.57
     - 8
     - 17
   * - ambient
     - offset_mv
     - -0.02
     - 1.32
     - -3.49
     - 2.47

The code never reached 0 or 63 in either bench. The dark search ends within 4 codes of the
middle (28 at sample 33, 36 at samples 27 and 44). The ambient search ends between codes 8
(samples 11 and 33) and 17 (sample 44), which leaves 8 codes to the end of the range at tt.

Both offset rows are met in every sample: ``offset`` with -4.19 to 2.20 mV (worst at sample
50) and ``ambient_offset_mismatch`` with -3.49 to 2.47 mV (worst at sample 10). The light
changes the calibrated spread little (1.20 mV rms dark, 1.32 mV rms under light), as expected
once the DAC takes the photocurrent. In the ambient bench the wake-up took 1446 to 1489 ns, the
10 uA pulse gave 40.6 to 44.9 mV, and ``in`` at the end of power-down (``in_pd_v``) stayed at
47.7 to 49.3 mV over the samples, from signoff's own summary of the same run.

Against the previous record (``make mismatch`` on d3be00a, 2026-12-21, all schematic) the raw
offset spreads wider on the extracted core, 6.16 against 5.18 mV rms in the dark, and its
extremes reach -20.75 mV against -11.77 mV. The calibration takes it out, but the worst dark
offset after calibration has grown from -3.09 to -4.19 mV, which leaves 1.8 mV to the row. The
ambient code sits about 2 codes higher (12.45 against 10.61), as expected when 18 uA is taken by
the 8% larger DAC unit.

Ambient light at ss_cold
------------------------

The LSB is smallest at ss_cold, so 18 uA takes the ambient search closest to code 0 there
(code 7 without mismatch). We ran the ambient bench once more over 64 samples at ss_cold, with
``signoff sim mismatch/mazlit.mismatch.toml ambient --corner ss_cold --samples 64`` and
``bench/spread.py``, on commit 5797c60, on 2026-12-22, with the extracted core and schematic
blocks.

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
     - 73.99
     - 4.52
     - 62.76
     - 84.60
   * - ambient
     - code
     - 6.84
     - 2.05
     - 1
     - 13
   * - ambient
     - offset_mv
     - -0.02
     - 1.07
     - -2.22
     - 2.07

The code never reached 0 or 63 in these 64 samples, but sample 33 ended at code 1. The offset
row is met in every sample (-2.22 mV at sample 41 to 2.07 mV at sample 61). The wake-up took
1411 to 1490 ns, the pulse gave 44.7 to 50.9 mV and ``in_pd_v`` stayed at 45.5 to 47.2 mV.

The code spreads by 2.05 codes rms. The raw offset alone would account for about 1.3 codes at
3.5 mV a code (the dac bench LSB times the transimpedance at ss_cold), so the DAC's own mismatch
moves the end of its range. If the code is taken as normal, about 0.1% of parts would run to
code 0 with 18 uA at ss_cold, and such a part would leave part of the light uncalibrated.

Before the 8% raise of the DAC unit, the same run on commit d68d8f4 (2026-12-21, schematic)
gave code 4.53 +- 2.08 from 1 to 9, with four samples at code 1 and about 3% of parts at code 0
from the normal fit. The mean code now sits 3.3 sigma above code 0, against 2.2 sigma. That
run was on the schematic, so the change is not due to the raise alone. No row covers the
remaining 0.1%, and no design change has been made for it.

Not run
-------

- The 64 samples were run at tt for both benches and at ss_cold for the ambient bench only.
  At the other locked corners only the 16 samples of the offset row (cal bench) run, in CI, and
  the crossings have no mismatch samples.
- The dac bench has no mismatch samples, so its range rows hold the nominal sink and source
  only.
