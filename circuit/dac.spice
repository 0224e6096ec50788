.subckt dac vdd vss out pbias nbias on cal lo d5 d4 d3 d2 d1 d0

* CONTROL INVERTERS
* The logic is 0.5 um long throughout, which keeps its leakage at ff_hot below 1 nA.
xmsleepp sleep on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsleepn sleep on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmawakep awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmawaken awake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcalbp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcalbn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd5bp d5b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd5bn d5b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd4bp d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd4bn d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd3bp d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd3bn d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2bp d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd2bn d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1bp d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd1bn d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd0bp d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd0bn d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlobp lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlobn lob lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT SELECT
* A bit reaches out only while on is high, so out sees no current in power-down.
xmcalonpa calonx calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcalonpb calon sleep calonx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcalonna calon calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcalonnb calon sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlowonpa lowonx lob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlowonpb lowon sleep lowonx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlowonna lowon lob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlowonnb lowon sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel5pa sel5x d5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel5pb sel5 sleep sel5x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel5na sel5 d5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel5nb sel5 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel4pa sel4x d4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel4pb sel4 sleep sel4x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel4na sel4 d4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel4nb sel4 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel3pa sel3x d3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel3pb sel3 sleep sel3x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel3na sel3 d3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel3nb sel3 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel2pa sel2x d2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel2pb sel2 sleep sel2x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel2na sel2 d2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel2nb sel2 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel1pa sel1x d1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel1pb sel1 sleep sel1x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel1na sel1 d1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel1nb sel1 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel0pa sel0x d0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel0pb sel0 sleep sel0x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel0na sel0 d0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel0nb sel0 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SETTLING WINDOW
* The gate lines are filtered far below the band to keep the bias noise out of out, which would
* take microseconds to settle from power-down. For 0.7 to 1.0 us after on rises the filter
* resistors are bypassed, the follower gets a heavier load and the lines settle at the speed of
* the references.
xrdelay awake delay vss sky130_fd_pr__res_high_po w=0.35 l=581.95 $ 580 kohm
xcdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ window ends 0.7 to 1.0 us after on
xmdelayreset delay sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The two ratioed inverters switch at about 0.4 V and 1.3 V of the slow edge, so the heavy
* follower load is released well before the bypass opens and the follower loop settles again.
xmboostp boost delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, low threshold
xmboostn boost delay vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmearlyp early delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmearlyn early delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, high threshold
xmboostbp boostb boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmboostbn boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmheavypa heavyx boostb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmheavypb heavy sleep heavyx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmheavyna heavy boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmheavynb heavy sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmearlybp earlyb early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmearlybn earlyb early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwindowpa windowx earlyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwindowpb window sleep windowx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwindowna window earlyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwindownb window sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwindowbp windowb window vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwindowbn windowb window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SOURCE REFERENCE
* Eight degenerated units carry 7.2 uA from nbias. The unit gate sits only 0.1 to
* 0.3 V above vss under the 0.5 V source drop, too low for the feeder to stay saturated, so the
* reference drain drives the gate line through a follower instead of a diode connection.
xmnfeed4 pdrain nbias nfeed3 vss sky130_fd_pr__nfet_01v8 w=6.727 l=1 ad=1.9508 as=1.9508 pd=14.034 ps=14.034 $ 7.2 uA, a stack of l=1 devices holds its ratio to nbias within 3% over corners
xmnfeed3 nfeed3 nbias nfeed2 vss sky130_fd_pr__nfet_01v8 w=6.727 l=1 ad=1.9508 as=1.9508 pd=14.034 ps=14.034
xmnfeed2 nfeed2 nbias nfeed1 vss sky130_fd_pr__nfet_01v8 w=6.727 l=1 ad=1.9508 as=1.9508 pd=14.034 ps=14.034
xmnfeed1 nfeed1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.727 l=1 ad=1.9508 as=1.9508 pd=14.034 ps=14.034
xmpref pdrain pfollow pref vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.35 nf=8 ad=0.7308 as=0.9135 pd=7.36 ps=9.2 $ 8 units
xrpref vdd pref vss sky130_fd_pr__res_high_po w=0.35 l=74.41 $ 75 kohm
xmfollow vdd pdrain pfollow vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inside the loop, so its offset does not reach the units
xrfollowload pfollow followtail vss sky130_fd_pr__res_high_po w=0.35 l=79.44 $ 1 to 3 uA
xmfollowen followtail awake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfollowfast pfollow followfast vss sky130_fd_pr__res_high_po w=0.35 l=19.14 $ 20 kohm, window only
xmfollowfast followfast heavy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpdrain pdrain vss sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0 $ dominant pole of the follower loop
xrpfilter pfollow pgate vss sky130_fd_pr__res_high_po w=0.35 l=602.05 $ 600 kohm
xmpbypassn pfollow window pgate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bypass while the window is open
xmpbypassp pfollow windowb pgate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpfilter pgate vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 130 kHz

