Two wake-ups, the first cut short by en, so that every event must come from the second
vvdd vdd 0 1.8

* SEQUENCE
* en rises at 100 ns, falls at 700 ns and rises again at 900 ns. The first wake-up reaches ready
* at 600 ns with code 21, the second at 1.6 us with code 44.
ven en 0 pwl(0 0 100n 0 100.2n 1.8 700n 1.8 700.2n 0 900n 0 900.2n 1.8)
vfast fast 0 pwl(0 1.8 400n 1.8 400.2n 0 700n 0 700.2n 1.8 1.3u 1.8 1.3002u 0)
vready ready 0 pwl(0 0 600n 0 600.2n 1.8 700n 1.8 700.2n 0 1.6u 0 1.6002u 1.8)
vd5 d5 0 pwl(0 0 1.5u 0 1.5002u 1.8)
vd4 d4 0 pwl(0 1.8 1.5u 1.8 1.5002u 0)
vd3 d3 0 pwl(0 0 1.5u 0 1.5002u 1.8)
vd2 d2 0 1.8
vd1 d1 0 0
vd0 d0 0 pwl(0 1.8 1.5u 1.8 1.5002u 0)

* OUTPUT
* The first wake-up settles at 2 mV by 500 ns. The second sits at -20 mV before its search,
* enters the 5 mV band last at 1.71 us, holds 2 mV and carries a 40 mV pulse from 2 us.
voutn outn 0 0.9
voutp outp 0 pwl(0 0.87 100n 0.87 500n 0.902 700n 0.902 750n 0.87 1u 0.88 1.55u 0.88 1.66u 0.902
+ 1.7u 0.912 1.72u 0.902 2u 0.902 2.0002u 0.942 2.02u 0.942 2.0202u 0.902 2.1u 0.902)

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
let raw_mv = vraw*1e3
let cal_mv = vcal*1e3
let wake_ns = (tsettled - tenable)*1e9
let pulse_mv = (vpk - vcal)*1e3
echo "tenable_ns = $&tenable_ns"
echo "tready_ns = $&tready_ns"
echo "tfast_ns = $&tfast_ns"
echo "code = $&code"
echo "raw_mv = $&raw_mv"
echo "cal_mv = $&cal_mv"
echo "wake_ns = $&wake_ns"
echo "pulse_mv = $&pulse_mv"
.endc
.end
