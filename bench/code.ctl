Code on d5 to d0 at time tcode, each bit against the threshold in half
.control
* Gives word. It is deleted first and tcode on the way out, so a missing bit or time fails the run.
unlet word
meas tran c5 find v(d5) at=$&tcode
meas tran c4 find v(d4) at=$&tcode
meas tran c3 find v(d3) at=$&tcode
meas tran c2 find v(d2) at=$&tcode
meas tran c1 find v(d1) at=$&tcode
meas tran c0 find v(d0) at=$&tcode
let word = 32*(c5 gt half) + 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
unlet tcode c5 c4 c3 c2 c1 c0
.endc
.end
