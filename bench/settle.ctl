Settling time and pulse of the last wake-up, from outp, outn and the pulse time
.control
* Needs half, tenable, tready and twend from sequence.ctl, vdiff and vcal from offset.ctl, and
* tpulse, the start of the 10 uA pulse. Gives tsettled and vpk. Its results are deleted first,
* so a missed measure leaves them undefined and fails the run.
unlet tsettled vpk

* WINDOW BEFORE THE PULSE
* vcal is deleted as well when the pulse falls into its window, so that no figure is built on it.
if twend gt tpulse
  echo "Error: ready at $&tready s leaves no settled window before the pulse"
  unlet vcal
else
  let tfrom = tenable
  let tto = tpulse
  source bench/within.ctl
  let tsettled = tback
  let tpk = tpulse + 15n
  let tpkend = tpulse + 20n
  meas tran vpk avg vdiff from=$&tpk to=$&tpkend
  unlet tback tpk tpkend
end
.endc
.end
