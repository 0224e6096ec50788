Low gain: wake-up, calibration and a 40 uA pulse, gain_lo falling with en high, then a 400 uA overload
.param tenable=100n tpulse=2u ttoggle=2.2u toverload=2.6u
.include ../circuit/rx.spice
.include frontend.spice
.include ctrl.spice
.include burst.spice

* ENABLE, GAIN AND LIGHT
* gain_lo is high at the wake-up and falls 600 ns after ready, which must change nothing. The
* overload is ten times the low-gain full scale, and follows the toggle so that it is taken in
* the gain the burst keeps.
ven en_drive 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
vgain gain_drive 0 pwl(0 {vdd} {ttoggle} {vdd} {ttoggle+200p} 0)
ipd 0 anode pwl(0 0 {tpulse} 0 {tpulse+200p} 40u {tpulse+20n} 40u {tpulse+20.2n} 0
+ {toverload} 0 {toverload+200p} 400u {toverload+20n} 400u {toverload+20.2n} 0)

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(fast) v(en) v(vdd) i(vsupply) v(lo) v(gain_lo) v(in) v(d5) v(d4) v(d3)
+ v(d2) v(d1) v(d0)
tran 200p 3.6u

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
meas tran vlo min v(lo) from=$&tfast to=3.6u
if (ttoggled lt ttoggle) or (vlo lt half)
  echo "Error: gain_lo did not fall after ready, or lo did not stay high"
  unlet vcal
end
meas tran vheld avg vdiff from=2.4u to=2.5u
let code_ready = code
let tcode = 2.55u
source bench/code.ctl
let code_held = word

* OVERLOAD
* The output must be back within 5 mV of its calibrated value by the end of the run and stay
* there from the time given.
let toverload = 2.6u
let tfrom = toverload + 20.2n
let tto = 3.6u - 1n
source bench/within.ctl
let recover_low_ns = (tback - toverload - 20.2n)*1e9
* A window outside the run gives 0 instead of failing, so the peak must also reach the level of
* in at the start of the pulse.
meas tran inrest find v(in) at=$&toverload
meas tran inpeak max v(in) from=$&toverload to=3.6u
if inpeak lt inrest
  echo "Error: the peak of in lies below its level at the start of the pulse"
  unlet inpeak
end
let swing = vdiff - vcal
meas tran swingmax max swing from=$&toverload to=3.6u
let tcode = 3.6u - 1n
source bench/code.ctl

let wake_low_ns = (tsettled - tenable)*1e9
let idd_low_ma = -isup*1e3
let pulse_low_mv = (vpk - vcal)*1e3
let offset_low_mv = vcal*1e3
let held_offset_mv = vheld*1e3
let held_code_kept = code_held eq code_ready
let code_low_kept = word eq code_ready
let in_peak_low_v = inpeak
let peak_low_mv = swingmax*1e3
echo "wake_low_ns = $&wake_low_ns"
echo "idd_low_ma = $&idd_low_ma"
echo "pulse_low_mv = $&pulse_low_mv"
echo "code_low = $&code_ready"
echo "offset_low_mv = $&offset_low_mv"
echo "held_offset_mv = $&held_offset_mv"
echo "held_code = $&code_held"
echo "held_code_kept = $&held_code_kept"
echo "recover_low_ns = $&recover_low_ns"
echo "in_peak_low_v = $&in_peak_low_v"
echo "peak_low_mv = $&peak_low_mv"
echo "code_low_kept = $&code_low_kept"
.endc
.end
