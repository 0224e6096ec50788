Supply rejection of the receiver in both gains, and its output for 20 mV supply steps with 1 ns edges
.include ../circuit/rx.spice
.include frontend.spice

* SUPPLY AND CONTROLS
* The supply steps up by 20 mV at 100 ns and back at 200 ns, each in 1 ns. fast is held high for
* the first 15 ns so that ref starts settled, and the code is 32, where the wake bench ends at
* tt, ss_hot and ff_hot (33 at ss_cold).
vsup vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 100n {vdd} 101n {vdd+20m} 200n {vdd+20m} 201n {vdd})
von son 0 {vdd}
vfast sfast 0 pwl(0 {vdd} 15n {vdd} 15.2n 0)
vlow slow 0 0
vhigh shigh 0 {vdd}
ron son on 1k
rcal slow cal 1k
rfast sfast fast 1k
rlo slow lo 1k
rlolow shigh lolow 1k
rstrobe slow strobe 1k
rd5 shigh d5 1k
rd4 slow d4 1k
rd3 slow d3 1k
rd2 slow d2 1k
rd1 slow d1 1k
rd0 slow d0 1k

* RECEIVERS, DARK, IN BOTH GAINS
ipd 0 anode 0
xfe anode in frontend
xrx vdd 0 in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec rx
ipdl 0 anodel 0
xfel anodel inl frontend
xrxl vdd 0 inl outpl outnl on cal fast lolow strobe d5 d4 d3 d2 d1 d0 decl rx

.control
set num_threads=1
save outp outn outpl outnl

* REJECTION
* Supply to differential output in both gains
ac dec 20 1k 1g
let psr = db(v(outp) - v(outn))
let psr_low = db(v(outpl) - v(outnl))
wrdata supply_curve.txt psr psr_low
meas ac psr_1m find psr at=1e6
meas ac psr_100m find psr at=100e6
meas ac psr_peak max psr
meas ac psr_low_1m find psr_low at=1e6
meas ac psr_low_100m find psr_low at=100e6
meas ac psr_low_peak max psr_low
echo "psr_1m_db = $&psr_1m"
echo "psr_100m_db = $&psr_100m"
echo "psr_peak_db = $&psr_peak"
echo "psr_low_1m_db = $&psr_low_1m"
echo "psr_low_100m_db = $&psr_low_100m"
echo "psr_low_peak_db = $&psr_low_peak"

* STEPS
* 50 ps steps resolve the 1 ns edges; 20 ps moved the glitch by 0.2% and took 2.3 times longer.
tran 10p 300n 0 50p
let diff = v(outp) - v(outn)
let diff_low = v(outpl) - v(outnl)
meas tran before avg diff from=90n to=100n
meas tran before_low avg diff_low from=90n to=100n
let glitch = diff - before
let glitch_low = diff_low - before_low
wrdata supply_step.txt glitch glitch_low

* LARGER EXCURSION OF EACH STEP
let response = diff
let trise = 100n
let tfall = 200n
let tend = 300n
source bench/glitch.ctl
let step_up_mv = rise_mv
let step_down_mv = fall_mv
let glitch_high_mv = glitch_mv

let response = diff_low
let trise = 100n
let tfall = 200n
let tend = 300n
source bench/glitch.ctl
let step_up_low_mv = rise_mv
let step_down_low_mv = fall_mv
let glitch_low_mv = glitch_mv

echo "glitch_mv = $&glitch_high_mv"
echo "glitch_low_mv = $&glitch_low_mv"
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
echo "step_up_low_mv = $&step_up_low_mv"
echo "step_down_low_mv = $&step_down_low_mv"
.endc
.end
