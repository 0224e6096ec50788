.subckt inclamp vdd vss in pgate ngate

* KNEE
* The knee sits a resistor drop above a small copy of the TIA input device at its current density,
* so it follows the operating point of in over the corners. The drop is close to PTAT, like the
* current, which keeps the clamp's subthreshold leakage at the operating point from rising with
* temperature.
xmcopy knee pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10.44 l=1 nf=3 ad=2.02 as=2.02 pd=15.3 ps=15.3 $ 2.6 units of the TIA source, whose units carry 15% more than the bias unit, so the knee current stays near 27 uA at tt
xrmargin knee replica vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10.7 kohm, knee 0.25 V above in at tt
xmreplica replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of the TIA input device

* CLAMP GATE
* A diode of the clamp's own type, with its body on vdd, sets the gate one Vsg below the knee, so
* the clamp carries 7.7 times the sink current when in reaches the knee.
xmgate cgate cgate knee vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 7.5 mV of Vth mismatch, 13 mV at w=2
xmsink cgate ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
xchold cgate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, holds the gate within about 10 mV through the overload
* The gate would float in power-down. This pfet pulls it to within a threshold of vss, so the gate
* settles from a known level after on rises.
xmpark cgate ngate vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLAMP
* The lvt device gives more current per fF on in than pfet_01v8 and keeps its gate above vss at
* ss_cold. The sources are the inner strips, so in sees the smaller diffusion.
xmclamp vss cgate in vdd sky130_fd_pr__pfet_01v8_lvt w=46 l=0.35 nf=4 ad=10.005 as=6.67 pd=70.74 ps=47.16 $ 0.57 mA at 1.2 V at ss_hot, 10.6 to 12.5 fF on in
.ends inclamp
