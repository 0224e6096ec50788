Wake-up and calibration in low gain with 18 uA of DC photocurrent from power-down on, one 40 uA pulse
.param tenable=1.2u tpulse=3.1u iambient=18u
.include ../circuit/rx.spice
.include frontend.spice
.include ctrl.spice
.include burst.spice

* ENABLE, LOW GAIN AND LIGHT
ven en_drive 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
vgain gain_drive 0 {vdd}
* The ambient current rises 200 ps after time zero, so the operating point is taken dark.
ipd 0 anode pwl(0 0 200p {iambient} {tpulse} {iambient} {tpulse+200p} {iambient+40u}
+ {tpulse+20n} {iambient+40u} {tpulse+20.2n} {iambient})

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(fast) v(en) v(vdd) v(lo) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 200p 3.2u

* SEQUENCE EVENTS, CODE AND OFFSETS
source bench/sequence.ctl
source bench/offset.ctl

* SETTLING AND PULSE
let tpulse = 3.1u
source bench/settle.ctl

* GAIN CHECK
meas tran vlo min v(lo) from=$&tfast to=3.2u
if vlo lt half
  echo "Error: lo is not held high through the burst"
  unlet vcal
end

let offset_low_mv = vcal*1e3
let offset_raw_low_mv = vraw*1e3
let wake_low_ns = (tsettled - tenable)*1e9
let pulse_low_mv = (vpk - vcal)*1e3
echo "offset_low_mv = $&offset_low_mv"
echo "offset_raw_low_mv = $&offset_raw_low_mv"
echo "wake_low_ns = $&wake_low_ns"
echo "pulse_low_mv = $&pulse_low_mv"
echo "code_low = $&code"
.endc
.end
