Calibrated output, settling time and pulse of a wake-up, from outp, outn, en and the pulse time
.control
* Needs half, tready, twin and twend from sequence.ctl, and tpulse, the start of the 10 uA
* pulse. Gives tenable, vdiff, vcal, tsettled and vpk. Its results are deleted first, so a
* missed measure leaves them undefined and fails the run.
unlet tenable vcal tsettled vpk

* ENABLE AND WINDOW
meas tran tenable when v(en)=$&half rise=1
if twend gt tpulse
  echo "ready at $&tready s leaves no settled window before the pulse"
  meas tran window_missed find v(outp) at=-1
end

* CALIBRATED OUTPUT AND SETTLING
let vdiff = v(outp) - v(outn)
meas tran vcal avg vdiff from=$&twin to=$&twend
let err = abs(vdiff - vcal)
meas tran tsettled when err=5m cross=last from=$&tenable to=$&tpulse

* PULSE
let tpk = tpulse + 15n
let tpkend = tpulse + 20n
meas tran vpk avg vdiff from=$&tpk to=$&tpkend
unlet err tpk tpkend
.endc
.end
