One wake-up with known events, offsets, settling time and pulse
.param tready=1.5u
.include wake_signals.spice

* OUTPUT
* -20 mV at code 32, a ramp that enters the 5 mV band at 1.535 us, an excursion to +12 mV and a
* last entry at 1.61 us, 2 mV when calibrated, and a 40 mV pulse from 2 us.
voutp outp 0 pwl(0 0.88 1.45u 0.88 1.56u 0.902 1.6u 0.912 1.62u 0.902 2u 0.902 2.0002u 0.942
+ 2.02u 0.942 2.0202u 0.902 2.1u 0.902)

.control
set num_threads=1
tran 1n 2.1u
source bench/sequence.ctl
source bench/offset.ctl
let tpulse = 2u
source bench/settle.ctl

let tenable_ns = tenable*1e9
let tready_ns = tready*1e9
let tfast_ns = tfast*1e9
let twin_ns = twin*1e9
let raw_mv = vraw*1e3
let cal_mv = vcal*1e3
let wake_ns = (tsettled - tenable)*1e9
let pulse_mv = (vpk - vcal)*1e3
echo "tenable_ns = $&tenable_ns"
echo "tready_ns = $&tready_ns"
echo "tfast_ns = $&tfast_ns"
echo "twin_ns = $&twin_ns"
echo "code = $&code"
echo "raw_mv = $&raw_mv"
echo "cal_mv = $&cal_mv"
echo "wake_ns = $&wake_ns"
echo "pulse_mv = $&pulse_mv"
.endc
.end
