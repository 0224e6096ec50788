Loop gain of the TIA loops by double injection in both gains, and the input impedance of both gains
.include ../circuit/rx.spice
.include frontend.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
von son 0 {vdd}
vlow slow 0 0
vhigh shigh 0 {vdd}
ron son on 1k
rcal slow cal 1k
rfast slow fast 1k
rlo slow lo 1k
rlolow shigh lolow 1k
rstrobe slow strobe 1k
rd5 shigh d5 1k
rd4 slow d4 1k
rd3 slow d3 1k
rd2 slow d2 1k
rd1 slow d1 1k
rd0 slow d0 1k

* MAIN LOOP PROBE
ipd 0 anode 0
xfe anode in frontend
xrx vdd 0 in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec fbm rfm fbd fbd rx_open
vprobe fbm rfm dc 0 ac 0
iprobe 0 rfm dc 0 ac 0

* DUMMY LOOP PROBE
ipdd 0 anoded 0
xfed anoded ind frontend
xrxd vdd 0 ind outpd outnd on cal fast lo strobe d5 d4 d3 d2 d1 d0 decd fbmd fbmd fbdd rfdd rx_open
vprobed fbdd rfdd dc 0 ac 0
iprobed 0 rfdd dc 0 ac 0

* MAIN LOOP PROBE IN LOW GAIN
ipdl 0 anodel 0
xfel anodel inl frontend
xrxl vdd 0 inl outpl outnl on cal fast lolow strobe d5 d4 d3 d2 d1 d0 decl fbml rfml fbdl fbdl rx_open
vprobel fbml rfml dc 0 ac 0
iprobel 0 rfml dc 0 ac 0

* INPUT IMPEDANCE
* The receivers alone, driven at in by a current with no photodiode network
izhigh 0 inzh dc 0 ac 1
xrxzh vdd 0 inzh outpzh outnzh on cal fast lo strobe d5 d4 d3 d2 d1 d0 deczh rx
izlow 0 inzl dc 0 ac 1
xrxzl vdd 0 inzl outpzl outnzl on cal fast lolow strobe d5 d4 d3 d2 d1 d0 deczl rx

.control
set num_threads=1
save rfm rfdd rfml inzh inzl vprobe#branch vprobed#branch vprobel#branch

* voltage injection, then current injection
alter vprobe acmag=1
alter vprobed acmag=1
alter vprobel acmag=1
ac dec 200 1meg 20g
alter vprobe acmag=0
alter vprobed acmag=0
alter vprobel acmag=0
alter iprobe acmag=1
alter iprobed acmag=1
alter iprobel acmag=1
ac dec 200 1meg 20g

* Middlebrook double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -(ac1.v(rfm) + 1) / ac1.v(rfm)
let ti = -ac2.i(vprobe) / (ac2.i(vprobe) + 1)
let tmain = (tv * ti - 1) / (tv + ti + 2)
let tvd = -(ac1.v(rfdd) + 1) / ac1.v(rfdd)
let tid = -ac2.i(vprobed) / (ac2.i(vprobed) + 1)
let tdummy = (tvd * tid - 1) / (tvd + tid + 2)
let tvl = -(ac1.v(rfml) + 1) / ac1.v(rfml)
let til = -ac2.i(vprobel) / (ac2.i(vprobel) + 1)
let tlow = (tvl * til - 1) / (tvl + til + 2)

* SMALLEST MARGIN OVER EVERY UNITY CROSSING
let loop = tmain
source bench/margin.ctl
let pm_main_deg = worst
let main_crossings = crossings
let loop = tdummy
source bench/margin.ctl
let pm_dummy_deg = worst
let dummy_crossings = crossings
let loop = tlow
source bench/margin.ctl
let pm_main_low_deg = worst
let main_low_crossings = crossings

* INPUT IMPEDANCE AT THE INDUCTOR'S RESONANCE
* 160 nH with the 1 pF photodiode resonate at 398 MHz, where the input impedance damps them.
let zhigh = mag(ac1.v(inzh))
let zlow = mag(ac1.v(inzl))
meas ac zin_high find zhigh at=398e6
meas ac zin_low find zlow at=398e6
let zin_ratio = zin_low / zin_high

echo "pm_main_deg = $&pm_main_deg"
echo "pm_dummy_deg = $&pm_dummy_deg"
echo "pm_main_low_deg = $&pm_main_low_deg"
echo "zin_high_ohm = $&zin_high"
echo "zin_low_ohm = $&zin_low"
echo "zin_ratio = $&zin_ratio"
echo "main_crossings = $&main_crossings"
echo "main_low_crossings = $&main_low_crossings"
echo "dummy_crossings = $&dummy_crossings"
.endc
.end
