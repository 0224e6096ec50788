Wake-up, calibration and one 10 uA pulse with 18 uA of DC photocurrent from power-down on
.param tenable=1.2u tpulse=3.1u iambient=18u
.include ../circuit/rx.spice
.include frontend.spice
.include ctrl.spice
.include burst.spice

* ENABLE AND LIGHT
ven en_drive 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
vgain gain_drive 0 0
* The ambient current rises 200 ps after time zero, so the operating point is taken dark.
ipd 0 anode pwl(0 0 200p {iambient} {tpulse} {iambient} {tpulse+200p} {iambient+10u}
+ {tpulse+20n} {iambient+10u} {tpulse+20.2n} {iambient})

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(fast) v(en) v(vdd) v(in) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 200p 3.2u

* SEQUENCE EVENTS, CODE AND OFFSETS
source bench/sequence.ctl
source bench/offset.ctl

* SETTLING AND PULSE
let tpulse = 3.1u
source bench/settle.ctl

* INPUT AT THE END OF POWER-DOWN
let tasleep = tenable - 1n
meas tran vinpd find v(in) at=$&tasleep

let offset_mv = vcal*1e3
let offset_raw_mv = vraw*1e3
let wake_ns = (tsettled - tenable)*1e9
let pulse_mv = (vpk - vcal)*1e3
let in_pd_v = vinpd
echo "offset_mv = $&offset_mv"
echo "offset_raw_mv = $&offset_raw_mv"
echo "wake_ns = $&wake_ns"
echo "pulse_mv = $&pulse_mv"
echo "code = $&code"
echo "in_pd_v = $&in_pd_v"
.endc
.end
