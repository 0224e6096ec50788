Post-amplifier bandwidth from sig - ref to outp - outn in high gain, comparator on the outputs
.include ../circuit/bias.spice
.include ../circuit/preamp.spice
.include ../circuit/strongarm.spice

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
von son 0 {vdd}
vlow slow 0 0
ron son on 1k
rlo slow lo 1k
rcalon son calon 1k
rcaloff slow caloff 1k
rstrobe slow strobe 1k

* INPUTS
* Balanced drive at the two ends of the TIA output level over the corners. Each side goes
* through 1.6 kohm, which out presents near 1 GHz, above the TIA loop bandwidth.
.param cm_low = 1.05
.param cm_high = 1.45
vcml cml 0 {cm_low}
vcmh cmh 0 {cm_high}
vsigl sigsl cml dc 0 ac 0.5
vrefl refsl cml dc 0 ac 0.5 180
vsigh sigsh cmh dc 0 ac 0.5
vrefh refsh cmh dc 0 ac 0.5 180
rsigl sigsl sigl 1.6k
rrefl refsl refl 1.6k
rsigh sigsh sigh 1.6k
rrefh refsh refh 1.6k
vsigl2 sigsl2 cml dc 0 ac 0.5
vrefl2 refsl2 cml dc 0 ac 0.5 180
vsigh2 sigsh2 cmh dc 0 ac 0.5
vrefh2 refsh2 cmh dc 0 ac 0.5 180
rsigl2 sigsl2 sigl2 1.6k
rrefl2 refsl2 refl2 1.6k
rsigh2 sigsh2 sigh2 1.6k
rrefh2 refsh2 refh2 1.6k

* BIAS
xbias vdd 0 on nbias pbias vcas bias

* COMPARATOR ENABLED, LOW AND HIGH COMMON MODE
xpostlon vdd 0 sigl refl outplon outnlon nbias on lo postamp
xprelon vdd 0 outplon outnlon preplon prenlon nbias calon preamp
xlatchlon vdd 0 preplon prenlon strobe declon strongarm
xposthon vdd 0 sigh refh outphon outnhon nbias on lo postamp
xprehon vdd 0 outphon outnhon prephon prenhon nbias calon preamp
xlatchhon vdd 0 prephon prenhon strobe dechon strongarm

* COMPARATOR DISABLED, AS WHILE THE RECEIVER RUNS
xpostloff vdd 0 sigl2 refl2 outploff outnloff nbias on lo postamp
xpreloff vdd 0 outploff outnloff preploff prenloff nbias caloff preamp
xlatchloff vdd 0 preploff prenloff strobe decloff strongarm
xposthoff vdd 0 sigh2 refh2 outphoff outnhoff nbias on lo postamp
xprehoff vdd 0 outphoff outnhoff prephoff prenhoff nbias caloff preamp
xlatchhoff vdd 0 prephoff prenhoff strobe dechoff strongarm

.control
set num_threads=1
save outplon outnlon outphon outnhon outploff outnloff outphoff outnhoff
ac dec 100 1meg 100g

let gain = v(outplon) - v(outnlon)
source bench/bandwidth.ctl
let gain_cml_db = low
let bw_cml_on_mhz = cutoff / 1e6

let gain = v(outphon) - v(outnhon)
source bench/bandwidth.ctl
let gain_cmh_db = low
let bw_cmh_on_mhz = cutoff / 1e6

let gain = v(outploff) - v(outnloff)
source bench/bandwidth.ctl
let bw_cml_off_mhz = cutoff / 1e6

let gain = v(outphoff) - v(outnhoff)
source bench/bandwidth.ctl
let bw_cmh_off_mhz = cutoff / 1e6

* LOWEST OF THE FOUR
let bw_mhz = bw_cml_on_mhz
if bw_cmh_on_mhz lt bw_mhz
  let bw_mhz = bw_cmh_on_mhz
end
if bw_cml_off_mhz lt bw_mhz
  let bw_mhz = bw_cml_off_mhz
end
if bw_cmh_off_mhz lt bw_mhz
  let bw_mhz = bw_cmh_off_mhz
end

echo "gain_cml_db = $&gain_cml_db"
echo "gain_cmh_db = $&gain_cmh_db"
echo "bw_cml_on_mhz = $&bw_cml_on_mhz"
echo "bw_cmh_on_mhz = $&bw_cmh_on_mhz"
echo "bw_cml_off_mhz = $&bw_cml_off_mhz"
echo "bw_cmh_off_mhz = $&bw_cmh_off_mhz"
echo "bw_mhz = $&bw_mhz"
.endc
.end
