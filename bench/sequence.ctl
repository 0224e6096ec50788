Sequence events and final code of the last wake-up, from the supply, en, ready, fast and d5 to d0
.control
* Gives half, tenable, tready, tfast, the settled window twin to twend after ready, and code. Its
* own vectors are deleted first, so a missed measure leaves its result undefined and fails the run.
unlet half tenable tready tfast twin twend code

* SEQUENCE EVENTS
* Events are taken after the last rising edge of en, so a bench that enables twice measures the
* second wake-up and never the one that was cut short.
meas tran vsup find v(vdd) at=50n
let half = vsup/2
meas tran tenable when v(en)=$&half rise=last
meas tran tready when v(ready)=$&half rise=1 from=$&tenable
meas tran tfast when v(fast)=$&half fall=1 from=$&tenable
let twin = tready + 200n
let twend = tready + 300n

* CODE
let tcode = tready + 250n
source bench/code.ctl
let code = word
unlet vsup word
.endc
.end
