Enable dropped during the offset search and raised again 200 ns later, then one 10 uA pulse
.param tenable=100n tdisable=1.45u treenable=1.65u tpulse=3.5u
.include ../circuit/rx.spice
.include frontend.spice
.include ctrl.spice
.include burst.spice

* ENABLE AND LIGHT
ven en_drive 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd} {tdisable} {vdd} {tdisable+200p} 0
+ {treenable} 0 {treenable+200p} {vdd})
vgain gain_drive 0 0
ipd 0 anode pwl(0 0 {tpulse} 0 {tpulse+200p} 10u {tpulse+20n} 10u {tpulse+20.2n} 0)

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(fast) v(en) v(vdd) v(cal) v(strobe) v(d5) v(d4) v(d3) v(d2) v(d1)
+ v(d0)
tran 200p 3.6u

* SEQUENCE EVENTS, CODE AND OFFSETS OF THE SECOND WAKE-UP
source bench/sequence.ctl
source bench/offset.ctl

* SEARCH CUT SHORT
* The first wake-up must be cut inside its search, with cal high and at least one strobe given.
meas tran tdrop when v(en)=$&half fall=1
meas tran tstrobe when v(strobe)=$&half rise=1
meas tran caldrop find v(cal) at=$&tdrop
if (caldrop lt half) or (tstrobe gt tdrop)
  echo "Error: en falls at $&tdrop s, outside the search"
  unlet vcal
end

* SETTLING AND PULSE
let tpulse = 3.5u
source bench/settle.ctl

let offset_mv = vcal*1e3
let offset_raw_mv = vraw*1e3
let wake_ns = (tsettled - tenable)*1e9
let pulse_mv = (vpk - vcal)*1e3
let off_ns = (tenable - tdrop)*1e9
echo "offset_mv = $&offset_mv"
echo "offset_raw_mv = $&offset_raw_mv"
echo "wake_ns = $&wake_ns"
echo "pulse_mv = $&pulse_mv"
echo "code = $&code"
echo "off_ns = $&off_ns"
.endc
.end
