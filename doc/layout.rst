Layout of rx_core
=================

The core is drawn by ``layout/rx_core.tcl``, a Magic script that places the kit's own device
generators (``magic::gencell_makecell`` on the ``sky130::*`` procedures) and wires them with
painted rectangles. ``make layout`` runs it in batch and writes ``build/layout/rx_core.gds``,
which ``make all`` builds and no commit holds. ``make layout-png`` redraws
``doc/rx_core_layout.png`` from that GDS with ``layout/rx_core_png.py`` (KLayout's Python
module).

Unless stated otherwise, the figures below come from commit 35ab9ac, which added the follower
headers, and later commits that changed only documents. The gain step added the low-gain
follower sinks, the ``lo`` inverter and the two switches of the sink gate; the sections that
name commit 552dbbc or later describe the core with them. "Extracted" means the receiver benches ran with the extracted core and the
schematics of every other block. "Schematic" means the same bench run with ``--schematic``.

.. image:: rx_core_layout.png
   :width: 100%

Floorplan
---------

The cell is 117.9 um by 74.4 um since the gain step (111.9 um before). From bottom to top,
the middle column holds:

- the input pair, two rows of lvt units inside a substrate tap ring,
- the cascodes,
- the followers with the current sinks at the right end: the two 60 uA sinks in the middle and
  the two low-gain sinks outside them,
- the pfet sources in one n-well, with a tap row below and above them.

The two follower headers sit in the same n-well, to the left of the sources, and share their
``pgate`` track and the upper tap row.

The Rf and load resistors sit at the left, next to ``in``. The reference filter is on the right:
the 54 um filter resistor, the 5 pF MIM capacitor, and above the capacitor the fast-settle
switch, its half-size dummy, the two ``fast`` inverters, the ``lo`` inverter and the two small
nfets that join ``sinkgate`` to ``ngate`` or pull it to vss. The right channel and everything
right of it moved 5 to 6 um to the right to make room for the low-gain sinks, and the channel
gained a column for ``sinkgate``.

The wiring follows one rule everywhere. Device stripes and gate straps are metal1, every row
has horizontal metal2 tracks, and the tracks reach vertical metal3 columns in a channel on each
side. The left channel serves the nets that reach the resistors (``in``, ``din``, ``out``,
``dout``, ``fbm``, ``fbd`` and the supplies of the resistor dummies). Bias lines, supplies,
``dm``, ``dd`` and the filter nets use the right channel. The header drains ``folm`` and
``fold`` run down to the follower row on two columns of their own between the channels, clear
of the ``out`` column. Metal4 is used only to
bring the capacitor's top plate out to ``ref``. Substrate taps run beside the cascode and
follower rows and join the ring, so the latch-up distance rules hold.

Matching
--------

Every device keeps its schematic size after LVS merges the parallel units.

.. list-table::
   :header-rows: 1

   * - Device pair
     - Drawn as
     - Arrangement
   * - xmmin, xmdin (w=320 nf=32)
     - 8 units each, w=40 nf=4
     - two rows, ABBAABBA over BAABBAAB, one shorted nf=2 unit at each row end, tap ring around
   * - xmmcas, xmdcas (w=30 nf=6)
     - 3 units each, w=10 nf=2
     - ABABAB, gates on one cgate strap
   * - xmmfol, xmdfol (w=64 nf=8)
     - 2 units each, w=32 nf=4
     - ABBA
   * - xmmfolen, xmdfolen (w=40 l=0.35 nf=8)
     - 2 units each, w=20 nf=4
     - ABBA in the well of the sources
   * - xmmsrc, xmdsrc (w=200 l=1 nf=20)
     - 2 units each, w=100 nf=5
     - ABBA in one well
   * - xmmsink, xmdsink
     - whole
     - side by side at the end of the follower row
   * - xmmsinklo, xmdsinklo (w=10 l=0.5 nf=2)
     - whole
     - outside the 60 uA sinks, so the four read ABBA; the ``fbm`` track stops at the main
       60 uA sink
   * - xrmf, xrdf (l=30)
     - whole
     - dummy, A, B, dummy
   * - xrmload, xrdload (l=6)
     - whole
     - dummy, A, B, dummy, above the Rf row

In each input unit the outer stripes are sources, so units of the two devices face each other
across ``vss``. The gate tracks of ``in`` lie nearer the rows than those of ``din``. The dummy
resistors are tied to a supply at both ends (``vss`` for the Rf row, ``vdd`` for the loads), so
LVS drops them as shorted.

