Wake-up and calibration in low gain, one 40 uA pulse, then gain_lo falls while en is high
.param tenable=100n tpulse=2u ttoggle=2.2u
.include ../circuit/rx.spice
.include frontend.spice
.include ctrl.spice
.include burst.spice

* ENABLE, GAIN AND LIGHT
* gain_lo is high at the wake-up and falls 600 ns after ready, which must change nothing.
ven en_drive 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
vgain gain_drive 0 pwl(0 {vdd} {ttoggle} {vdd} {ttoggle+200p} 0)
ipd 0 anode pwl(0 0 {tpulse} 0 {tpulse+200p} 40u {tpulse+20n} 40u {tpulse+20.2n} 0)

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(fast) v(en) v(vdd) i(vsupply) v(lo) v(gain_lo) v(d5) v(d4) v(d3) v(d2)
+ v(d1) v(d0)
tran 200p 2.6u

* SEQUENCE EVENTS, CODE AND CALIBRATED OUTPUT
source bench/sequence.ctl
source bench/offset.ctl

* SETTLING AND PULSE
let tpulse = 2u
source bench/settle.ctl
meas tran isup avg i(vsupply) from=$&twin to=$&twend

* GAIN HELD THROUGH THE TOGGLE
* The toggle must have happened, and lo must stay high to the end of the run.
let ttoggle = 2.2u
meas tran ttoggled when v(gain_lo)=$&half fall=1
meas tran vlo min v(lo) from=$&tfast to=2.6u
if (ttoggled lt ttoggle) or (vlo lt half)
  echo "Error: gain_lo did not fall after ready, or lo did not stay high"
  unlet vcal
end
meas tran vheld avg vdiff from=2.4u to=2.5u
let code_ready = code
let tcode = 2.55u
source bench/code.ctl

let wake_low_ns = (tsettled - tenable)*1e9
let idd_low_ma = -isup*1e3
let pulse_low_mv = (vpk - vcal)*1e3
let offset_low_mv = vcal*1e3
let held_offset_mv = vheld*1e3
let held_code_kept = word eq code_ready
echo "wake_low_ns = $&wake_low_ns"
echo "idd_low_ma = $&idd_low_ma"
echo "pulse_low_mv = $&pulse_low_mv"
echo "code_low = $&code_ready"
echo "offset_low_mv = $&offset_low_mv"
echo "held_offset_mv = $&held_offset_mv"
echo "held_code = $&word"
echo "held_code_kept = $&held_code_kept"
.endc
.end
