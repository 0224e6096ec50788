Model of offsets and noise
==========================

The model predicts two figures of the receiver from simulations of its blocks at one corner: the
input-referred noise from 10 kHz to 250 MHz, and the spread of the differential output offset
after calibration. It is the Python package ``model/`` on numpy and scipy, run as the command
bench ``model`` (``python3 -m model``). At each corner the bench writes its own ngspice decks in
``$SIGNOFF_DIR`` on the corner header and the netlist that signoff hands over, fits the model,
runs the calibration over 5000 bursts and then runs the transistors' ``.noise`` of the whole
receiver, as ``bench/noise.sp`` does, to compare.

Operating points
----------------

The extracted ``rx_core`` renumbers its devices, so we read device quantities from the
schematic instead. The operating-point deck holds three receivers at code 40 with ``cal`` low,
the code and levels of ``bench/noise.sp``:

- the receiver of ``$SIGNOFF_NETLIST`` (extracted core) behind the input network, which gives
  the levels of ``in``, ``out``, ``ref``, ``outp`` and ``outn``, the DC transimpedance from a
  current into ``in`` and the AC transfer from the photodiode to ``out``,
- the same receiver behind the shorted network, for the transfer with the inductor shorted,
- a copy of ``circuit/rx_core.spice`` renamed ``rx_core_schematic`` in the same receiver, whose
  node voltages bias the device copies of the block decks.

The wiring on ``in`` is the sum of the extracted capacitors of ``rx_core`` in
``$SIGNOFF_NETLIST`` that touch ``in`` (35.3 fF) and the 8 fF top-level wire of
``circuit/rx.spice``.

Noise
-----

Each noise source is measured as a short-circuit current or an input-referred voltage of its
own block, biased at the node voltages of the operating point, and referred to the photodiode
current by the input network. With the source admittance and the current gain of the network

.. math::

   Y_s = j\omega C_{pad} + \frac{1}{R + j\omega L + 1/(j\omega C_{pd})}, \qquad
   H = \frac{1}{1 + j\omega C_{pd}(R + j\omega L)},

and the admittance of Rf seen from ``in``, :math:`Y_f = G_{rf} + j\omega C_{rf}`, the density at
the photodiode is