The resistors stay whole on purpose. Magic extracts them as ``res_high_po_1p41`` and
``res_high_po_0p35``, which the kit's combined models define as the generic ``res_high_po`` at
those widths, head resistance and body capacitance included, so a whole resistor simulates as in
the schematic. Every piece carries its own head resistance of about 220 ohm, though. In a trial
on commit 338c545 with each Rf and load drawn as two crossed series halves (not committed), the
loads grew by
about a sixth, the transimpedance at tt rose from 72.76 to 73.11 dBohm and the ac bandwidth at
ss_hot moved from 281 to 311 MHz. LVS still matched, because it compares the summed length.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Label layer
     - Place
   * - in, out
     - metal3
     - their columns in the left channel
   * - ref, cgate, ngate, pgate, vdd
     - metal3
     - their columns in the right channel
   * - vss
     - metal1
     - bottom side of the tap ring
   * - fast
     - metal1
     - gate strap of the first control inverter
   * - lo
     - metal1
     - gate strap of the ``lo`` inverter
   * - rfm, rfd
     - metal1
     - top heads of the two Rf resistors
   * - fbm, fbd
     - metal2
     - short tracks beside rfm and rfd

The follower outputs and the Rf ends stay separate ports, as in the schematic. Their labels sit
side by side, so the wire that ``rx`` adds between them is a fraction of a micron long. For this
reason the estimates ``cwfbm`` and ``cwfbd`` were removed from ``circuit/rx.spice``. The
estimates on ``in``, ``out`` and ``ref`` stay, because they stand for the wires between the core
and the pad, the DAC and the post-amplifier, which the core's layout does not hold.

Wiring on the sensitive nets
----------------------------

The totals are summed from ``build/extracted/rx_core.spice`` (``signoff extract
signoff/rx_core.toml`` at commit 552dbbc, which drew the low-gain sinks), counting every
capacitor on the net, to ground or to another net.

.. list-table::
   :header-rows: 1

   * - Net
     - Budget (fF)
     - Extracted (fF)
     - Largest parts (fF)
   * - in
     - 60
     - 35.3
     - vss 17.7, din 12.1, dm 5.1
   * - out
     - 25
     - 21.0
     - dm 5.6, vss 4.9, dout 4.1, fbm 2.1, folm 1.3
   * - fbm
     - 25
     - 24.9
     - folm 11.1, vss 5.1, fbd 3.9, out 2.1, ngate 0.8

The gain step left ``in`` and ``out`` as they were. ``fbm`` grew by 1.2 fF, from its track's
run to the low-gain sink and from ``sinkgate`` and ``ngate`` above it. The budget on ``in``
also holds what other blocks hang on it. In high gain, the input clamp adds 10.6 to 12.5 fF
(AC admittance of ``inclamp`` alone) and an estimated 2 fF of wire, and the DAC's open
low-gain switches 3.6 to 3.9 fF, so ``in`` carries about 54 fF of the 60 fF with the core's
35.3 fF. In low gain the set bits' second DAC drains add about 27 fF at code 32. The first
drawing of the low-gain sinks (long w=20 l=1 devices after the existing sinks, with the
``fbm`` track run over them) put 27.9 fF on ``fbm``. It is in the design failures.

Most of the ``fbm`` to ``folm`` part lies between the follower's own interleaved source and
drain stripes, which went to ``vdd`` before the headers were added. The extracted netlist
holds no capacitor between ``in`` and ``out`` or between ``in`` and ``fbm``.

We measured how much each kind of extra capacitance costs, with scratch copies of
``bench/ac.sp`` that add one capacitor to the extracted core (commit b41afb8, ss_hot, where the
extracted bandwidth is 281.1 MHz):

.. list-table::
   :header-rows: 1

   * - Added capacitor
     - bw_mhz
   * - 60 fF from in to vss
     - 268.8
   * - 100 fF from in to vss
     - 260.4
   * - 150 fF from in to vss
     - 250.0
   * - 100 fF from out to vss
     - 264.1
   * - 40 fF from in to dm
     - 247.6
   * - 10 fF from in to out
     - 243.5
   * - 15 fF from in to fbm
     - 237.7

The budget that matters most is therefore the coupling from ``in`` to the TIA's own output.
About 8 fF to ``out`` or 12 fF to ``fbm`` takes the bandwidth row below 250 MHz, while ``in``
can take about 150 fF more to ground. Any later change near the ``in`` tracks must keep
``out`` and ``fbm`` away from them.

DRC, LVS and the core's own row
-------------------------------

``signoff run signoff/rx_core.toml`` (kind analog, the four locked corners) ended in SIGNOFF
PASS at commit 048f9a5:

