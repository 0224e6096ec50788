Time after which vdiff stays within 5 mV of vcal, searched from tfrom to tto
.control
* Gives tback, the last entry into the 5 mV band. vdiff must be inside the band at tto, because
* the last crossing is otherwise an exit. The result is deleted first and the window on the way
* out, so a missed measure or a missing input fails the run.
unlet tback

let err = abs(vdiff - vcal)
meas tran errend find err at=$&tto
if errend ge 5m
  echo "Error: vdiff is more than 5 mV from vcal at the end of the search"
else
  meas tran tback when err=5m cross=last from=$&tfrom to=$&tto
end
unlet err errend tfrom tto
.endc
.end
