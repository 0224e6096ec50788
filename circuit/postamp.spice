.subckt postamp vdd vss sig ref outp outn nbias on lo

* CONTROL INVERTER
xmonp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmonn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlop lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlon lob lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAIL
* The resistor and the tail gate capacitance low-pass nbias near 3 MHz. Without it the 40x copy
* of the bias diode noise leaks into the output through the pair imbalance that the DAC code sets.
xrtfilt nbias tgate vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kohm
xmtclamp tgate onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtailp tailp tgate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 40 units, 0.4 mA
xmtailn tailn tgate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 40 units, 0.4 mA

* DEGENERATION
xrdegen tailp tailn vss sky130_fd_pr__res_high_po w=1.41 l=4.25 $ 1.26 kohm, gain down by 12 dB
xmdegen tailp lob tailn vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ about 20 ohm, costs 0.25 dB of high gain

* PAIR AND LOADS
xmsig outp sig tailp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ lvt, so the tails keep 0.29 V at ff_hot while out falls 0.3 V in low gain
xmref outn ref tailn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ as xmsig
xrloadp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=1.03 $ 131 ohm, 52 mV drop for a gain near 0.55
xrloadn vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=1.03 $ 131 ohm

* OUTPUT LOADS
xcloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF
xcloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF
.ends postamp