- drc: no errors in the kit's KLayout deck or in Magic's full rules. Density and antenna rules
  were not run.
- lvs: 30 devices and 14 ports matched.
- pex: 797.2 fF of wiring capacitance over all nets.
- area: 8768.8 um\ :sup:`2`.
- spec: row ``core_bandwidth``, the -3 dB bandwidth from the photodiode network
  (``bench/frontend.spice``) to ``out`` with the bias, core filter, DAC and post-amplifier
  schematics around the core (``bench/core_ac.sp``), gave 285.0 MHz at ss_cold and up to
  647.1 MHz at the other corners, extracted, against at least 250 MHz. ss_cold was added to
  this configuration with the gain step, since the whole receiver's bandwidth is lowest there.

Before the gain step the same configuration gave 24 devices and 13 ports, 769.7 fF of wiring,
and 638.0, 286.1 and 613.2 MHz at tt, ss_hot and ff_hot (commit 35ab9ac).

Receiver figures on the extracted core
--------------------------------------

These figures come from the first drawn core (35ab9ac), before the gain step. The README's
results table holds those of the last full run. ``signoff sim signoff/mazlit.toml BENCH
--corner C``, one bench at one corner, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - zt_dbohm
     - bw_mhz
   * - tt
     - 72.80
     - 642.3
   * - ss_cold
     - 73.89
     - 279.1
   * - ss_hot
     - 74.43
     - 282.2
   * - ff_hot
     - 71.49
     - 613.7

Every corner meets the transimpedance row (at least 66 dBohm) and the bandwidth row (at least
250 MHz). The worst case is ss_cold, with 29 MHz of margin. The schematic gave 286.4 MHz at
ss_hot. At tt and ff_hot the extracted core has been faster than the schematic since the first
layout. We have not traced the cause. The resistors are not it, because a schematic with
``res_high_po_1p41`` and ``res_high_po_0p35`` in place of the generic model gave the same ac
figures at tt and ss_hot (commit 338c545).

Other rows on the extracted core:

- noise at ss_hot: irn_na = 54.4 nA, against at most 100 nA.
- loop at ss_hot and ss_cold, each sweeping -20 and 85 C: the lowest main-loop phase margin is
  53.4 deg and the lowest dummy-loop margin 61.8 deg, both at 85 C and equal at the two
  corners.
- step (stretch row): 5.68% overshoot at ff_hot.
- startup at ss_hot: 333.9 ns, against at most 1000 ns.
- pd: see the design notes. The current is at most 0.097 uA (ff_hot) and ``in`` stays below
  0.08 V under 18 uA of light at ff_hot, ss_cold and ss_hot.

The wake bench gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_ns
     - pulse_mv
     - code
     - ref_err_mv
     - ref_hold_mv
   * - tt
     - 1489.0
     - 42.63
     - 32
     - -0.097
     - -0.604
   * - ss_cold
     - 1450.7
     - 47.28
     - 33
     - -0.171
     - -1.375
   * - ss_hot
     - 1489.9
     - 51.69
     - 32
     - -0.319
     - -1.992
   * - ff_hot
     - 1488.2
     - 36.98
     - 32
     - -0.058
     - -0.245

The cal bench with 16 mismatch samples (``-j 3``) gave offsets of -3.02 to 1.03 mV at tt
(sigma 1.06 mV, codes 29 to 34) and -2.19 to 3.21 mV at ss_hot (sigma 1.73 mV, codes 29 to 35),
within the +-6 mV row. These figures were taken before ``pgate`` was fed through 12.9 kohm and
before the DAC unit was raised by 8%. The full ``signoff run`` of commit 293b2b3 ran every
bench on the extracted core at the four corners, and its figures are in the README.

Layout fault
------------

``tests/faults/layout_out_beside_in.patch`` moves the ``out`` column next to the ``in`` column
and lays ``out`` straps in the three gate channels of the input pair, each beside an ``in``
track. DRC and LVS still pass, and the extracted coupling from ``in`` to ``out`` grows from
nothing to 11.4 fF. It is listed in ``signoff/mazlit.toml`` with ``build = "make
layout"`` and ``fails = "spec:bandwidth"``.

In a copy of the project outside the repository, with the patch applied to the layout script of
35ab9ac and ``make layout`` run, DRC and LVS passed and the ac bench gave 242.1 MHz at ss_hot and 240.6 MHz at
ss_cold, below the 250 MHz row. In the full ``signoff run`` of commit 293b2b3 the fault was
caught at two of the four corners, with 240.3 MHz at ss_cold the lowest.
