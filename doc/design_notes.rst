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

- **Crossed references in the DAC.** The pfet sources take their reference current from
  ``nbias`` and the nfet sink from ``pbias``, so each reference is one mirror step from a bias
  line.
- **Settling window.** The DAC gate lines are filtered at 130 and 270 kHz to keep the bias noise
  out of ``in``. For 0.7 to 1.0 us after ``on`` rises, the filter resistors are bypassed so the
  lines settle from power-down before the search. The window closes about 170 ns before the
  first strobe at ss_hot.
- **Half-unit sink.** The half unit is steered to vdd while ``cal`` is low, so that its gate
  charge stays put when ``cal`` falls.

Logic
-----

- **Clock gate.** ``clk`` is gated by ``en`` at the input of ``rx_ctrl``, so the flops are still
  in power-down even where the chip keeps the 50 MHz clock running. The pd bench runs with the
  clock toggling.
- **Sequence times.** ``on`` and ``cal`` rise at the first edge after the synchroniser releases,
  40 to 60 ns after ``en``, so ``ready`` comes 1480 to 1500 ns after ``en`` depending on the
  clock phase (1485 ns in the wake bench at tt).
