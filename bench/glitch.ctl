Larger excursion of vector response after a supply rise at trise and a fall at tfall
.control
* Gives rise_mv and fall_mv, the larger excursion from the mean of the 10 ns before trise, with
* its sign, from trise to tfall and from tfall to tend, and glitch_mv, the larger magnitude of the
* two. Its results are deleted first and its inputs on the way out, so a missed measure or a
* missing input fails the run.
unlet rise_mv fall_mv glitch_mv

* BASELINE
let tbase = trise - 10n
meas tran glitch_base avg response from=$&tbase to=$&trise
let excursion = response - glitch_base

* EXTREMES OF EACH WINDOW
meas tran rise_top max excursion from=$&trise to=$&tfall
meas tran rise_bottom min excursion from=$&trise to=$&tfall
meas tran fall_top max excursion from=$&tfall to=$&tend
meas tran fall_bottom min excursion from=$&tfall to=$&tend

* LARGER OF EACH, WITH ITS SIGN
let rise_mv = 1e3 * ((abs(rise_top) ge abs(rise_bottom)) ? rise_top : rise_bottom)
let fall_mv = 1e3 * ((abs(fall_top) ge abs(fall_bottom)) ? fall_top : fall_bottom)
let glitch_mv = (abs(rise_mv) ge abs(fall_mv)) ? abs(rise_mv) : abs(fall_mv)
unlet response trise tfall tend tbase glitch_base excursion rise_top rise_bottom fall_top fall_bottom
.endc
.end
