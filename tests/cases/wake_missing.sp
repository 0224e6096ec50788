A known wake-up without d3, which must leave the code undefined and fail the deck
vvdd vdd 0 1.8
ven en 0 pwl(0 0 100n 0 100.2n 1.8)
vfast fast 0 pwl(0 1.8 1.2u 1.8 1.2002u 0)
vready ready 0 pwl(0 0 1.5u 0 1.5002u 1.8)
vd5 d5 0 1.8
vd4 d4 0 0
vd2 d2 0 1.8
vd1 d1 0 0
vd0 d0 0 0

.control
set num_threads=1
tran 1n 2.1u
source bench/sequence.ctl
let tready_ns = tready*1e9
echo "tready_ns = $&tready_ns"
echo "code = $&code"
.endc
.end
