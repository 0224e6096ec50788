A notch to -12 dB at 100 MHz that comes back, then a pole at 1 GHz, so the first crossing is the dip
r1 a 0 1k
v1 a 0 dc 0 ac 1

.control
set num_threads=1
ac dec 100 100k 10g

let s = j(2*pi*frequency)
let wn = 2*pi*100e6
let wp = 2*pi*1e9
let gain = (s*s + s*wn/2 + wn*wn) / (s*s + s*wn/0.5 + wn*wn) / (1 + s/wp)
source bench/bandwidth.ctl
echo "low_db = $&low"
echo "cutoff_hz = $&cutoff"
echo "peaking_db = $&peaking"
.endc
.end