* BINARY SOURCES
* Each bit is a multi-finger device of 0.63 um units, because a wide device does not carry the
* current of as many narrow ones. Its source resistor drops 0.54 V at 27 C, so the resistor noise
* sets the current noise, and the short units keep their gate capacitance from bypassing the
* resistor below 250 MHz.
xrbit5 vdd source5 vss sky130_fd_pr__res_high_po w=0.35 l=17.88 $ 18.75 kohm, 32 units
xmbit5 drain5 pgate source5 vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.35 nf=32 ad=2.9232 as=3.1059 pd=29.44 ps=31.28 $ 0.92 uA per unit at tt, 0.71 uA at ss_cold, so 18 uA of light and 3 sigma of offset fit
xmout5 out sel5 drain5 vss sky130_fd_pr__nfet_01v8_lvt w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ lvt, the regular device cut bit 5 off above 0.70 V at ss_cold
xmdump5 vss d5b drain5 vss sky130_fd_pr__nfet_01v8_lvt w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xrbit4 vdd source4 vss sky130_fd_pr__res_high_po w=0.35 l=36.73 $ 37.5 kohm, 16 units
xmbit4 drain4 pgate source4 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.35 nf=16 ad=1.4616 as=1.6443 pd=14.72 ps=16.56
xmout4 out sel4 drain4 vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xmdump4 vss d4b drain4 vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xrbit3 vdd source3 vss sky130_fd_pr__res_high_po w=0.35 l=74.41 $ 75 kohm, 8 units
xmbit3 drain3 pgate source3 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.35 nf=8 ad=0.7308 as=0.9135 pd=7.36 ps=9.2
xmout3 out sel3 drain3 vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmdump3 vss d3b drain3 vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xrbit2 vdd source2 vss sky130_fd_pr__res_high_po w=0.35 l=149.79 $ 150 kohm, 4 units
xmbit2 drain2 pgate source2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 nf=4 ad=0.3654 as=0.5481 pd=3.68 ps=5.52
xmout2 out sel2 drain2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdump2 vss d2b drain2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbit1 vdd source1 vss sky130_fd_pr__res_high_po w=0.35 l=300.54 $ 300 kohm, 2 units
xmbit1 drain1 pgate source1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68
xmout1 out sel1 drain1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdump1 vss d1b drain1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbit0 vdd source0 vss sky130_fd_pr__res_high_po w=0.35 l=602.05 $ 600 kohm, 1 unit
xmbit0 drain0 pgate source0 vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmout0 out sel0 drain0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdump0 vss d0b drain0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOW-GAIN SOURCES
* In low gain each bit gets a second source equal to its own, with an out switch and a dump of
* its own driven by the bit's own select. The second out switches meet on lowout, which reaches
* out through one wide switch on lowon, so out sees one junction in high gain. With that switch
* and the dump enable off, the second sources have no path and carry nothing. Per-bit gates on
* lowon cost a quarter more simulation time in every whole-receiver bench. A switch stacked on
* the bit's own out switch ran out of gate drive above 0.70 V at ss_cold.
xmlowshare out lowon lowout vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ all six bits, out on the inner diffusion
xrlow5 vdd lowsource5 vss sky130_fd_pr__res_high_po w=0.35 l=17.88
xmlow5 lowdrain5 pgate lowsource5 vdd sky130_fd_pr__pfet_01v8 w=20.16 l=0.35 nf=32 ad=2.9232 as=3.1059 pd=29.44 ps=31.28
xmlowout5 lowout sel5 lowdrain5 vss sky130_fd_pr__nfet_01v8_lvt w=1.89 l=0.15 nf=2 ad=0.2741 as=0.5481 pd=2.47 ps=4.94 $ as xmout5
xmlowdump5 lowdump d5b lowdrain5 vss sky130_fd_pr__nfet_01v8_lvt w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xrlow4 vdd lowsource4 vss sky130_fd_pr__res_high_po w=0.35 l=36.73
xmlow4 lowdrain4 pgate lowsource4 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.35 nf=16 ad=1.4616 as=1.6443 pd=14.72 ps=16.56
xmlowout4 lowout sel4 lowdrain4 vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=0.15 nf=2 ad=0.1378 as=0.2755 pd=1.53 ps=3.06
xmlowdump4 lowdump d4b lowdrain4 vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xrlow3 vdd lowsource3 vss sky130_fd_pr__res_high_po w=0.35 l=74.41
xmlow3 lowdrain3 pgate lowsource3 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.35 nf=8 ad=0.7308 as=0.9135 pd=7.36 ps=9.2
xmlowout3 lowout sel3 lowdrain3 vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmlowdump3 lowdump d3b lowdrain3 vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xrlow2 vdd lowsource2 vss sky130_fd_pr__res_high_po w=0.35 l=149.79
xmlow2 lowdrain2 pgate lowsource2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 nf=4 ad=0.3654 as=0.5481 pd=3.68 ps=5.52
xmlowout2 lowout sel2 lowdrain2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlowdump2 lowdump d2b lowdrain2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrlow1 vdd lowsource1 vss sky130_fd_pr__res_high_po w=0.35 l=300.54
xmlow1 lowdrain1 pgate lowsource1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 nf=2 ad=0.1827 as=0.3654 pd=1.84 ps=3.68
xmlowout1 lowout sel1 lowdrain1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlowdump1 lowdump d1b lowdrain1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrlow0 vdd lowsource0 vss sky130_fd_pr__res_high_po w=0.35 l=602.05
xmlow0 lowdrain0 pgate lowsource0 vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xmlowout0 lowout sel0 lowdrain0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlowdump0 lowdump d0b lowdrain0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlowdumpen lowdump lowon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shared by the six dumps, 66 mV at 38 uA (ff_hot)

