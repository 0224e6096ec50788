Transimpedance from photodiode current to differential output, inductor in place and shorted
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

* RECEIVER WITH INDUCTOR SHORTED
ipds 0 anodes dc 0 ac 1
xfes anodes ins frontend_short
xrxs vdd 0 ins outps outns on cal fast lo strobe d5 d4 d3 d2 d1 d0 decs rx

.control
set num_threads=1
save outp outn outps outns
ac dec 100 100k 10g

* CURVES FOR THE DATASHEET
let zt_main = db(v(outp) - v(outn))
let zt_shorted = db(v(outps) - v(outns))
wrdata zt_curve.txt zt_main zt_shorted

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

echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "zt_short_dbohm = $&zt_short_dbohm"
echo "bw_short_mhz = $&bw_short_mhz"
echo "peaking_short_db = $&peaking_short_db"
.endc
.end