.. math::

   S_{pd} = \frac{1}{|H|^2}\Big[S_{rf}
     + S_{v,stage}\,|Y_s + j\omega(C_g + C_w + C_{dac}) + Y_f|^2
     + \frac{S_{load}}{|G_m|^2}\,|Y_s + j\omega(C_g' + C_w + C_{dac}) + Y_f|^2
     + \frac{S_{fol}}{G_{fol}^2}\,|Y_f|^2 + S_{dac}\Big]
     + \frac{S_{v,post}}{|Z_{pd}|^2}.

The second term is the series inductive noise matching. Noise from the drain side of the input
device (its channel, the cascode and the pfet source) appears as a gate voltage that drives every
admittance on ``in``, and near 250 MHz the inductor turns part of the photodiode capacitance
away from it. That term uses the gate capacitance with the drain held (:math:`C_g`). The load
resistor acts on ``out``, so the cascode node moves and its term uses the gate capacitance with
the cascode and source on the drain (:math:`C_g'`).

.. list-table::
   :header-rows: 1

   * - symbol
     - meaning
     - block simulation in the ``blocks`` deck
   * - :math:`S_{v,stage}`
     - input device, cascode and pfet source, referred to the gate
     - ``.noise`` of the three devices with ``out`` held, input-referred
   * - :math:`S_{load}`, :math:`G_m`
     - TIA load resistor, gate to ``out`` transconductance
     - ``.noise`` of the resistor from the ``vddl`` level into a held ``out``, AC of the three
       devices
   * - :math:`S_{rf}`, :math:`G_{rf}`, :math:`C_{rf}`
     - Rf
     - ``.noise`` and AC of Rf between held ``fbm`` and ``in`` levels
   * - :math:`S_{fol}`, :math:`G_{fol}`
     - follower, its header and sink
     - ``.noise`` into a held ``fbm``, and gm + gmbs + gds of the follower and sink
   * - :math:`S_{dac}`, :math:`C_{dac}`
     - DAC at code 40 and the input clamp, with their bias
     - ``.noise`` and AC into a held ``in``
   * - :math:`S_{v,post}`
     - post-amplifier with its bias
     - ``.noise`` from ``sig`` with ``ref`` held, input-referred
   * - :math:`C_g`, :math:`C_g'`
     - gate capacitance of the input device
     - AC of the device with its drain held, and of the three devices
   * - :math:`Z_{pd}`
     - photodiode to ``out``
     - AC of the extracted receiver (``operating_point`` deck)

Every analysis runs on the grid of ``bench/noise.sp`` (50 points a decade). The density is
integrated with each interval taken as a power law, as ngspice integrates ``inoise_total``. The
shorted model uses L = 0, R = 1 mohm and the transfer of the shorted receiver.

We left out the noise of the dummy TIA and of the reference filter, which reaches ``outn``
only below the 0.58 MHz corner of the filter. A hand estimate puts its kT/C at ``ref`` near
29 uV, about 4 nA at the input.

The noise terms at tt share the integrated power as below.

.. list-table::
   :header-rows: 1

   * - Rf
     - input stage
     - load
     - follower
     - DAC and bias
     - post-amplifier
   * - 17.3%
     - 32.2%
     - 1.2%
     - 4.6%
     - 27.1%
     - 17.7%

Offset
------

A burst is one part with its own mismatch and its own noise. During the search, at trial code
:math:`c` and strobe :math:`k`, the output seen by the comparator is

.. math::

   V_s(c, k) = V_{raw} + Z_t\,\big(I_{dac}(c) - I_{half}\big) - G_{pa}\,e_{ref}(k) + n_k,
   \qquad V_{raw} = G_{pa}\,\Delta V_{tia} + V_{pa},

   I_{dac}(c) = \sum_{i=0}^{5} c_i\,(b_i + \epsilon_i) - I_{sink},
   \qquad \epsilon_i \sim N(0,\ 2^i\sigma_u^2),

and ``dec`` is high when :math:`V_s > V_{cmp}`. The search is the one of ``rtl/rx_ctrl.sv``:
it starts from code 32, tries each bit from bit 5 down, and keeps the bit unless ``dec`` is high.
With ``cal`` low after the search, the residual offset is

.. math::

   V_{res} = V_{raw} + Z_t\,I_{dac}(c_{final}).

.. list-table::
   :header-rows: 1

   * - symbol
     - meaning
     - source
   * - :math:`Z_t`
     - outp - outn for a current into ``in``
     - DC sweep of 1 uA into ``in`` of the extracted receiver
   * - :math:`G_{pa}`
     - outp - outn for a volt of ``out`` - ``ref``
     - ratio of the two DC slopes of the same sweep
   * - :math:`\Delta V_{tia}`, :math:`V_{pa}`
     - TIA pair and follower offset (``out`` - ``ref``), post-amplifier offset
     - ``offsets`` deck, 16 copies of the extracted core, its load supply and post-amplifier
       with mismatch
   * - :math:`b_i`, :math:`I_{sink}`
     - nominal bit and sink currents
     - code sweep 0 to 63 of the DAC with its bias, ``in`` level held
   * - :math:`\sigma_u`, sink and half-unit spread
     - unit error, taking bit i as :math:`2^i` units
     - ``dac_draws`` deck, 16 DAC copies with mismatch at code 63, currents read in the switches
   * - :math:`I_{half}`
     - half-unit sink during the search
     - code 32 with ``cal`` high against ``cal`` low
   * - :math:`V_{cmp}`
     - comparator threshold
     - ``comparator`` deck, 24 copies of preamp and latch with mismatch
   * - :math:`e_{ref}(k)`
     - ``ref`` - ``dout`` at each strobe
     - transient of the extracted core after ``fast`` falls, strobes 11 + 2k clocks later
   * - :math:`n_k`
     - noise at a decision
     - the model's integrated input noise times :math:`Z_t`

The comparator deck takes the preamp's own offset and gain from two operating points, then
searches a window that spans +-48 mV at the latch input around that offset with nine
bisection steps of one strobe each. A draw that ends at the edge of its window fails the
bench. Every spread fitted to draws is taken at its upper 90% confidence bound (chi-square),
because twelve draws can give a sample sigma 30% below the true one. The comparator deck
runs 24 copies, whose bound lies 25% above the sample sigma instead of 40% for twelve. The
window was +-24 mV with eight steps until the preamplifier was drawn, and the planted case with
the pair at l=0.15 then ran past it at ff_hot. The bursts use numpy's
generator with seed 20261222, and the residuals are written to ``offsets_mv.txt`` in the run
folder, one value a line in mV.

Results
-------

The figures below come from ``signoff sim signoff/mazlit.toml model --corner C`` at commit
6d78ca1, one corner at a time, before the gain step added the input clamp and changed the
post-amplifier. The README's results table holds the model rows of the last full run. The transistor figures are the ``.noise`` of the whole receiver
with the extracted ``rx_core`` and every other block as its schematic. All the other figures
come from the model.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors (nA)
     - model (nA)
     - error (dB)
     - transistors, shorted (nA)
     - model, shorted (nA)
   * - tt
     - 50.30
     - 50.05
     - 0.043
     - 54.72
     - 54.74
   * - ss_cold
     - 46.68
     - 46.18
     - 0.094
     - 50.86
     - 50.57
   * - ss_hot
     - 54.61
     - 53.90
     - 0.113
     - 59.66
     - 59.20
   * - ff_hot
     - 57.56
     - 57.15
     - 0.062
     - 62.51
     - 62.39

.. list-table::
   :header-rows: 1

   * - corner
     - step (mV)
     - comparator sigma (mV)
     - mean (mV)
     - sigma (mV)
     - within +-6 mV
     - mean + 3 sigma (mV)
   * - tt
     - 3.89
     - 0.872
     - -0.032
     - 1.485
     - 100%
     - 4.49
   * - ss_cold
     - 3.40
     - 0.693
     - -0.076
     - 1.263
     - 100%
     - 3.86
   * - ss_hot
     - 4.59
     - 0.838
     - -0.181
     - 1.677
     - 99.96%
     - 5.21
   * - ff_hot
     - 4.44
     - 1.019
     - -0.012
     - 1.689
     - 99.98%
     - 5.08

In that run the bench took 34 to 43 s of CPU a corner (31 to 41 s user and about 2.5 s system),
with two ngspice runs at a time and one thread each, and 20 to 27 s of wall time. An earlier run
of the same decks at 83e4655 took up to 75 s of CPU a corner. Since b32b19f the bench runs its
decks one at a time, because signoff already runs the corners side by side on one core each.

Fault
-----

``tests/faults/comparator_pair_minimum.patch`` draws the preamp input pair at minimum size. We ran the model
bench on a scratch copy of 83e4655 with the patch applied, at tt and ss_hot only. The
comparator sigma rose to 89.0 mV at tt and 91.5 mV at ss_hot, and mean + 3 sigma of the
residual offset to 236.9 mV and 258.2 mV, so the model_offset row fails. The model_noise row
still holds (0.04 and 0.11 dB).

Limits of the model
-------------------

- The comparator offset is a static threshold from one strobe out of an operating point, so
  any memory of the last decision is not in it.
- The noise at a decision is taken as the whole integrated input noise at the output. The
  comparator sees less, so this term is pessimistic, and at 0.2 mV it is small beside the step.
- The reference error comes from a transient with the biases settled. The drift of ``pgate``
  after wake-up, which the wake bench sees, is not in it.
- The draws of the TIA and DAC share one bias block, so bias mismatch moves every copy alike and
  does not enter their spread.
