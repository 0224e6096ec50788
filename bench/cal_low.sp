Offset of the whole receiver in low gain before and after its calibration, no light
.param tenable=100n
.include ../circuit/rx.spice
.include frontend.spice
.include ctrl.spice
.include burst.spice

* ENABLE, LOW GAIN AND DARK
ven en_drive 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
vgain gain_drive 0 {vdd}
ipd 0 anode 0

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(fast) v(en) v(vdd) v(lo) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 200p 1.9u

* SEQUENCE EVENTS, CODE AND OFFSETS
source bench/sequence.ctl
source bench/offset.ctl

* GAIN CHECK
meas tran vlo min v(lo) from=$&tfast to=$&twend
if vlo lt half
  echo "Error: lo is not held high through the search"
  unlet vcal
end

let offset_low_mv = vcal*1e3
let offset_raw_low_mv = vraw*1e3
echo "offset_low_mv = $&offset_low_mv"
echo "offset_raw_low_mv = $&offset_raw_low_mv"
echo "code_low = $&code"
.endc
.end
