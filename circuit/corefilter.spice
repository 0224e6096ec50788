.subckt corefilter vdd vss on nbias pbias vcas ngate pgate cgate

* CONTROL INVERTERS
xmonp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmonn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmonbp onl onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmonbn onl onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS FILTERS
* The core's mirrors multiply the noise of the bias diodes by 6 to 50, and vcas has a high source
* impedance that lets the cascode gates follow the signal. Each line is therefore low-passed near
* 3 MHz next to the core, and its filtered node is clamped to the off rail while on is low.
xrnfilt nbias ngate vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kohm
xcnfilt ngate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xmnclamp ngate onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpfilt pbias pgate vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 12.9 kohm, since the core's source and header gates add 3.9 pF to the 1 pF
xcpfilt vdd pgate sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, to vdd so pgate rides with the supply
xmpclamp pgate onl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcfilt vcas cgate vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kohm
xccfilt cgate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xmcclamp cgate onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends corefilter
