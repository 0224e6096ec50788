.subckt rx vdd vss in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec
xrx vdd vss in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec fbm fbm fbd fbd rx_open
.ends rx

* The feedback loops close on short top-level wires between the follower outputs and the Rf
* ends, so the loop bench can break them with a probe without an ideal element inside the core.
.subckt rx_open vdd vss in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec
+ fbm rfm fbd rfd

* BLOCKS
xcore vdd vss in out ref ngate pgate cgate fast lo fbm rfm fbd rfd rx_core
xfilt vdd vss on nbias pbias vcas ngate pgate cgate corefilter
xpost vdd vss out ref outp outn nbias on lo postamp
xbias vdd vss on nbias pbias vcas bias
xdac vdd vss in pbias nbias on cal lo d5 d4 d3 d2 d1 d0 dac
xclamp vdd vss in pgate ngate inclamp
xpre vdd vss outp outn prep pren nbias cal preamp
xlatch vdd vss prep pren strobe dec strongarm

* WIRE LOADS
* estimates at 0.1 fF/um of met1 and met2 over substrate, from the floorplan lengths between
* blocks; the core's own wiring is in its extracted layout
cwin in vss 8f
cwclamp in vss 2f
cwout out vss 6f
cwref ref vss 6f
cwnb nbias vss 20f
cwpb pbias vss 20f
cwvc vcas vss 10f
cwng ngate vss 10f
cwpg pgate vss 10f
cwcg cgate vss 10f
cwpp prep vss 3f
cwpn pren vss 3f
.ends rx_open
