RC low pass of 1 kohm and 1 pF behind a gain of 4000, then a call without its input that must fail
r1 a b 1k
c1 b 0 1p
v1 a 0 dc 0 ac 1

.control
set num_threads=1
ac dec 100 100k 10g

let gain = 4000 * v(b)
source bench/bandwidth.ctl
echo "low_db = $&low"
echo "cutoff_hz = $&cutoff"
echo "peaking_db = $&peaking"

source bench/bandwidth.ctl
echo "again_db = $&low"
echo "again_hz = $&cutoff"
.endc
.end
