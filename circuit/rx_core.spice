.subckt rx_core vdd vss in out ref ngate pgate cgate fast lo fbm rfm fbd rfd vddl

* CONTROL INVERTERS
xmfastp fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfastn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfastbp fastl fastb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfastbn fastl fastb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlop lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlon lob lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOW-GAIN SINK GATE
xmsinkon ngate lo sinkgate vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsinkoff sinkgate lob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MAIN TIA
* The pfet source feeds the cascode source instead of out, so its drain capacitance stays off the
* out pole and it keeps 1.5 V of headroom at ss_cold, where out sits only 0.3 V below vdd. It
* carries most of the input device current, so gm follows the bias rather than the load drop,
* which moves by 2.5x between ss_cold and ff_hot.
xmmin dm in vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ 0.8 mA at gm/Id 20, moderate inversion
xmmcas out cgate dm vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ dm near 0.22 V, small drain on out
xmmsrc dm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 50 units, 0.5 mA, most of the input device current
* Only the loads hang from vddl, which loadsup makes from vdd through 200 ohm with 47 pF to vss.
* A supply step thus reaches out and dout through a filter of about 9 ns.
xrmload vddl out vss sky130_fd_pr__res_high_po w=1.41 l=6 $ 1.66 kohm, loop gain near 17, out pole above 1.1 GHz
* The follower drain is fed through a header gated by pgate, which is clamped to vdd while on is
* low. In power-down the load still holds out at vdd, and without the header the follower drove
* the DAC's input clamp through Rf.
xmmfolen folm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ triode at 400 to 580 ohm and 25 to 32 mV, half the width cost 3.6 MHz at ss_hot
xmmfol folm out fbm vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ wide and lightly biased for a low Vgs
xmmsink fbm ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 6 units, 60 uA
xmmsinklo fbm sinkgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 100 uA more in low gain, short for a small drain on fbm
xrmf rfm in vss sky130_fd_pr__res_high_po w=1.41 l=30 $ 7.2 kohm, input impedance near 400 ohm damps the inductor

* DUMMY TIA
xmdin dd din vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ as main
xmdcas dout cgate dd vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ as main
xmdsrc dd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ as main
xrdload vddl dout vss sky130_fd_pr__res_high_po w=1.41 l=6 $ as main
xmdfolen fold pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as main
xmdfol fold dout fbd vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ as main
xmdsink fbd ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as main
xmdsinklo fbd sinkgate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as main
xrdf rfd din vss sky130_fd_pr__res_high_po w=1.41 l=30 $ as main

* REFERENCE FILTER
xrfilt dout ref vss sky130_fd_pr__res_high_po w=0.35 l=54 $ 55 kohm, 0.58 MHz typical, 0.75 MHz at res and cap low
xcfilt ref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xmfast ref fastb dout vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.7 kohm at ss_cold, 9 ns with 5 pF
* Half-size device with drain and source on ref, switched in antiphase, takes up the channel
* charge that xmfast leaves on the capacitor when fast falls (0.6 mV without it).
xmfastdummy ref fastl ref vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends rx_core
