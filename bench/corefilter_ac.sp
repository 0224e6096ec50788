Corner frequencies of the three bias filters, loaded by the core and the input clamp
.include ../circuit/bias.spice
.include ../circuit/rx_core.spice
.include ../circuit/inclamp.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
von son 0 {vdd}
vlow slow 0 0
ron son on 1k
rfast slow fast 1k
rlo slow lo 1k

* BIAS, FILTERS AND THEIR LOADS
* Each bias line reaches its filter through a 0 V probe that carries the AC stimulus; the three
* runs below drive one probe at a time.
xbias vdd 0 on nbias pbias vcas bias
vpn nbias nbias_in dc 0 ac {an}
vpp pbias pbias_in dc 0 ac {ap}
vpc vcas vcas_in dc 0 ac {ac_}
xfilt vdd 0 on nbias_in pbias_in vcas_in ngate pgate cgate corefilter
* stand-in for the load supply filter that will feed vddl
rvddl vdd vddl 200
cvddl vddl 0 40p
xcore vdd 0 in out ref ngate pgate cgate fast lo fb fb fbdummy fbdummy vddl rx_core
xclamp vdd 0 in pgate ngate inclamp

.param an=1 ap=0 ac_=0

.control
set num_threads=1
save nbias_in pbias_in vcas_in ngate pgate cgate
* Each line's corner is kept in a variable, since a new analysis hides the last one's vectors.
* A missed measure leaves its variable unset and voids the run.
unset ngate_hz pgate_hz

* one run a line, the other probes silent
alterparam an=1
alterparam ap=0
alterparam ac_=0
reset
ac dec 50 1k 1g
let level = db(v(ngate) / v(nbias_in))
meas ac ngate_f when level=-3.0103 fall=1
set ngate_hz = $&ngate_f

alterparam an=0
alterparam ap=1
reset
ac dec 50 1k 1g
let level = db(v(pgate) / v(pbias_in))
meas ac pgate_f when level=-3.0103 fall=1
set pgate_hz = $&pgate_f

alterparam ap=0
alterparam ac_=1
reset
ac dec 50 1k 1g
let level = db(v(cgate) / v(vcas_in))
meas ac cgate_f when level=-3.0103 fall=1
let ngate_mhz = $ngate_hz / 1e6
let pgate_mhz = $pgate_hz / 1e6
let cgate_mhz = cgate_f / 1e6

let slowest_mhz = ngate_mhz
if pgate_mhz lt slowest_mhz
  let slowest_mhz = pgate_mhz
end
if cgate_mhz lt slowest_mhz
  let slowest_mhz = cgate_mhz
end
echo "ngate_mhz = $&ngate_mhz"
echo "pgate_mhz = $&pgate_mhz"
echo "cgate_mhz = $&cgate_mhz"
echo "slowest_mhz = $&slowest_mhz"
.endc
.end
