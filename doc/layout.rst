Layout
======

Six blocks are drawn: the TIA core ``rx_core``, the bias filters ``corefilter``, the load
supply filter ``loadsup``, the post-amplifier ``postamp``, the comparator preamplifier
``preamp`` and the StrongARM latch ``strongarm``. Each has a Magic script of its own in
``layout/`` that places the kit's device generators (``magic::gencell_makecell`` on the
``sky130::*`` procedures) and wires them with painted rectangles. The painting procedures that
every script shares (tracks, columns, vias, taps, device placement and gate straps) are in
``layout/draw.tcl``. ``make layout`` runs the scripts in batch and writes
``build/layout/BLOCK.gds``, which ``make all`` builds and no commit holds. Every drawn block has
its layout key in ``signoff/mazlit.toml``, so every bench of the receiver simulates it extracted
(capacitance only), and a configuration ``signoff/BLOCK.toml`` of kind analog with one row on
the block alone at the four locked corners. The bias block, the DAC and the input clamp are
still simulated as their schematics.

``make layout-png`` draws ``doc/rx_core_layout.png`` and ``doc/floorplan.png`` with
``layout/layout_png.py`` (KLayout's Python module).

Macro floorplan
---------------

.. image:: floorplan.png
   :width: 80%

The blocks are placed as below, with the origin at the core's own origin. Nothing joins them
yet. The floorplan fixes the lengths of the wires between blocks, from which
``circuit/rx.spice`` estimates its wire loads at 0.1 fF/um, and ``layout/layout_png.py``
places the blocks in the picture at these origins.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Origin (um)
     - Place
   * - rx_core
     - 117.9 x 74.4
     - 0, 0
     - middle
   * - corefilter
     - 77.2 x 41.9
     - 17, -48
     - below the core, filtered lines on its top edge; ``ngate`` lines up with the core's
       ``ngate`` column
   * - postamp
     - 38.8 x 37.4
     - 0.5, 75.4
     - above the core, ``sig`` right above the core's ``out`` column
   * - preamp
     - 28.8 x 87.3
     - 45, 75.4
     - right of the post-amplifier, inputs on its left edge
   * - strongarm
     - 46.9 x 37.2
     - 93, 98
     - right of the preamplifier, inputs on its bottom edge
   * - loadsup
     - 100.9 x 91.9
     - -104.5, -35.5
     - left of the core, 3.6 um clear, with its ``vddl`` bus at the height of the core's
       ``vddl`` port

.. list-table:: Wire loads of ``circuit/rx.spice`` between drawn blocks
   :header-rows: 1

   * - Net
     - From, to
     - Length (um)
     - Load (fF)
   * - out
     - core ``out`` column top to ``sig``
     - 29
     - 3
   * - ref
     - core ``ref`` column to ``ref`` of the post-amplifier
     - 57
     - 6
   * - ngate, cgate
     - filter outputs to the core columns
     - 52 and 58
     - 6 each
   * - pgate
     - filter output to the core column
     - 100
     - 10
   * - outp, outn
     - post-amplifier top edge to preamplifier inputs, routed to equal length
     - 54
     - 5 each
   * - prep, pren
     - preamplifier outputs to latch inputs
     - 20 and 28
     - 3 each
   * - vddl
     - core ``vddl`` port to the right end of the load supply's ``vddl`` bus
     - 8
     - 1

The lines from the bias block, the DAC and the clamp (``in``, ``nbias``, ``pbias``, ``vcas``)
keep their first estimates, because those blocks are not drawn. The ``out`` estimate fell from
6 to 3 fF, since the post-amplifier sits right above the core's ``out`` column, and the
post-amplifier's own ``sig`` wiring (2.9 fF) is now in its extraction. ``out`` thus carries
21.0 + 2.9 + 3 fF of wiring against the core's 25 fF budget plus the block-to-block wire,
where the first estimate was 21.0 + 6 fF.

The load supply is placed left of the core, beside the loads, and ``vddl`` runs straight for
8 um from the core's port to the end of the load supply's bus. The wire carries the 1.1 mA of
both loads at ff_hot and should be as wide as the core's 0.8 um strap. Its 1 fF estimate is
negligible beside the 47 pF on the net.

TIA core (rx_core)
------------------

Unless stated otherwise, the figures below come from commit 35ab9ac, which added the follower
headers, and later commits that changed only documents. The gain step added the low-gain
follower sinks, the ``lo`` inverter and the two switches of the sink gate; the sections that
name commit 552dbbc or later describe the core with them. "Extracted" means the receiver benches ran with the extracted core and the
schematics of every other block. "Schematic" means the same bench run with ``--schematic``.

.. image:: rx_core_layout.png
   :width: 100%

Floorplan
~~~~~~~~~

The cell is 117.9 um by 74.4 um since the gain step (111.9 um before). From bottom to top,
the middle column holds:

- the input pair, two rows of lvt units inside a substrate tap ring,
- the cascodes,
- the followers with the current sinks at the right end: the two 60 uA sinks in the middle and
  the two low-gain sinks outside them,
- the pfet sources in one n-well, with a tap row below and above them.

The two follower headers sit in the same n-well, to the left of the sources, and share their
``pgate`` track and the upper tap row.

The Rf and load resistors sit at the left, next to ``in``. A metal2 strap 0.8 um wide runs over
the four top heads of the load row and out to the ``vddl`` port at the left edge. The reference
filter is on the right: the 54 um filter resistor, the 5 pF MIM capacitor, and above the
capacitor the fast-settle switch, its half-size dummy, the two ``fast`` inverters, the ``lo``
inverter and the two small nfets that join ``sinkgate`` to ``ngate`` or pull it to vss. The
right channel and everything right of it moved 5 to 6 um to the right to make room for the
low-gain sinks, and the channel gained a column for ``sinkgate``.

The wiring follows one rule everywhere. Device stripes and gate straps are metal1, every row has
horizontal metal2 tracks, and the tracks reach vertical metal3 columns in a channel on each
side. The left channel serves the nets that reach the resistors (``in``, ``din``, ``out``,
``dout``, ``fbm``, ``fbd`` and ``vss`` for the Rf dummies). The column that took the load tops
to ``vdd`` was removed when the loads moved to ``vddl``. Bias lines, supplies, ``dm``, ``dd``
and the filter nets use the right channel. The header drains ``folm`` and ``fold`` run down to
the follower row on two columns of their own between the channels, clear of the ``out`` column.
Metal4 is used only to bring the capacitor's top plate out to ``ref``. Substrate taps run beside
the cascode and follower rows and join the ring, so the latch-up distance rules hold.

Matching
~~~~~~~~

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
resistors are tied to a supply at both ends (``vss`` for the Rf row, ``vddl`` for the loads), so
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
~~~~~

The core has 15 ports, in the order of ``circuit/rx_core.spice``.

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
   * - vddl
     - metal2
     - left edge, on the strap over the load heads

The follower outputs and the Rf ends stay separate ports, as in the schematic. Their labels sit
side by side, so the wire that ``rx`` adds between them is a fraction of a micron long. For this
reason the estimates ``cwfbm`` and ``cwfbd`` were removed from ``circuit/rx.spice``. The
estimates on ``in``, ``out`` and ``ref`` stay, because they stand for the wires between the core
and the pad, the DAC and the post-amplifier, which the core's layout does not hold.

Wiring on the sensitive nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Moving the loads to ``vddl`` left these three nets as they were. The extraction of the
``signoff run`` below gave 35.308, 21.011 and 24.942 fF, and 6.70 fF on ``vddl`` itself
(5.87 fF of it to vss, 0.44 fF to ``dout`` and 0.38 fF to ``out``).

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/rx_core.toml -j 2`` (kind analog, the four locked corners) ended in
SIGNOFF PASS at commit f5cd725, with the loads on ``vddl``:

- drc: no errors in the kit's KLayout deck or in Magic's full rules. Density and antenna rules
  were not run.
- lvs: 30 devices and 15 ports matched.
- pex: 795.8 fF of wiring capacitance over all nets.
- area: 8768.8 um\ :sup:`2`.
- spec: row ``core_bandwidth``, the -3 dB bandwidth from the photodiode network
  (``bench/frontend.spice``) to ``out``, extracted, against at least 250 MHz. The bench
  (``bench/core_ac.sp``) puts the bias, core filter, DAC and post-amplifier schematics around
  the core and feeds ``vddl`` from vdd through 200 ohm with 40 pF to vss, in place of the load
  supply. ss_cold was added to this configuration with the gain step, since the whole
  receiver's bandwidth is lowest there.

.. list-table::
   :header-rows: 1

   * - Corner
     - core_bandwidth (MHz)
   * - tt
     - 644.13
   * - ss_cold
     - 271.27
   * - ss_hot
     - 277.44
   * - ff_hot
     - 615.97

With the loads on ``vdd`` the same configuration gave 14 ports, 797.2 fF of wiring, and
285.0 MHz at ss_cold and up to 647.1 MHz at the other corners (commit 048f9a5). Before the
gain step it gave 24 devices and 13 ports, 769.7 fF of wiring, and 638.0, 286.1 and 613.2 MHz
at tt, ss_hot and ff_hot (commit 35ab9ac).

Receiver figures on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~

``tests/faults/layout_out_beside_in.patch`` moves the ``out`` column next to the ``in`` column
and lays ``out`` straps in the three gate channels of the input pair, each beside an ``in``
track. DRC and LVS still pass, and the extracted coupling from ``in`` to ``out`` grows from
nothing to 11.4 fF. It is listed in ``signoff/mazlit.toml`` with ``build = "make
layout"`` and ``fails = "spec:bandwidth"``.

In a copy of the project outside the repository, with the patch applied to the layout script of
35ab9ac and ``make layout`` run, DRC and LVS passed and the ac bench gave 242.1 MHz at ss_hot and 240.6 MHz at
ss_cold, below the 250 MHz row. In the full ``signoff run`` of commit 293b2b3 the fault was
caught at two of the four corners, with 240.3 MHz at ss_cold the lowest.

Core filter (corefilter)
------------------------

``layout/corefilter.tcl`` draws the three 1 pF filters of ``nbias``, ``vcas`` and ``pbias``
with their clamps in 77.2 um by 41.9 um. The three MIM capacitors stand in a row along the top
edge, which faces the core, and the filtered lines leave there: ``cgate`` and ``ngate`` on
metal4 from the top plates of their capacitors, ``pgate`` on metal3 from the bottom plate of
its capacitor, whose top plate is on vdd. The three filter resistors lie across the block
below the capacitors, turned by 90 degrees, with their inputs on the left edge (metal2) and
their filtered ends together on the right. The two ``on`` inverters and the three clamps sit
at the right end in one n row and one p row between a vss tap rail and a vdd tap rail. Each
filtered track ends at its own clamp column, so no track crosses another net's column.

Nothing here needs matching. The capacitors stand 26 um apart, because the kit keeps a MIM
1.2 um (KLayout) or 1.34 um (Magic) from any other metal3, which the first placement at 25 um
broke. The filtered lines carry about 50 fF of their own wiring each, mostly the capacitor
plates' fringe, against their 1 pF.

The row ``corefilter_corner`` of ``signoff/corefilter.toml`` holds the lowest -3 dB corner of
the three filters, loaded by the core and input clamp schematics, at 1.5 MHz or more. A slower
line is still settling when ``fast`` falls (``pgate`` at 0.7 MHz once left 2.2 mV at the last
strobe, see the design notes). The run at the commit that drew the block gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - ngate (MHz)
     - pgate (MHz)
     - cgate (MHz)
   * - tt
     - 2.61
     - 3.47
     - 2.88
   * - ss_cold
     - 2.19
     - 3.10
     - 2.40
   * - ss_hot
     - 2.08
     - 2.99
     - 2.28
   * - ff_hot
     - 3.17
     - 3.93
     - 3.54

Load supply filter (loadsup)
----------------------------

The two TIA loads hang from ``vddl``, which ``loadsup`` makes from vdd through 200 ohm with
47 pF to vss. A step on vdd thus reaches ``out`` and ``dout`` slowly and equally, and the
differential output sees little of it. ``layout/loadsup.tcl`` draws the block in 100.9 um by
91.9 um (9271 um\ :sup:`2`). From bottom to top:

- the vss bus along the bottom edge,
- the decoupling array, 7 rows of 7 nfet_01v8 units (one finger, w=10 l=12) inside a substrate
  ring, with drain, source and body on vss and the gate on ``vddl``,
- the ``vddl`` bus,
- the series resistor, two res_high_po segments (w=5.73 l=5.77, 400 ohm each) side by side,
  with their ``vddl`` heads on the bus and their vdd heads under a metal3 vdd strap.

.. list-table::
   :header-rows: 1

   * - Port
     - Label layer
     - Place
   * - vdd
     - metal3
     - strap over the top heads of the resistor
   * - vddl
     - metal3
     - bus above the array, under the lower heads of the resistor, with its right end facing
       the core
   * - vss
     - metal3
     - bus along the bottom edge

Nothing here needs matching beyond identical units. LVS merges the 49 units into the schematic's
one device (w=490 nf=49) and matches 3 devices and 3 ports. Each unit is one long finger
because the extraction gives every finger a MOSFET of its own in every receiver of every
bench. The first drawing, 49 units of three 4 um fingers, put 147 devices into each receiver
and made a supply bench run 18% longer than with the schematic's one device. The resistor is drawn as two
segments in parallel to keep the 1.1 mA of both loads at ff_hot under 0.1 mA per um of width.

Every row of units has a metal2 vss strap over the diffusion, tied to every stripe, and a
metal2 ``vddl`` strap over the gate pads, which a metal1 strap joins along the row. One metal3
vss column and one metal3 ``vddl`` column run over every column of units and are combed from
the vss bus below and the ``vddl`` bus above. Each resistor head has via1 and via2 stacked over
5 um of its width for the DC current.

A p tap sits in every gap between units of a row, on the row's vss strap. The ring alone would
leave the inner units more than 15 um from a tap, which breaks LU.2.

The extraction puts 381.6 fF of wiring on the block. An AC run of the extracted block at
100 kHz, with ``vddl`` driven and vdd held, gave 46.5 pF at tt, ss_cold and ff_hot, and 199.8,
222.5 and 176.2 ohm from vdd to ``vddl``. The time constant is thus 9.3 ns at tt.

The row ``loadsup_corner`` of ``signoff/loadsup.toml`` holds the -3 dB corner from vdd to
``vddl`` at 30 MHz or less, with both loads as 0.83 kohm to ``out`` held at 1.2 V. A faster
corner would let a 20 mV supply step with a 1 ns edge through to ``out``. The bench also prints
the DC drop from vdd to ``vddl``. ``signoff run signoff/loadsup.toml`` ended in SIGNOFF PASS
(no DRC errors, LVS matched, 381.6 fF of wiring over all nets) at commit f5cd725, and gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - loadsup_corner (MHz)
     - drop (mV)
   * - tt
     - 21.18
     - 116.4
   * - ss_cold
     - 19.43
     - 105.7
   * - ss_hot
     - 18.88
     - 109.6
   * - ff_hot
     - 23.49
     - 122.6

Post-amplifier (postamp)
------------------------

``layout/postamp.tcl`` draws the post-amplifier in 38.8 um by 37.4 um, mirror-symmetric about
the pair's centre line apart from the tail filter, its clamp and the two control inverters at
the right. From bottom to top:

- the input pair inside a substrate ring, with the ``sig`` and ``ref`` gate tracks below it and
  the output tracks above it,
- the tail row: ``tailp``, one half of the degeneration switch, the degeneration resistor, the
  other half of the switch, ``tailn``, with taps at both ends,
- the two load resistors between dummies,
- the two 150 fF MIM loads, with ``outp`` and ``outn`` leaving on metal4 at the top edge.

``sig`` and ``ref`` enter on metal3 at the bottom edge, 2 um apart, and ``sig`` lines up with the
core's ``out`` column. ``nbias``, ``on`` and ``lo`` enter on the right edge.

.. list-table::
   :header-rows: 1

   * - Devices
     - Drawn as
     - Arrangement
   * - xmsig, xmref (lvt w=14 nf=2)
     - 4 units each, w=3.5 nf=1
     - one row, dummy ABBABAAB dummy: common centroid, and the mirror image of every xmsig unit
       is an xmref unit
   * - xmtailp, xmtailn (w=80 nf=8)
     - whole
     - mirror-placed at the ends of the tail row
   * - xmdegen (w=80 nf=8)
     - two halves, nf=4 each
     - either side of the whole degeneration resistor, stripes mirrored
   * - xrloadp, xrloadn
     - whole
     - dummy, A, B, dummy; dummies on vdd
   * - xcloadp, xcloadn
     - whole
     - same orientation, bottom plates merged, each top plate tapped at its centre by the same
       metal4 tab
   * - xrtfilt (l=50)
     - two segments of l=25
     - in series at the right edge

The extracted wiring is 2.9 fF on ``sig`` and 2.7 fF on ``ref``, about half of it to vss.
Neither input couples to the opposite output (0.02 fF at most). ``outp`` and ``outn`` carry
20.5 and 20.7 fF, 11 fF of it to vss. The 3.5 um lvt fingers lower the pair's gm a little
against the schematic's 7 um fingers, which takes 0.26 dB of gain at tt. A schematic with the
pair written as the same four units gives the extracted gain. Units of 7 um would give up the
mirror symmetry of ``sig`` and ``ref``, so we kept 3.5 um.

The row ``postamp_bandwidth`` of ``signoff/postamp.toml`` holds the -3 dB bandwidth from
``sig`` - ``ref`` to ``outp`` - ``outn`` in high gain at 1 GHz or more, the lowest of four
cases: the comparator's preamplifier on or off on the outputs, and the inputs at 1.05 or 1.45 V
through the 1.6 kohm that ``out`` presents near 1 GHz. A pole at 1 GHz costs 0.26 dB at
250 MHz. In scratch runs at ss_cold that loaded the outputs until this figure reached 1 GHz,
the core's bandwidth to the comparator fell from 282.5 to about 266 MHz, half its margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - postamp_bandwidth (MHz)
     - gain (dB)
   * - tt
     - 1880
     - -5.55
   * - ss_cold
     - 1666
     - -5.24
   * - ss_hot
     - 1652
     - -5.51
   * - ff_hot
     - 2124
     - -6.16

The bandwidth is 7 to 12% below the schematic's (1777 MHz at the worst corner), from the
outputs' wiring.

Comparator preamplifier (preamp)
--------------------------------

``layout/preamp.tcl`` draws the preamplifier in 28.8 um by 87.3 um. From bottom to top: the
vss tap rail, the two enable inverters in their own n-well, the tail and the enable switch; the
input pair inside a substrate ring; and the load bank of six vertical resistors. ``inp`` and
``inn`` enter on the left edge (metal2), ``outp`` and ``outn`` leave on the right edge, and vdd,
``on`` and ``nbias`` enter at the bottom. Every input wire is left of the pair and every output
wire right of it, with the tail column between the two outputs.

.. list-table::
   :header-rows: 1

   * - Devices
     - Drawn as
     - Arrangement
   * - xmin, xmip (w=60 l=1.2)
     - 4 units each, w=15 nf=2
     - two rows, ABBA over BAAB, a shorted nf=1 dummy at each row end, tap ring around; the
       output tracks swap places between the rows, so both outputs are wired alike
   * - xrn1, xrn2, xrp1, xrp2
     - whole
     - dummy, rn1, rp1, rp2, rn2, dummy (ABBA), dummies on vdd; both joints span the same length
   * - xmt1 to xmt8
     - one nf=8 device
     - one row, with the enable switch and inverters at its left end

The extracted wiring is 27.5 fF on ``inp`` and 26.8 fF on ``inn`` (8.7 fF between them, mostly
inside the devices), 19.4 fF on ``outn`` and 19.1 fF on ``outp``. The crossed terms (``inp`` to
``outp``, ``inn`` to ``outn``) are 0.55 fF. A first floorplan with the loads beside the pair ran
the outputs across the whole bank, gave 23 to 24 fF a side and 82.0 MHz at ss_hot, and was
redrawn with the bank above the pair.

The row ``preamp_bandwidth`` of ``signoff/preamp.toml`` holds the -3 dB bandwidth from
``inp`` - ``inn`` to ``outp`` - ``outn`` with the StrongARM latch on the outputs and the inputs
driven through 131 ohm and 150 fF, at 65 MHz or more. Each trial code is strobed 20 ns after it
is set. After about 5 ns for the DAC, TIA and post-amplifier, the outputs must recover from
their full 0.96 V swing to a tenth of an LSB, about six time constants, so the time constant
must stay below 2.5 ns. The 5 ns is an allocation and was not measured in the receiver.

.. list-table::
   :header-rows: 1

   * - Corner
     - extracted (MHz)
     - schematic (MHz)
   * - tt
     - 107.7
     - 121.6
   * - ss_cold
     - 94.4
     - 105.1
   * - ss_hot
     - 86.5
     - 95.1
   * - ff_hot
     - 120.0
     - 136.2

The gain is 17.7 to 18.2 dB.

StrongARM latch (strongarm)
---------------------------

``layout/strongarm.tcl`` draws the latch and its SR latch in 46.9 um by 37.2 um, mirror-
symmetric about the centre line x = 0. ``inp`` and ``inn`` enter on metal3 at the bottom edge at
x = -3.37 and 3.37, ``clk`` on metal3 at the top edge on the centre line, and ``dec`` leaves on
metal2 at the right edge. From bottom to top: the vss rail, the two tail units on the centre
line, the input row, a tap row, the cross-coupled nfets with the inverter nfets, the band where
the latch nodes cross, the pfet row (loads, precharge, inverter pfets), and the strobe buffer on
the centre line. The SR latch sits at the right, 8.5 um clear of the latch.

.. list-table::
   :header-rows: 1

   * - Devices
     - Drawn as
     - Arrangement
   * - xmin, xmip (w=32 l=1)
     - 4 units each, w=8 nf=2
     - one row, dummy ABBABAAB dummy: common centroid, the right half the left half mirrored
   * - xmnn/xmnp, xmpn/xmpp, xmrn/xmrp, xmrsn/xmrsp, output inverters
     - whole
     - mirror pairs at -x and +x, the right device the left one flipped
   * - xmtail, xmpc1, xmpc2, xmnc2
     - xmtail and xmnc2 as two halves
     - on the centre line
   * - xmnc1
     - whole
     - the only device off the symmetry, 11 um from the latch

The gate, drain and latch-node nets cross the centre line in mirrored Z shapes, one net of a
pair on metal3 and its twin on metal2, each inside a static ring of vss or vdd. Small metal2
trim stubs on ``inn``, ``drainn`` and ``latp`` even out what the extraction sees. The first
complete drawing passed DRC and LVS but had 56 aF more on one latch node, 60 aF on one drain and
9 aF more strobe coupling, which gave 1.7 mV of built-in offset, so +1 mV was never decided at
tt, ss_hot and ff_hot. The extraction couples metal up to 8 um apart, and the unmirrored SR
latch, the buffer routing and the crossing bridges were within that range. With the buffer
mirrored, the SR latch moved away and the crossings caged and trimmed, the extracted twins
agree within 2 aF:

.. list-table::
   :header-rows: 1

   * - Net
     - fF
     - Twin (fF)
   * - latn
     - 9.256
     - 9.256 (latp)
   * - drainp
     - 10.959
     - 10.959 (drainn)
   * - inp
     - 13.302
     - 13.300 (inn)

The trims are tuned to Magic's extraction of the kit's capacitance tables and must be tuned
again if those change. The row would show it.

The row ``latch_decide`` of ``signoff/strongarm.toml`` holds the decision time at 1.000 mV on
the latch inputs, the worse of both signs, from the strobe's rising edge to ``dec`` at its final
value, at 10 ns or less. The inputs come from the preamplifier and bias schematics, and ``dec``
drives the controller's input inverter. The controller takes ``dec`` at the edge that drops the
20 ns strobe. Its own path needs under 3 ns (12.93 ns of setup slack in the flow), and 10 ns
leaves the rest for inputs near 0.1 mV, which took 11.2 ns at ss_cold. A decision still wrong
when the strobe falls counts as 20 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - +1 mV (ns)
     - -1 mV (ns)
   * - tt
     - 3.83
     - 2.63
   * - ss_cold
     - 6.57
     - 5.84
   * - ss_hot
     - 4.93
     - 3.34
   * - ff_hot
     - 2.79
     - 1.69

The residual built-in offset is -0.13 to +0.01 mV over the corners. Mismatch is not simulated in
this row. The comparator's offset under mismatch is in the model bench.

Planted layout case in the latch
--------------------------------

``tests/faults/strongarm_latch_asymmetric.patch`` carries the ``latn`` strap in the pfet row
1.33 um further out than its twin, past ``xmpn``. LVS still matches. It adds 0.29 fF to
``latn`` (0.26 fF of it to vdd), which gives 3.3 to 9.5 mV of offset over the corners, and the
row ``latch_decide`` then reads 20 ns ("no decision within 20 ns" at +1 mV) at all four corners.
It is listed in ``signoff/strongarm.toml`` and caught in its full run.
