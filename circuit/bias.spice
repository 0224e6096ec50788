.subckt bias vdd vss on nbias pbias vcas

* ENABLE
* Long logic keeps the power-down leakage at ff_hot near 1 nA.
xmsleepp sleep on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsleepn sleep on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmawakep awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmawaken awake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CORE
* Each branch carries 10 uA. With K = 4 the resistor sees n VT ln 4, about 50 mV at 27 C, so the
* current follows absolute temperature over the resistor.
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/Id 23, as weak as the ngate area allows for start-up
xmn2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ K = 4, gm/Id 26
xrdegen degen vss vss sky130_fd_pr__res_high_po w=1.41 l=21 $ 5.1 kohm, sets 10 uA at tt
xmp3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for a low Vsg, keeps xmn2 saturated at ss_cold
xmp4 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as xmp3

* NBIAS
xmp5 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 20 uA copy
xmn5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, w=2 l=1 per 10 uA

* PBIAS
xmn6 pbias ngate vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 20 uA, weak inversion so it stays saturated at the 0.4 V of pbias at ss_cold
xmp6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.96 l=1 ad=2.02 as=2.02 pd=14.5 ps=14.5 $ 1.74 units, so the core's 50-unit sources carry 15% more than 0.5 mA and make up the load current lost across the load supply filter

* VCAS
* The resistor drop grows with temperature and makes up for the lower Vgs of the hot corners.
xmp7 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA copy
xmn7 vcas vcas cassource vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nbias density, 0.78 V
xrcas cassource vss vss sky130_fd_pr__res_high_po w=0.69 l=39 $ 19.5 kohm, 0.22 V at 27 C

* POWER DOWN
xmpdpgate pgate awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdngate ngate sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdnbias nbias sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdpbias pbias awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdvcas vcas sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP
* kick is pulled to vdd whenever vcas is low (power-down, a supply ramp or a dead core), and the
* capacitor holds it there through the first nanoseconds after on rises, so xmkick pulls pgate
* down. Once nbias passes threshold, xmkickoff clears kick. With vcas up, the pull-up stack sits
* below threshold and leaks at most 7 nA (ff_hot), so the start-up branch is off in operation.
xmkickup1 kickup vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and stacked for low leakage
xmkickup2 kick vcas kickup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckick kick vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
xmkick pgate kick kicktail vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 13 uA, limits the overshoot
xmkicken kicktail awake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkickoff kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears kick within nanoseconds once nbias conducts
.ends bias