* SINK REFERENCE
* The sink reference is fed from nbias by a stack equal to the source feeder and turned round by
* a pfet mirror, so the sink follows the units over the corners. Fed from pbias it lost 7% against
* them at ss_cold.
xmsfeed4 smirror nbias sfeed3 vss sky130_fd_pr__nfet_01v8 w=6.972 l=1 ad=2.0219 as=2.0219 pd=14.524 ps=14.524 $ 3.6% above the source feeder, so the sink is 32 units
xmsfeed3 sfeed3 nbias sfeed2 vss sky130_fd_pr__nfet_01v8 w=6.972 l=1 ad=2.0219 as=2.0219 pd=14.524 ps=14.524
xmsfeed2 sfeed2 nbias sfeed1 vss sky130_fd_pr__nfet_01v8 w=6.972 l=1 ad=2.0219 as=2.0219 pd=14.524 ps=14.524
xmsfeed1 sfeed1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.972 l=1 ad=2.0219 as=2.0219 pd=14.524 ps=14.524
xmsmirror smirror smirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmscopy ndiode smirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnref ndiode ndiode nref vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=4 ad=0.435 as=0.6525 pd=4.16 ps=6.24 $ a quarter of the sink
xrnref nref vss vss sky130_fd_pr__res_high_po w=0.35 l=36.15 $ 36.9 kohm
xrnfilter ndiode ngate vss sky130_fd_pr__res_high_po w=0.35 l=1205.07 $ 1200 kohm
xmnbypassn ndiode window ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnbypassp ndiode windowb ngate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, since ngate sits near 1 V
xcnfilter ngate vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 270 kHz

* SINK
* The drop on xrsink is the largest that leaves the sink saturated with out at 0.45 V and 85 C.
xmsink out ngate sinksource vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=16 ad=1.74 as=1.9575 pd=16.64 ps=18.72 $ 32 units, 29.5 uA, Vdsat 0.1 V
xrsink sinksource vss vss sky130_fd_pr__res_high_po w=0.35 l=8.31 $ 9.2 kohm
xmhalf halfdrain ngate halfsource vss sky130_fd_pr__nfet_01v8 w=1.45 l=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ half unit, 0.44 uA
xrhalf halfsource vss vss sky130_fd_pr__res_high_po w=0.35 l=743.46 $ 741 kohm
xmcal out calon halfdrain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The half unit is steered to vdd while cal is low instead of being cut off. Cut off, its drain
* fell to vss and the gate charge it released onto ngate moved the sink by 0.6 uA for a
* microsecond after the search.
xmhalfdump vdd calb halfdrain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOW-GAIN SINK
* A second sink and half unit equal to the first, each reaching out through a series switch,
* so that in high gain out sees only the switch's own junction.
xmsinklow sinklowdrain ngate sinklowsource vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=16 ad=1.74 as=1.9575 pd=16.64 ps=18.72
xrsinklow sinklowsource vss vss sky130_fd_pr__res_high_po w=0.35 l=8.31
xmsinklowsel out lowon sinklowdrain vss sky130_fd_pr__nfet_01v8_lvt w=1.89 l=0.15 nf=2 ad=0.2741 as=0.5481 pd=2.47 ps=4.94 $ out on the inner diffusion, 22 mV at ff_hot
xmhalflow halflowdrain ngate halflowsource vss sky130_fd_pr__nfet_01v8 w=1.45 l=4 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xrhalflow halflowsource vss vss sky130_fd_pr__res_high_po w=0.35 l=743.46
xmhalflowsel halfdrain lowon halflowdrain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER DOWN
* Long pull devices, since their leakage through the filter resistors would shift the gate lines.
xmpdpdrain pdrain sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdpfollow pfollow awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdpgate pgate awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdndiode ndiode sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdngate ngate sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Input clamp, so that light in power-down cannot charge the input. It relies on the core's
* follower headers, which keep the follower from driving the clamp through Rf.
xmclamp out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 18 uA at 0.05 to 0.07 V
.ends dac
