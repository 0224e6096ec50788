Pulses from 5 mV to 105 mV between 30 and 50 ns, with 12% overshoot in either of two bumps, and none
* The larger bump comes first on early, last on late, and flat has none.
vearly early 0 pwl(0 5m 30n 5m 30.2n 105m 31n 117m 32n 105m 35n 105m 36n 110m 37n 105m
+ 50n 105m 50.2n 5m 60n 5m)
vlate late 0 pwl(0 5m 30n 5m 30.2n 105m 31n 110m 32n 105m 35n 105m 36n 117m 37n 105m
+ 50n 105m 50.2n 5m 60n 5m)
vflat flat 0 pwl(0 5m 30n 5m 30.2n 105m 50n 105m 50.2n 5m 60n 5m)
r1 early 0 1k
r2 late 0 1k
r3 flat 0 1k

.control
set num_threads=1
tran 5p 60n 0 20p

let response = v(early)
let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
let early_base_mv = base*1e3
let early_settled_mv = settled*1e3
echo "early_base_mv = $&early_base_mv"
echo "early_settled_mv = $&early_settled_mv"
echo "early_pct = $&overshoot"

let response = v(late)
let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
echo "late_pct = $&overshoot"

let response = v(flat)
let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
echo "flat_pct = $&overshoot"

let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
echo "missing_pct = $&overshoot"
.endc
.end
