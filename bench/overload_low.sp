Recovery of the whole receiver in low gain from a 400 uA photodiode pulse of 20 ns, ten times its full scale
.param tenable=100n tpulse=2u
.include ../circuit/rx.spice
.include frontend.spice
.include ctrl.spice
.include burst.spice

* ENABLE, LOW GAIN AND LIGHT
ven en_drive 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
vgain gain_drive 0 {vdd}
ipd 0 anode pwl(0 0 {tpulse} 0 {tpulse+200p} 400u {tpulse+20n} 400u {tpulse+20.2n} 0)

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(fast) v(en) v(vdd) v(in) v(lo) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 200p 3u

* SEQUENCE EVENTS, CODE AND CALIBRATED OUTPUT
source bench/sequence.ctl
source bench/offset.ctl
let tpulse = 2u
if twend gt tpulse
  echo "Error: ready at $&tready s leaves no settled window before the pulse"
  unlet vcal
end
meas tran vlo min v(lo) from=$&tfast to=3u
if vlo lt half
  echo "Error: lo is not held high through the burst"
  unlet vcal
end

* RECOVERY
let tfrom = tpulse + 20.2n
let tto = 3u - 1n
source bench/within.ctl
let recover_low_ns = (tback - tpulse - 20.2n)*1e9

* INPUT AND OUTPUT PEAKS
meas tran inpeak max v(in) from=$&tpulse to=3u
let swing = vdiff - vcal
meas tran swingmax max swing from=$&tpulse to=3u
meas tran swingmin min swing from=$&tpulse to=3u

* CODE AFTER THE PULSE
let tcode = 3u - 1n
source bench/code.ctl

let code_low_kept = word eq code
let in_peak_low_v = inpeak
let peak_low_mv = swingmax*1e3
let undershoot_low_mv = swingmin*1e3
let offset_low_mv = vcal*1e3
echo "recover_low_ns = $&recover_low_ns"
echo "in_peak_low_v = $&in_peak_low_v"
echo "code_low = $&code"
echo "code_low_kept = $&code_low_kept"
echo "peak_low_mv = $&peak_low_mv"
echo "undershoot_low_mv = $&undershoot_low_mv"
echo "offset_low_mv = $&offset_low_mv"
.endc
.end
