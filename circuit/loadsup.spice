.subckt loadsup vdd vss vddl

* SERIES RESISTOR
* Two 400 ohm segments in parallel carry the 1.1 mA of both TIA loads at ff_hot at under
* 0.1 mA per um of width.
xrsupa vdd vddl vss sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm, widest kit width for the least spread
xrsupb vdd vddl vss sky130_fd_pr__res_high_po w=5.73 l=5.77 $ as xrsupa

* DECOUPLING
* 49 units of three 10 um fingers. Drain, source and body are on vss, and the gate sits at
* vddl, so the channel is inverted at every corner.
xmdecap vss vddl vss vss sky130_fd_pr__nfet_01v8 w=1470 l=4 nf=147 ad=284.2 as=284.2 pd=2016.84 ps=2016.84 $ 46 pF at tt, l=4 keeps the channel at a few ohm against the 200 ohm
.ends loadsup
