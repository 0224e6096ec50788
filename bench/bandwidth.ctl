Transimpedance at 1 MHz, first -3 dB crossing and peaking of the complex response in vector gain
.control
* Gives low (dB at 1 MHz), cutoff (Hz) and peaking (dB, never below 0). Its results are deleted
* first and its input on the way out, so a missed measure or a missing input fails the run.
unlet low cutoff peaking

* LOW-FREQUENCY VALUE
let level = db(gain)
meas ac low find level at=1e6

* FIRST -3 DB CROSSING
* The first crossing is taken, so a dip between the two resonances counts even where the
* response comes back above the cut later.
let cut = low - 3
meas ac cutoff when level=cut fall=1

* PEAKING
meas ac top max level from=1e6
let peaking = top - low
if peaking lt 0
  let peaking = 0
end
unlet gain level cut top
.endc
.end
