Small-signal response of the preamplifier from inp - inn to outp - outn with the StrongARM latch as its load
.include ../circuit/bias.spice
.include ../circuit/strongarm.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
von son 0 {vdd}
vclk sclk 0 0
ron son on 1k
rclk sclk clk 1k

* POST-AMPLIFIER OUTPUTS
* 131 ohm loads with their 150 fF MIMs, at the post-amplifier's common mode of vdd - 50 mV
vsigp sigp 0 dc {vdd - 0.05} ac 0.5
vsign sign 0 dc {vdd - 0.05} ac 0.5 180
rsrcp sigp inp 131
rsrcn sign inn 131
csrcp inp 0 150f
csrcn inn 0 150f

* PREAMPLIFIER WITH ITS BIAS AND LATCH
* The latch waits with clk low, as it does while each trial code settles.
xbias vdd 0 on nbias pbias vcas bias
xpre vdd 0 inp inn outp outn nbias on preamp
xlatch vdd 0 outp outn clk dec strongarm

* WIRE LOADS
* the estimates of rx for the lines to the bias block and the latch
cwnb nbias 0 20f
cwpp outp 0 3f
cwpn outn 0 3f

.control
set num_threads=1
save outp outn
ac dec 100 100k 10g

let gain = v(outp) - v(outn)
source bench/bandwidth.ctl
let bw_mhz = cutoff / 1e6
echo "gain_db = $&low"
echo "bw_mhz = $&bw_mhz"
.endc
.end
