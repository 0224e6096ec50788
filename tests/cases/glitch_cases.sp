Supply-step glitches of known size on a 1 mV baseline, the larger after the rise on one and after the fall on the other
* risebig: +3 mV and -1 mV after the rise, -2 mV after the fall.
* fallbig: -2 mV after the rise, +4 mV and then -5 mV after the fall.
vrisebig risebig 0 pwl(0 1m 100n 1m 101n 4m 102n 1m 110n 1m 111n 0 112n 1m 200n 1m 201n -1m
+ 202n 1m 300n 1m)
vfallbig fallbig 0 pwl(0 1m 100n 1m 101n -1m 102n 1m 200n 1m 201n 5m 202n 1m 210n 1m 211n -4m
+ 212n 1m 300n 1m)
r1 risebig 0 1k
r2 fallbig 0 1k

.control
set num_threads=1
tran 0.1n 300n

let response = v(risebig)
let trise = 100n
let tfall = 200n
let tend = 300n
source bench/glitch.ctl
echo "risebig_rise_mv = $&rise_mv"
echo "risebig_fall_mv = $&fall_mv"
echo "risebig_glitch_mv = $&glitch_mv"

let response = v(fallbig)
let trise = 100n
let tfall = 200n
let tend = 300n
source bench/glitch.ctl
echo "fallbig_rise_mv = $&rise_mv"
echo "fallbig_fall_mv = $&fall_mv"
echo "fallbig_glitch_mv = $&glitch_mv"

let trise = 100n
let tfall = 200n
let tend = 300n
source bench/glitch.ctl
echo "missing_glitch_mv = $&glitch_mv"
.endc
.end
