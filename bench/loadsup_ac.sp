Corner frequency from vdd to vddl and drop of the TIA load supply

* SUPPLY
vsup vdd 0 dc {vdd} ac 1
xsup vdd 0 vddl loadsup

* TIA LOADS
* Both 1.66 kohm loads in parallel, to out held at its 1.2 V level
vout out 0 1.2
rload vddl out 830

.control
set num_threads=1
save vdd vddl
* The drop is kept in a variable, since the AC analysis hides the operating point's vectors.
* A missed measure leaves its vector unset and voids the run.
unset drop
unlet low corner_f

op
let drop_mv = (v(vdd) - v(vddl)) * 1000
set drop = $&drop_mv

ac dec 100 10k 10g
let level = db(v(vddl) / v(vdd))
meas ac low find level at=10e3
let cut = low - 3
meas ac corner_f when level=cut fall=1
let corner_mhz = corner_f / 1e6
echo "corner_mhz = $&corner_mhz"
echo "drop_mv = $drop"
.endc
.end
