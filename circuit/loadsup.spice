.subckt loadsup vdd vss vddl

* SERIES RESISTOR
* Two 400 ohm segments in parallel carry the 1.1 mA of both TIA loads at ff_hot at under
* 0.1 mA per um of width.
xrsupa vdd vddl vss sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm, widest kit width for the least spread
xrsupb vdd vddl vss sky130_fd_pr__res_high_po w=5.73 l=5.77 $ as xrsupa

* DECOUPLING
* 49 units of one 10 um finger, 12 um long. Drain, source and body are on vss, and the gate sits
* at vddl, so the channel is inverted at every corner. By hand, the long channel puts about 8 ohm
* in series with the capacitance, which the quasi-static model leaves out; it is small beside 200 ohm.
xmdecap vss vddl vss vss sky130_fd_pr__nfet_01v8 w=490 l=12 nf=49 ad=142.1 as=142.1 pd=1008.4 ps=1008.4 $ 46 pF at tt in 49 units, one long finger each, so the extracted block holds 49 devices and not 147
.ends loadsup
