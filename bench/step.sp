Differential output for photodiode pulses of 20 ns with 200 ps edges, 10 uA in high gain, 40 and 4 uA in low gain, photodiode of 1, 0.8 and 1.2 pF
.include ../circuit/rx.spice
.include frontend.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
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

* RECEIVER AND PULSE
* fast is held high for the first 15 ns so that ref starts settled even from a poor operating point
ipd 0 anode pulse(0 10u 30n 200p 200p 20n 200n)
xfe anode in frontend
xrx vdd 0 in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec rx

* LOW GAIN, FULL SCALE AND A TENTH OF IT
ipdf 0 anodef pulse(0 40u 30n 200p 200p 20n 200n)
xfef anodef inf frontend
xrxf vdd 0 inf outpf outnf on cal fast lolow strobe d5 d4 d3 d2 d1 d0 decf rx
ipdt 0 anodet pulse(0 4u 30n 200p 200p 20n 200n)
xfet anodet int frontend
xrxt vdd 0 int outpt outnt on cal fast lolow strobe d5 d4 d3 d2 d1 d0 dect rx

* PHOTODIODE OF 0.8 PF, 10 UA IN HIGH GAIN AND 40 UA IN LOW GAIN
ipd08 0 anode08 pulse(0 10u 30n 200p 200p 20n 200n)
xfe08 anode08 in08 frontend cdiode=0.8p
xrx08 vdd 0 in08 outp08 outn08 on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec08 rx
ipdf08 0 anodef08 pulse(0 40u 30n 200p 200p 20n 200n)
xfef08 anodef08 inf08 frontend cdiode=0.8p
xrxf08 vdd 0 inf08 outpf08 outnf08 on cal fast lolow strobe d5 d4 d3 d2 d1 d0 decf08 rx

* PHOTODIODE OF 1.2 PF, 10 UA IN HIGH GAIN AND 40 UA IN LOW GAIN
ipd12 0 anode12 pulse(0 10u 30n 200p 200p 20n 200n)
xfe12 anode12 in12 frontend cdiode=1.2p
xrx12 vdd 0 in12 outp12 outn12 on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec12 rx
ipdf12 0 anodef12 pulse(0 40u 30n 200p 200p 20n 200n)
xfef12 anodef12 inf12 frontend cdiode=1.2p
xrxf12 vdd 0 inf12 outpf12 outnf12 on cal fast lolow strobe d5 d4 d3 d2 d1 d0 decf12 rx

.control
set num_threads=1
save outp outn outpf outnf outpt outnt outp08 outn08 outpf08 outnf08 outp12 outn12 outpf12 outnf12
tran 5p 60n 0 20p

let response = v(outp) - v(outn)
let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
let overshoot_pct = overshoot
let settled_mv = 1000 * (settled - base)

* LOW GAIN
let response = v(outpf) - v(outnf)
let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
let overshoot_low_pct = overshoot
let full = settled - base
let response = v(outpt) - v(outnt)
let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
let tenth = settled - base
let settled_low_mv = 1000 * full
let linearity_low_db = 20 * log10(full / (10 * tenth))

* PHOTODIODE OF 0.8 PF
let response = v(outp08) - v(outn08)
let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
let overshoot_08p_pct = overshoot
let response = v(outpf08) - v(outnf08)
let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
let overshoot_low_08p_pct = overshoot

* PHOTODIODE OF 1.2 PF
let response = v(outp12) - v(outn12)
let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
let overshoot_12p_pct = overshoot
let response = v(outpf12) - v(outnf12)
let tonset = 30n
let tend = 50n
source bench/overshoot.ctl
let overshoot_low_12p_pct = overshoot

echo "overshoot_pct = $&overshoot_pct"
echo "settled_mv = $&settled_mv"
echo "overshoot_low_pct = $&overshoot_low_pct"
echo "settled_low_mv = $&settled_low_mv"
echo "linearity_low_db = $&linearity_low_db"
echo "overshoot_08p_pct = $&overshoot_08p_pct"
echo "overshoot_low_08p_pct = $&overshoot_low_08p_pct"
echo "overshoot_12p_pct = $&overshoot_12p_pct"
echo "overshoot_low_12p_pct = $&overshoot_low_12p_pct"
.endc
.end
