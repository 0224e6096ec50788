Bias start-up on the whole receiver, from an enable edge and from a supply ramp with enable high
.param tramp=10u tenable=10u tstop=13.5u
.include ../circuit/rx.spice
.include frontend.spice

* ENABLE EDGE, SUPPLY UP
* on, cal and fast rise together as in the wake phase, code 32
vsup vdd 0 {vdd}
von son 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
vlow slow 0 0
ron son on 1k
rcal son cal 1k
rfast son fast 1k
rlo slow lo 1k
rstrobe slow strobe 1k
rd5 vdd d5 1k
rd4 slow d4 1k
rd3 slow d3 1k
rd2 slow d2 1k
rd1 slow d1 1k
rd0 slow d0 1k
ipd 0 anode 0
xfe anode in frontend
xrx vdd 0 in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec rx

* SUPPLY RAMP, ENABLE HIGH
vramp vddr 0 pwl(0 0 {tramp} {vdd})
ronr vddr onr 1k
rcalr vddr calr 1k
rfastr vddr fastr 1k
rlor slow lor 1k
rstrober slow strober 1k
rd5r vddr d5r 1k
rd4r slow d4r 1k
rd3r slow d3r 1k
rd2r slow d2r 1k
rd1r slow d1r 1k
rd0r slow d0r 1k
ipdr 0 anoder 0
xfer anoder inr frontend
xrxr vddr 0 inr outpr outnr onr calr fastr lor strober d5r d4r d3r d2r d1r d0r decr rx

* REFERENCE PROBES
* a unit nbias load in each copy, drain on its own supply
vprobe vdd dprobe 0
xmprobe dprobe xrx.xrx.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprober vddr dprober 0
xmprober dprober xrxr.xrx.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(on) v(vddr) i(vprobe) i(vprober)
tran 10n 13.5u

* EVENTS
meas tran vfinal find v(vddr) at=13u
let half = vfinal/2
let near = 0.95*vfinal
meas tran ton when v(on)=$&half rise=1
meas tran t95 when v(vddr)=$&near rise=1

* FINAL CURRENTS
meas tran ifinal avg i(vprobe) from=13.3u to=13.5u
meas tran ifinalr avg i(vprober) from=13.3u to=13.5u
let err = abs(i(vprobe)/ifinal - 1)
let errr = abs(i(vprober)/ifinalr - 1)

* LAST ENTRY INTO EACH BAND
meas tran t5 when err=0.05 cross=last
meas tran t03 when err=0.003 cross=last
meas tran t5r when errr=0.05 cross=last
meas tran t03r when errr=0.003 cross=last

* A ramp copy that is already inside its band at 95% of vdd counts as 0 ns.
let start_on_ns = (t5 - ton)*1e9
let settle_on_ns = (t03 - ton)*1e9
let start_ramp_ns = (t5r - t95)*1e9
let settle_ramp_ns = (t03r - t95)*1e9
if start_ramp_ns < 0
  let start_ramp_ns = 0
end
if settle_ramp_ns < 0
  let settle_ramp_ns = 0
end

* WORST OF THE TWO COPIES
let first = start_on_ns
let second = start_ramp_ns
source bench/worst.ctl
let start_ns = worst
let first = settle_on_ns
let second = settle_ramp_ns
source bench/worst.ctl
let settle_ns = worst

let iref_on_ua = ifinal*1e6
let iref_ramp_ua = ifinalr*1e6
echo "start_ns = $&start_ns"
echo "settle_ns = $&settle_ns"
echo "start_on_ns = $&start_on_ns"
echo "start_ramp_ns = $&start_ramp_ns"
echo "settle_on_ns = $&settle_on_ns"
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "iref_on_ua = $&iref_on_ua"
echo "iref_ramp_ua = $&iref_ramp_ua"
.endc
.end
