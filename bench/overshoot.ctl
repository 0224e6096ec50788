Overshoot of the pulse response in vector response, for a pulse from tonset to tend
.control
* Gives base (mean over the 10 ns before tonset), settled (mean over the 5 ns before tend), peak
* (largest value from tonset to tend) and overshoot in percent of the settled step. Its results
* are deleted first and its inputs on the way out, so a missed measure or a missing input fails
* the run.
unlet base settled peak overshoot

* WINDOWS
let tbase = tonset - 10n
let tflat = tend - 5n
meas tran base avg response from=$&tbase to=$&tonset
meas tran settled avg response from=$&tflat to=$&tend
meas tran peak max response from=$&tonset to=$&tend

* OVERSHOOT
let overshoot = 100 * (peak - settled) / (settled - base)
unlet response tonset tend tbase tflat
.endc
.end
