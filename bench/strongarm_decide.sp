Decision time of the latch at 1 mV, both signs, driven by the preamplifier and loaded by the controller input
.param unit=0.116m
.param mid={vdd - 0.055}
.include ../circuit/bias.spice
.include ../circuit/preamp.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
von son 0 {vdd}
ron son on 1k
rcal son cal 1k

* STROBE
* 50 MHz, high for one cycle in two as the controller gives it, 200 ps edges through 1 kohm
vstrobe sclk 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rstrobe sclk clk 1k

* POST-AMPLIFIER OUTPUTS
* 131 ohm loads with their 150 fF MIMs, near vdd - 55 mV. In units of unit, the
* differential input is -1 at the operating point, then -20, +1, +20 and -1 across the four
* strobes, so that each measured strobe at 1 mV starts from the opposite decision.
vinp sinp 0 pwl(0 {mid - 0.5 * unit} 1n {mid - 0.5 * unit} 2n {mid - 10 * unit}
+ 40.2n {mid - 10 * unit} 41.2n {mid + 0.5 * unit} 80.2n {mid + 0.5 * unit}
+ 81.2n {mid + 10 * unit} 120.2n {mid + 10 * unit} 121.2n {mid - 0.5 * unit})
vinn sinn 0 pwl(0 {mid + 0.5 * unit} 1n {mid + 0.5 * unit} 2n {mid + 10 * unit}
+ 40.2n {mid + 10 * unit} 41.2n {mid - 0.5 * unit} 80.2n {mid - 0.5 * unit}
+ 81.2n {mid - 10 * unit} 120.2n {mid - 10 * unit} 121.2n {mid + 0.5 * unit})
rinp sinp outp 131
rinn sinn outn 131
cpostp outp 0 150f
cpostn outn 0 150f

* BLOCKS
xbias vdd 0 on nbias pbias vcas bias
xpre vdd 0 outp outn prep pren nbias cal preamp
xlatch vdd 0 prep pren clk dec strongarm
xload dec 0 vdd decb ctrl_input

* WIRE LOADS
* as in rx
cwnb nbias 0 20f
cwpp prep 0 3f
cwpn pren 0 3f

* CONTROLLER INPUT
* dec drives one sky130_fd_sc_hd__clkinv_1 in the mapped controller; its transistors are copied here.
.subckt ctrl_input a vss vdd y
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 vdd a y vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ctrl_input

.control
set num_threads=1
save clk dec prep pren

* GAIN TO THE LATCH INPUTS
* The operating point holds -1 unit and gives a first scale. The preamplifier is still settling
* from the +-20 unit strobes when the measured strobes rise, by about 1.5% of a unit at the slow
* corners, so a first transient reads the inputs just before them and the second runs with the
* scale that puts 1 mV there.
op
let first = v(prep) - v(pren)
if first ge 0
  echo "Error: the input does not reach the latch inputs with its sign"
  unlet first
end
let scaled = -1m * 0.116m / first
set scaled = $&scaled
alterparam unit = $scaled
reset
destroy all
tran 10p 160.5n 0 20p
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
meas tran up_pos when v(clk)=$&half rise=2
meas tran up_neg when v(clk)=$&half rise=4
let vin = v(prep) - v(pren)
let before_pos = up_pos - 0.5n
let before_neg = up_neg - 0.5n
meas tran vin_pos find vin at=$&before_pos
meas tran vin_neg find vin at=$&before_neg
let rescaled = $scaled * 2m / (vin_pos - vin_neg)
set rescaled = $&rescaled
alterparam unit = $rescaled
reset
destroy all

tran 10p 160.5n 0 20p
meas tran vsup find v(vdd) at=1n
let half = vsup / 2

* STROBES AT +1 AND -1 MV
* Each figure runs from the strobe's rising edge to the last crossing of dec to its new state
* before the edge that drops the strobe, where the controller takes dec. A decision that is not on
* the right side at that edge gives the whole window, so the row fails.
meas tran up_pos when v(clk)=$&half rise=2
meas tran down_pos when v(clk)=$&half fall=2
meas tran end_pos find v(dec) at=$&down_pos
if end_pos gt half
  meas tran cross_pos when v(dec)=$&half rise=last from=$&up_pos to=$&down_pos
  let decide_pos_ns = (cross_pos - up_pos) * 1e9
else
  echo "no decision within 20 ns at +1 mV"
  let decide_pos_ns = (down_pos - up_pos) * 1e9
end
meas tran up_neg when v(clk)=$&half rise=4
meas tran down_neg when v(clk)=$&half fall=4
meas tran end_neg find v(dec) at=$&down_neg
if end_neg lt half
  meas tran cross_neg when v(dec)=$&half fall=last from=$&up_neg to=$&down_neg
  let decide_neg_ns = (cross_neg - up_neg) * 1e9
else
  echo "no decision within 20 ns at -1 mV"
  let decide_neg_ns = (down_neg - up_neg) * 1e9
end

* INPUTS AT THE MEASURED STROBES
let vin = v(prep) - v(pren)
let before_pos = up_pos - 0.5n
let before_neg = up_neg - 0.5n
meas tran vin_pos find vin at=$&before_pos
meas tran vin_neg find vin at=$&before_neg
let vin_pos_mv = vin_pos * 1e3
let vin_neg_mv = vin_neg * 1e3

let first = decide_pos_ns
let second = decide_neg_ns
source bench/worst.ctl
let decide_ns = worst
echo "decide_pos_ns = $&decide_pos_ns"
echo "decide_neg_ns = $&decide_neg_ns"
echo "decide_ns = $&decide_ns"
echo "vin_pos_mv = $&vin_pos_mv"
echo "vin_neg_mv = $&vin_neg_mv"
.endc
.end
