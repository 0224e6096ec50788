Transimpedance from photodiode current to differential output in both gains, inductor in place and shorted, photodiode of 1, 0.8 and 1.2 pF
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

* PHOTODIODE RANGE, BOTH GAINS, INDUCTOR IN PLACE
ipd08 0 anode08 dc 0 ac 1
xfe08 anode08 in08 frontend cdiode=0.8p
xrx08 vdd 0 in08 outp08 outn08 on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec08 rx
ipd12 0 anode12 dc 0 ac 1
xfe12 anode12 in12 frontend cdiode=1.2p
xrx12 vdd 0 in12 outp12 outn12 on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec12 rx
ipdl08 0 anodel08 dc 0 ac 1
xfel08 anodel08 inl08 frontend cdiode=0.8p
xrxl08 vdd 0 inl08 outpl08 outnl08 on cal fast lolow strobe d5 d4 d3 d2 d1 d0 decl08 rx
ipdl12 0 anodel12 dc 0 ac 1
xfel12 anodel12 inl12 frontend cdiode=1.2p
xrxl12 vdd 0 inl12 outpl12 outnl12 on cal fast lolow strobe d5 d4 d3 d2 d1 d0 decl12 rx

* RECEIVER WITH INDUCTOR SHORTED
ipds 0 anodes dc 0 ac 1
xfes anodes ins frontend_short
xrxs vdd 0 ins outps outns on cal fast lo strobe d5 d4 d3 d2 d1 d0 decs rx

.control
set num_threads=1
save outp outn outps outns outpl outnl outp08 outn08 outp12 outn12 outpl08 outnl08 outpl12 outnl12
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

* PHOTODIODE RANGE
let gain = v(outp08) - v(outn08)
source bench/bandwidth.ctl
let bw_08p_mhz = cutoff / 1e6
let peaking_08p_db = peaking
let gain = v(outp12) - v(outn12)
source bench/bandwidth.ctl
let bw_12p_mhz = cutoff / 1e6
let peaking_12p_db = peaking
let gain = v(outpl08) - v(outnl08)
source bench/bandwidth.ctl
let bw_low_08p_mhz = cutoff / 1e6
let peaking_low_08p_db = peaking
let gain = v(outpl12) - v(outnl12)
source bench/bandwidth.ctl
let bw_low_12p_mhz = cutoff / 1e6
let peaking_low_12p_db = peaking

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
echo "bw_08p_mhz = $&bw_08p_mhz"
echo "bw_12p_mhz = $&bw_12p_mhz"
echo "bw_low_08p_mhz = $&bw_low_08p_mhz"
echo "bw_low_12p_mhz = $&bw_low_12p_mhz"
echo "peaking_08p_db = $&peaking_08p_db"
echo "peaking_12p_db = $&peaking_12p_db"
echo "peaking_low_08p_db = $&peaking_low_08p_db"
echo "peaking_low_12p_db = $&peaking_low_12p_db"
.endc
.end
