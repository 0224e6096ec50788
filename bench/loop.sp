Loop gain of the main and dummy TIA loops by double injection, smallest margin over every unity crossing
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

.control
set num_threads=1
save rfm rfdd vprobe#branch vprobed#branch

* voltage injection, then current injection
alter vprobe acmag=1
alter vprobed acmag=1
ac dec 200 1meg 20g
alter vprobe acmag=0
alter vprobed acmag=0
alter iprobe acmag=1
alter iprobed acmag=1
ac dec 200 1meg 20g

* Middlebrook double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -(ac1.v(rfm) + 1) / ac1.v(rfm)
let ti = -ac2.i(vprobe) / (ac2.i(vprobe) + 1)
let tmain = (tv * ti - 1) / (tv + ti + 2)
let tvd = -(ac1.v(rfdd) + 1) / ac1.v(rfdd)
let tid = -ac2.i(vprobed) / (ac2.i(vprobed) + 1)
let tdummy = (tvd * tid - 1) / (tvd + tid + 2)

* SMALLEST MARGIN OVER EVERY UNITY CROSSING
let loop = tmain
source bench/margin.ctl
let pm_main_deg = worst
let main_crossings = crossings
let loop = tdummy
source bench/margin.ctl
let pm_dummy_deg = worst
let dummy_crossings = crossings

echo "pm_main_deg = $&pm_main_deg"
echo "pm_dummy_deg = $&pm_dummy_deg"
echo "main_crossings = $&main_crossings"
echo "dummy_crossings = $&dummy_crossings"
.endc
.end
