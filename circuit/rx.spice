.subckt rx vdd vss in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec
xrx vdd vss in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec fbm fbm fbd fbd rx_open
.ends rx

* The feedback loops close on short top-level wires between the follower outputs and the Rf
* ends, so the loop bench can break them with a probe without an ideal element inside the core.
.subckt rx_open vdd vss in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec
+ fbm rfm fbd rfd

* BLOCKS
xcore vdd vss in out ref ngate pgate cgate fast lo fbm rfm fbd rfd vddl rx_core
xsup vdd vss vddl loadsup
xfilt vdd vss on nbias pbias vcas ngate pgate cgate corefilter
xpost vdd vss out ref outp outn nbias on lo postamp
xbias vdd vss on nbias pbias vcas bias
xdac vdd vss in pbias nbias on cal lo d5 d4 d3 d2 d1 d0 dac
xclamp vdd vss in pgate ngate inclamp
xpre vdd vss outp outn prep pren nbias cal preamp
xlatch vdd vss prep pren strobe dec strongarm

* WIRE LOADS
* Estimates at 0.1 fF/um of wire over substrate, from the lengths between the drawn blocks in
* the floorplan of doc/layout.rst; the wiring inside each drawn block is in its extraction.
* The DAC, bias and input clamp are not drawn yet, so their lines keep the first estimates.
cwin in vss 8f
cwclamp in vss 2f
cwout out vss 3f
cwref ref vss 6f
cwnb nbias vss 20f
cwpb pbias vss 20f
cwvc vcas vss 10f
cwng ngate vss 6f
cwpg pgate vss 10f
cwcg cgate vss 6f
cwvl vddl vss 1f
cwop outp vss 5f
cwon outn vss 5f
cwpp prep vss 3f
cwpn pren vss 3f
.ends rx_open
