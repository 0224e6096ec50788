Transimpedance from photodiode current to differential output in both gains, inductor in place and shorted
.include ../circuit/rx.spice
.include frontend.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
von son 0 {vdd}
vcal scal 0 0
vfast sfast 0 0
vstrobe sstrobe 0 0
vhigh shigh 0 {vdd}
vlow slow 0 0
ron son on 1k
rcal scal cal 1k
rfast sfast fast 1k
rlo slow lo 1k
rlolow shigh lolow 1k
rstrobe sstrobe strobe 1k
rd5 shigh d5 1k
rd4 slow d4 1k
rd3 slow d3 1k
rd2 slow d2 1k
rd1 slow d1 1k
rd0 slow d0 1k

* RECEIVER WITH INDUCTOR
ipd 0 anode dc 0 ac 1
xfe anode in frontend
xrx vdd 0 in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec rx

* RECEIVER IN LOW GAIN WITH INDUCTOR
ipdl 0 anodel dc 0 ac 1
xfel anodel inl frontend
xrxl vdd 0 inl outpl outnl on cal fast lolow strobe d5 d4 d3 d2 d1 d0 decl rx

* RECEIVER WITH INDUCTOR SHORTED
ipds 0 anodes dc 0 ac 1
xfes anodes ins frontend_short
xrxs vdd 0 ins outps outns on cal fast lo strobe d5 d4 d3 d2 d1 d0 decs rx

.control
set num_threads=1
save outp outn outps outns outpl outnl
ac dec 100 100k 10g

* CURVES FOR THE DATASHEET
let zt_main = db(v(outp) - v(outn))
let zt_shorted = db(v(outps) - v(outns))
let zt_low = db(v(outpl) - v(outnl))
wrdata zt_curve.txt zt_main zt_shorted zt_low

* INDUCTOR IN PLACE
let gain = v(outp) - v(outn)
source bench/bandwidth.ctl
let zt_dbohm = low
let bw_mhz = cutoff / 1e6
let peaking_db = peaking

* INDUCTOR SHORTED
let gain = v(outps) - v(outns)
source bench/bandwidth.ctl
let zt_short_dbohm = low
let bw_short_mhz = cutoff / 1e6
let peaking_short_db = peaking

* LOW GAIN
let gain = v(outpl) - v(outnl)
source bench/bandwidth.ctl
let zt_low_dbohm = low
let bw_low_mhz = cutoff / 1e6
let peaking_low_db = peaking
let gain_step_db = zt_dbohm - zt_low_dbohm

echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "zt_short_dbohm = $&zt_short_dbohm"
echo "bw_short_mhz = $&bw_short_mhz"
echo "peaking_short_db = $&peaking_short_db"
echo "zt_low_dbohm = $&zt_low_dbohm"
echo "bw_low_mhz = $&bw_low_mhz"
echo "peaking_low_db = $&peaking_low_db"
echo "gain_step_db = $&gain_step_db"
.endc
.end
