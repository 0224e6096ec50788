Recovery of the whole receiver from a 100 uA photodiode pulse of 20 ns, ten times full scale
.param tenable=100n tpulse=2u
.include ../circuit/rx.spice
.include frontend.spice
.include ctrl.spice
.include burst.spice

* ENABLE AND LIGHT
ven en_drive 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
vgain gain_drive 0 0
ipd 0 anode pwl(0 0 {tpulse} 0 {tpulse+200p} 100u {tpulse+20n} 100u {tpulse+20.2n} 0)

.control
set num_threads=1
save v(in) v(outp) v(outn) v(ready) v(fast) v(en) v(vdd) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 200p 3u

* SEQUENCE EVENTS, CODE AND CALIBRATED OUTPUT
source bench/sequence.ctl
source bench/offset.ctl
let tpulse = 2u
if twend gt tpulse
  echo "Error: ready at $&tready s leaves no settled window before the pulse"
  unlet vcal
end

* RECOVERY
* The output must be back within 5 mV by the end of the run and stay there from the time given.
let tfrom = tpulse + 20.2n
let tto = 3u - 1n
source bench/within.ctl
let recover_ns = (tback - tpulse - 20.2n)*1e9

* PEAK SWING
let swing = vdiff - vcal
meas tran swingmax max swing from=$&tpulse to=3u
meas tran swingmin min swing from=$&tpulse to=3u

* PEAK OF THE INPUT
* The result is deleted first, so a missed measure leaves in_peak_v undefined and fails the run.
* A window outside the run gives 0 instead of failing, so the peak must also reach the level of
* in at the start of the pulse.
unlet inpeak inrest
meas tran inrest find v(in) at=$&tpulse
meas tran inpeak max v(in) from=$&tpulse to=3u
if inpeak lt inrest
  echo "Error: the peak of in lies below its level at the start of the pulse"
  unlet inpeak
end

* CODE AFTER THE PULSE
let tcode = 3u - 1n
source bench/code.ctl

let code_before = code
let code_after = word
let code_kept = code_after eq code_before
let peak_mv = swingmax*1e3
let undershoot_mv = swingmin*1e3
let offset_mv = vcal*1e3
let in_peak_v = inpeak
echo "recover_ns = $&recover_ns"
echo "code_before = $&code_before"
echo "code_after = $&code_after"
echo "code_kept = $&code_kept"
echo "peak_mv = $&peak_mv"
echo "undershoot_mv = $&undershoot_mv"
echo "offset_mv = $&offset_mv"
echo "in_peak_v = $&in_peak_v"
.endc
.end
