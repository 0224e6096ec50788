Input-referred noise current of the receiver in both gains, inductor in place and shorted, DAC at code 40, photodiode of 1 and 1.2 pF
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
rd3 shigh d3 1k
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

* PHOTODIODE OF 1.2 PF WITH INDUCTOR
ipd12 0 anode12 dc 0 ac 1
xfe12 anode12 in12 frontend cdiode=1.2p
xrx12 vdd 0 in12 outp12 outn12 on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec12 rx

* RECEIVER WITH INDUCTOR SHORTED
ipds 0 anodes dc 0 ac 1
xfes anodes ins frontend_short
xrxs vdd 0 ins outps outns on cal fast lo strobe d5 d4 d3 d2 d1 d0 decs rx

.control
set num_threads=1

* INTEGRATED NOISE
noise v(outp,outn) ipd dec 50 10k 250meg
let total = inoise_total * 1e9
set irn = "$&total"
noise v(outps,outns) ipds dec 50 10k 250meg
let total = inoise_total * 1e9
set irn_short = "$&total"
noise v(outpl,outnl) ipdl dec 50 10k 250meg
let total = inoise_total * 1e9
set irn_low = "$&total"
noise v(outp12,outn12) ipd12 dec 50 10k 250meg
let total = inoise_total * 1e9
set irn_12p = "$&total"

* DENSITY CURVES FOR THE DATASHEET
setplot noise3
let density = noise1.inoise_spectrum
let density_low = noise5.inoise_spectrum
wrdata noise_density.txt density inoise_spectrum density_low

* DENSITY AT THE BAND EDGE
noise v(outp,outn) ipd lin 1 250meg 250meg
let top = inoise_spectrum
set top = "$&top"
noise v(outps,outns) ipds lin 1 250meg 250meg
let top = inoise_spectrum
set top_short = "$&top"
let match = 20 * log10($top_short / $top)

echo "irn_na = $irn"
echo "irn_short_na = $irn_short"
echo "irn_low_na = $irn_low"
echo "irn_12p_na = $irn_12p"
echo "match_db = $&match"
.endc
.end
