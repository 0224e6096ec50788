A known wake-up whose ready comes 150 ns after fast falls, so the raw window would take trial codes
.param tready=1.35u
.include wake_signals.spice
voutp outp 0 0.88

.control
set num_threads=1
tran 1n 2.1u
source bench/sequence.ctl
let tready_ns = tready*1e9
echo "tready_ns = $&tready_ns"
source bench/offset.ctl
let raw_mv = vraw*1e3
echo "raw_mv = $&raw_mv"
.endc
.end
