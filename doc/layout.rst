Layout of rx_core
=================

The core is drawn by ``layout/rx_core.tcl``, a Magic script that places the kit's own device
generators (``magic::gencell_makecell`` on the ``sky130::*`` procedures) and wires them with
painted rectangles. ``make layout`` runs it in batch and writes ``build/layout/rx_core.gds``,
which ``make all`` builds and no commit holds. ``make layout-png`` redraws
``doc/rx_core_layout.png`` from that GDS with ``layout/rx_core_png.py`` (KLayout's Python
module).

Unless stated otherwise, the figures below come from commit 338c545. Its
``layout/rx_core.tcl`` draws the same geometry as at a513a8c and at 7544e11, which changed
only comments. "Extracted" means the receiver benches ran with the extracted core and the
schematics of every other block. "Schematic" means the same bench run with ``--schematic``.

.. image:: rx_core_layout.png
   :width: 100%

Floorplan
---------

The cell is 111.9 um by 74.4 um (8322 um\ :sup:`2` in signoff's figure). From bottom to top,
the middle column holds:

- the input pair, two rows of lvt units inside a substrate tap ring,
- the cascodes,
- the followers with the two current sinks at the right end,
- the pfet sources in one n-well, with a tap row below and above them.

The Rf and load resistors sit at the left, next to ``in``. The reference filter is on the right:
the 54 um filter resistor, the 5 pF MIM capacitor, and above the capacitor the fast-settle
switch, its half-size dummy and the two control inverters.

The wiring follows one rule everywhere. Device stripes and gate straps are metal1, every row
has horizontal metal2 tracks, and the tracks reach vertical metal3 columns in a channel on each
side. The left channel serves the nets that reach the resistors (``in``, ``din``, ``out``,
``dout``, ``fbm``, ``fbd`` and the supplies of the resistor dummies). Bias lines, supplies,
``dm``, ``dd`` and the filter nets use the right channel. Metal4 is used only to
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
   * - xmmsrc, xmdsrc (w=200 l=1 nf=20)
     - 2 units each, w=100 nf=5
     - ABBA in one well
   * - xmmsink, xmdsink
     - whole
     - side by side at the end of the follower row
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
with each Rf and load drawn as two crossed series halves (not committed), the loads grew by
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
signoff/rx_core.toml``), counting every capacitor on the net, to ground or to another net.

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
     - 20.8
     - dm 5.6, vss 4.9, dout 4.1, fbm 2.1, vdd 1.9
   * - fbm
     - 25
     - 23.6
     - vdd 12.2, vss 4.1, fbd 3.7, out 2.1

Most of the ``fbm`` to ``vdd`` part lies between the follower's own interleaved source and
drain stripes. The extracted netlist holds no capacitor between ``in`` and ``out`` or between
``in`` and ``fbm``.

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

``signoff run signoff/rx_core.toml -j 3`` (kind analog, corners tt, ss_hot and ff_hot copied
from the locked corners) ended in SIGNOFF PASS:

- drc: no errors in the kit's KLayout deck or in Magic's full rules. Density and antenna rules
  were not run.
- lvs: matched.
- pex: 721.9 fF of wiring capacitance over all nets.
- spec: row ``core_bandwidth``, the -3 dB bandwidth from the photodiode network
  (``bench/frontend.spice``) to ``out`` with the bias, core filter, DAC and post-amplifier
  schematics around the core (``bench/core_ac.sp``), gave 632.7 MHz at tt, 284.7 MHz at ss_hot
  and 611.6 MHz at ff_hot, extracted, against at least 250 MHz.

Receiver figures on the extracted core
--------------------------------------

``signoff sim signoff/mazlit.toml BENCH --corner C``, one bench at one corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - zt_dbohm extracted
     - bw_mhz extracted
     - bw_mhz schematic
   * - tt
     - 72.76
     - 636.4
     - 595.2
   * - ss_cold
     - 73.86
     - 282.5
     - 289.9
   * - ss_hot
     - 74.39
     - 281.1
     - 285.8
   * - ff_hot
     - 71.43
     - 612.3
     - 599.4

Every corner meets the transimpedance row (at least 66 dBohm) and the bandwidth row (at least
250 MHz). The worst case is ss_hot, with 31 MHz of margin. At tt and ff_hot the extracted core
is faster than the schematic. We have not traced the cause. The resistors are not it, because
a schematic with ``res_high_po_1p41`` and ``res_high_po_0p35`` in place of the generic model
gave the same ac figures at tt and ss_hot.

Other rows on the extracted core:

- noise at ss_hot: irn_na = 53.3 nA (schematic 52.7 nA), against at most 100 nA.
- loop at tt, ss_cold and ff_hot: the lowest main-loop phase margin is 51.2 deg (tt, -20 C)
  and the lowest dummy-loop margin is 60.9 deg (ff_hot, -20 C).
- step (stretch row): 4.47% overshoot at tt and 5.84% at ff_hot.

The wake, cal, startup and pd benches, the loop bench at ss_hot and the full
``signoff run signoff/mazlit.toml`` were not run on the extracted core here. Mismatch samples
were not run either, so the matching arrangement is not yet verified by the offset row.

Layout fault
------------

``tests/faults/layout_out_beside_in.patch`` moves the ``out`` column next to the ``in`` column
and lays ``out`` straps in the three gate channels of the input pair, each beside an ``in``
track. DRC and LVS still pass, and the extracted coupling from ``in`` to ``out`` grows from
nothing to 11.3 fF. It is listed in ``signoff/mazlit.toml`` with ``build = "make
layout"`` and ``fails = "spec:bandwidth"``.

In a copy of commit 7544e11 outside the repository, with the patch applied and ``make layout``
run, DRC and LVS passed and the ac bench gave 241.2 MHz at ss_hot, below the 250 MHz row. The same change in a scratch
copy of 3bfc956 gave 242.8 MHz at ss_cold. The fault's own signoff run, which repeats the row at
all four corners, was not run.
