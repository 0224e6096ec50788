Transimpedance bandwidth in both gains and input-referred noise in high gain against photodiode capacitance from 0.5 to 1.5 pF, inductor in place
.include ../circuit/rx.spice
.include frontend.spice

.param photodiode=1p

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
rd3n shigh d3n 1k
rd2 slow d2 1k
rd1 slow d1 1k
rd0 slow d0 1k

* HIGH GAIN, DAC AT CODE 32 AS IN THE AC BENCH
ipd 0 anode dc 0 ac 1
xfe anode in frontend cdiode={photodiode}
xrx vdd 0 in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec rx

* LOW GAIN
ipdl 0 anodel dc 0 ac 1
xfel anodel inl frontend cdiode={photodiode}
xrxl vdd 0 inl outpl outnl on cal fast lolow strobe d5 d4 d3 d2 d1 d0 decl rx

* HIGH GAIN FOR NOISE, DAC AT CODE 40 AS IN THE NOISE BENCH
ipdn 0 anoden dc 0 ac 1
xfen anoden inn frontend cdiode={photodiode}
xrxn vdd 0 inn outpn outnn on cal fast lo strobe d5 d4 d3n d2 d1 d0 decn rx

.control
set num_threads=1
save outp outn outpl outnl outpn outnn

* SWEEP OF THE PHOTODIODE
* The bandwidth is measured after the sweep, on the ac plot that each pass leaves behind, because
* sourcing bandwidth.ctl loads it as a circuit of its own and a later reset would reload that one.
* The loop counter lives in the const plot, which every plot can read.
set acplots = ( )
let tenths = 5
while tenths le 15
  setplot const
  let whole = floor(tenths / 10)
  let part = tenths - 10 * whole
  let capacitance = tenths * 1e-13
  alterparam photodiode = $&capacitance
  reset

  ac dec 100 100k 10g
  set acplots = ( $acplots $curplot )

  noise v(outpn,outnn) ipdn dec 50 10k 250meg
  let total = inoise_total * 1e9
  echo "irn_{$&whole}p{$&part}_na = $&total"

  setplot const
  let tenths = tenths + 1
end

* BANDWIDTH AT EACH POINT
let tenths = 5
foreach acplot $acplots
  setplot const
  let whole = floor(tenths / 10)
  let part = tenths - 10 * whole
  setplot $acplot

  let gain = v(outp) - v(outn)
  source bench/bandwidth.ctl
  let bw_high = cutoff / 1e6
  echo "bw_{$&whole}p{$&part}_mhz = $&bw_high"

  let gain = v(outpl) - v(outnl)
  source bench/bandwidth.ctl
  let bw_low = cutoff / 1e6
  echo "bw_low_{$&whole}p{$&part}_mhz = $&bw_low"

  setplot const
  let tenths = tenths + 1
end
.endc
.end
