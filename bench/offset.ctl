Calibrated and raw offset of outp - outn in the windows of the last wake-up
.control
* Needs tready, tfast, twin and twend from sequence.ctl. Gives vdiff, vcal (mean from twin to
* twend) and vraw (mean over the last 100 ns before the search, at code 32 with the half-unit
* sink on). Its results are deleted first, so a missed measure fails the run.
unlet vdiff vcal vraw

* RAW WINDOW
* The search starts 200 ns after fast falls. A window that reaches ready would take trial codes.
let trawin = tfast + 100n
let trawend = tfast + 200n
if trawend gt tready
  echo "Error: the raw window ends after ready"
else
  let vdiff = v(outp) - v(outn)
  meas tran vcal avg vdiff from=$&twin to=$&twend
  meas tran vraw avg vdiff from=$&trawin to=$&trawend
end
unlet trawin trawend
.endc
.end
