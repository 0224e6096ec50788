A pole at 100 MHz, then a resonance at 300 MHz that lifts the response back over the cut
r1 a 0 1k
v1 a 0 dc 0 ac 1

.control
set num_threads=1
ac dec 1000 100k 10g

let s = j(2*pi*frequency)
let wp = 2*pi*100e6
let wr = 2*pi*300e6
let gain = 1 / (1 + s/wp) * (s*s + s*wr/2 + wr*wr) / (s*s + s*wr/16 + wr*wr)
source bench/bandwidth.ctl
echo "low_db = $&low"
echo "cutoff_hz = $&cutoff"
echo "peaking_db = $&peaking"
.endc
.end
