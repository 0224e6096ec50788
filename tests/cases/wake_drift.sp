A known wake-up whose output leaves the 5 mV band again before the pulse, which must fail the deck
.param tready=1.5u
.include wake_signals.spice
voutp outp 0 pwl(0 0.88 1.45u 0.88 1.56u 0.902 1.85u 0.902 1.95u 0.92 2u 0.92 2.0002u 0.96
+ 2.02u 0.96 2.0202u 0.92 2.1u 0.92)

.control
set num_threads=1
tran 1n 2.1u
source bench/sequence.ctl
source bench/offset.ctl
let cal_mv = vcal*1e3
echo "cal_mv = $&cal_mv"
let tpulse = 2u
source bench/settle.ctl
let wake_ns = (tsettled - tenable)*1e9
echo "wake_ns = $&wake_ns"
.endc
.end
