Two resonant lifts of unequal height in both orders, then a pole at 2 GHz
r1 a 0 1k
v1 a 0 dc 0 ac 1

.control
set num_threads=1
ac dec 100 100k 10g

* Each lift is (s^2 + s w/Qz + w^2) / (s^2 + s w/Qp + w^2), a rise of Qp/Qz at w.
let s = j(2*pi*frequency)
let w1 = 2*pi*10e6
let w2 = 2*pi*100e6
let wp = 2*pi*2e9
let gain = (s*s + s*w1 + w1*w1) / (s*s + s*w1/4 + w1*w1) * (s*s + s*w2 + w2*w2) / (s*s + s*w2/2 + w2*w2) / (1 + s/wp)
source bench/bandwidth.ctl
echo "higher_first_db = $&peaking"
echo "higher_first_hz = $&cutoff"

let gain = (s*s + s*w1 + w1*w1) / (s*s + s*w1/2 + w1*w1) * (s*s + s*w2 + w2*w2) / (s*s + s*w2/4 + w2*w2) / (1 + s/wp)
source bench/bandwidth.ctl
echo "higher_second_db = $&peaking"
echo "higher_second_hz = $&cutoff"
.endc
.end
