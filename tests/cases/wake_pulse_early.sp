A known wake-up whose pulse starts before the settled window, which must fail the deck
.param tready=1.5u
.include wake_signals.spice
voutp outp 0 pwl(0 0.88 1.45u 0.88 1.56u 0.902 1.65u 0.902 1.6502u 0.942 1.67u 0.942
+ 1.6702u 0.902 2.1u 0.902)

.control
set num_threads=1
tran 1n 2.1u
source bench/sequence.ctl
source bench/offset.ctl
let cal_mv = vcal*1e3
echo "cal_mv = $&cal_mv"

let tpulse = 1.65u
source bench/settle.ctl
let pulse_mv = (vpk - vcal)*1e3
let wake_ns = (tsettled - tenable)*1e9
echo "pulse_mv = $&pulse_mv"
echo "wake_ns = $&wake_ns"
.endc
.end
