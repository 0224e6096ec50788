Returns into a 5 mV band around 2 mV, last from above on one vector and last from below on the other
* From the end of a pulse at 1 us, high leaves the band upward again and is back for good at
* 1.29 us. low swings below, comes back, dips once more and is back for good at 1.2 us.
vhigh high 0 pwl(0 0.002 1u 0.002 1.0002u 0.3 1.1u -0.01 1.15u 0.002 1.25u 0.002 1.27u 0.012 1.31u 0.002 2u 0.002)
vlow low 0 pwl(0 0.002 1u 0.002 1.0002u -0.3 1.1u 0.002 1.15u 0.002 1.17u -0.008 1.23u 0.002 2u 0.002)
r1 high 0 1k
r2 low 0 1k

.control
set num_threads=1
tran 1n 2u

let vcal = 2m
let vdiff = v(high)
let tfrom = 1.0002u
let tto = 2u - 1n
source bench/within.ctl
let high_ns = tback*1e9
echo "high_ns = $&high_ns"

let vdiff = v(low)
let tfrom = 1.0002u
let tto = 2u - 1n
source bench/within.ctl
let low_ns = tback*1e9
echo "low_ns = $&low_ns"

let vdiff = v(low)
let tto = 2u - 1n
source bench/within.ctl
let nostart_ns = tback*1e9
echo "nostart_ns = $&nostart_ns"
.endc
.end
