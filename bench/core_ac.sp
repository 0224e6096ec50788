Transimpedance of the core alone from photodiode current to out, inductor in place
.include ../circuit/corefilter.spice
.include ../circuit/bias.spice
.include ../circuit/dac.spice
.include ../circuit/postamp.spice
.include frontend.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
von son 0 {vdd}
vhigh shigh 0 {vdd}
vlow slow 0 0
ron son on 1k
rcal slow cal 1k
rfast slow fast 1k
rlo slow lo 1k
rd5 shigh d5 1k
rd4 slow d4 1k
rd3 slow d3 1k
rd2 slow d2 1k
rd1 slow d1 1k
rd0 slow d0 1k

* CORE WITH ITS BIAS, DAC AND POST-AMPLIFIER LOAD
* The feedback loops close on the top-level wires fbm-rfm and fbd-rfd, as in rx.
ipd 0 anode dc 0 ac 1
xfe anode in frontend
* stand-in for the load supply filter that will feed vddl
rvddl vdd vddl 200
cvddl vddl 0 40p
xcore vdd 0 in out ref ngate pgate cgate fast lo fb fb fbdummy fbdummy vddl rx_core
xfilt vdd 0 on nbias pbias vcas ngate pgate cgate corefilter
xbias vdd 0 on nbias pbias vcas bias
xdac vdd 0 in pbias nbias on cal lo d5 d4 d3 d2 d1 d0 dac
xpost vdd 0 out ref outp outn nbias on lo postamp

.control
set num_threads=1
save out
ac dec 100 100k 10g

let gain = v(out)
source bench/bandwidth.ctl
let bw_mhz = cutoff / 1e6
echo "zt_dbohm = $&low"
echo "bw_mhz = $&bw_mhz"
.endc
.end
