Wake-up, calibration and one 10 uA photodiode pulse on the whole receiver with its logic
.param tenable=100n tpulse=2u
.include ../circuit/rx.spice
.include frontend.spice
.include ctrl.spice
.include burst.spice

* ENABLE AND LIGHT
ven en_drive 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
vgain gain_drive 0 0
ipd 0 anode pwl(0 0 {tpulse} 0 {tpulse+200p} 10u {tpulse+20n} 10u {tpulse+20.2n} 0)

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(fast) v(en) v(vdd) i(vsupply) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xrx.xrx.ref) v(xrx.xrx.xcore.dout)
tran 200p 2.1u

* CURVES FOR THE DATASHEET
let difference = v(outp) - v(outn)
let threshold = v(vdd) / 2
let code_wave = 32*(v(d5) gt threshold) + 16*(v(d4) gt threshold) + 8*(v(d3) gt threshold)
+ + 4*(v(d2) gt threshold) + 2*(v(d1) gt threshold) + (v(d0) gt threshold)
wrdata wake_wave.txt difference code_wave
unlet difference threshold code_wave

* SEQUENCE EVENTS, CODE AND CALIBRATED OUTPUT
source bench/sequence.ctl
source bench/offset.ctl

* SETTLING AND PULSE
let tpulse = 2u
source bench/settle.ctl
meas tran isup avg i(vsupply) from=$&twin to=$&twend

* REFERENCE WHEN FAST FALLS
* Taken 1 ns ahead of the edge, while the switch is still fully on, because the edge itself
* kicks both nodes for a few hundred picoseconds. The hold error is taken at the last strobe.
let tswitch = tfast - 1n
let tlast = tready - 21n
meas tran vref find v(xrx.xrx.ref) at=$&tswitch
meas tran vdummy find v(xrx.xrx.xcore.dout) at=$&tswitch
meas tran vrefhold find v(xrx.xrx.ref) at=$&tlast
meas tran vdummyhold find v(xrx.xrx.xcore.dout) at=$&tlast

let wake_ns = (tsettled - tenable)*1e9
let idd_ma = -isup*1e3
let pulse_mv = (vpk - vcal)*1e3
let ref_err_mv = (vref - vdummy)*1e3
let ref_hold_mv = (vrefhold - vdummyhold)*1e3
let offset_mv = vcal*1e3
let ready_ns = (tready - tenable)*1e9
echo "wake_ns = $&wake_ns"
echo "idd_ma = $&idd_ma"
echo "pulse_mv = $&pulse_mv"
echo "code = $&code"
echo "ref_err_mv = $&ref_err_mv"
echo "ref_hold_mv = $&ref_hold_mv"
echo "offset_mv = $&offset_mv"
echo "ready_ns = $&ready_ns"
.endc
.end
