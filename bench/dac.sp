DAC transfer with the bias block in both gains, output held at the TIA input level, codes 0 to 63
.param vin=0.62
.include ../circuit/bias.spice
.include ../circuit/dac.spice

* SUPPLY AND CONTROLS
* The code is swept as a voltage and split into bits by the sources below.
vsup vdd 0 {vdd}
von on 0 {vdd}
vcal cal 0 0
vlo lo 0 0
vcode code 0 0
bd0 d0 0 v={vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bd1 d1 0 v={vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2 0 v={vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3 0 v={vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4 0 v={vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 d5 0 v={vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

* BLOCKS
* out is held at the TIA input level, 0.55 to 0.67 V over the corners
xbias vdd 0 on nbias pbias vcas bias
xdac vdd 0 out pbias nbias on cal lo d5 d4 d3 d2 d1 d0 dac
vout out 0 {vin}

.control
set num_threads=1
save i(vout) vdd

* Every analysis starts from an empty set of plots and every figure is taken from it, so a
* missed analysis leaves no stale vector behind and fails the run.

* HIGH GAIN TRANSFER
destroy all
dc vcode 0 63 1
let current = i(vout) * 1e6
let points = length(current)
if points ne 64
  echo "Error: the high-gain transfer has $&points points"
  unlet current
end
let step = current[1,63] - current[0,62]
let lsb = (current[63] - current[0]) / 63
let dnl = abs(step / lsb - 1)
let dac_sink_ua = -current[0]
let dac_source_ua = current[63]
let dac_lsb_ua = lsb
let dac_dnl_lsb = vecmax(dnl)
let dac_min_step_ua = vecmin(step)
echo "dac_sink_ua = $&dac_sink_ua"
echo "dac_source_ua = $&dac_source_ua"
echo "dac_lsb_ua = $&dac_lsb_ua"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_min_step_ua = $&dac_min_step_ua"
let middle = current[32]
let high = v(vdd)[0]
set middle = $&middle
set high = $&high
set sink = $&dac_sink_ua
set source = $&dac_source_ua

* HIGH GAIN OUTPUT RANGE
* Both full-scale currents across 0.5 to 0.75 V at out, which covers the TIA input over the
* corners, as a share of their value at the TIA level
alter vcode dc = 0
destroy all
dc vout 0.5 0.75 0.01
let range = i(vout) * 1e6
let points = length(range)
if points ne 26
  echo "Error: the high-gain sink range has $&points points"
  unlet range
end
let sinkrange = 100 * (vecmax(range) - vecmin(range)) / $sink
echo "dac_sink_range_pct = $&sinkrange"
alter vcode dc = 63
destroy all
dc vout 0.5 0.75 0.01
let range = i(vout) * 1e6
let points = length(range)
if points ne 26
  echo "Error: the high-gain source range has $&points points"
  unlet range
end
let sourcerange = 100 * (vecmax(range) - vecmin(range)) / $source
echo "dac_source_range_pct = $&sourcerange"

* HIGH GAIN HALF UNIT
alter vcal dc = $high
destroy all
dc vcode 32 32 1
let half = i(vout) * 1e6
if length(half) ne 1
  echo "Error: the high-gain half unit has no point"
  unlet half
end
let dac_half_ua = $middle - half
echo "dac_half_ua = $&dac_half_ua"

* LOW GAIN TRANSFER
alter vcal dc = 0
alter vlo dc = $high
destroy all
dc vcode 0 63 1
let current = i(vout) * 1e6
let points = length(current)
if points ne 64
  echo "Error: the low-gain transfer has $&points points"
  unlet current
end
let step = current[1,63] - current[0,62]
let lsb = (current[63] - current[0]) / 63
let dnl = abs(step / lsb - 1)
let dac_sink_low_ua = -current[0]
let dac_source_low_ua = current[63]
let dac_lsb_low_ua = lsb
let dac_dnl_low_lsb = vecmax(dnl)
let dac_min_step_low_ua = vecmin(step)
echo "dac_sink_low_ua = $&dac_sink_low_ua"
echo "dac_source_low_ua = $&dac_source_low_ua"
echo "dac_lsb_low_ua = $&dac_lsb_low_ua"
echo "dac_dnl_low_lsb = $&dac_dnl_low_lsb"
echo "dac_min_step_low_ua = $&dac_min_step_low_ua"
let middle = current[32]
set middle = $&middle
set sink = $&dac_sink_low_ua
set source = $&dac_source_low_ua

* LOW GAIN OUTPUT RANGE
alter vcode dc = 0
destroy all
dc vout 0.5 0.75 0.01
let range = i(vout) * 1e6
let points = length(range)
if points ne 26
  echo "Error: the low-gain sink range has $&points points"
  unlet range
end
let sinkrange = 100 * (vecmax(range) - vecmin(range)) / $sink
echo "dac_sink_range_low_pct = $&sinkrange"
alter vcode dc = 63
destroy all
dc vout 0.5 0.75 0.01
let range = i(vout) * 1e6
let points = length(range)
if points ne 26
  echo "Error: the low-gain source range has $&points points"
  unlet range
end
let sourcerange = 100 * (vecmax(range) - vecmin(range)) / $source
echo "dac_source_range_low_pct = $&sourcerange"

* LOW GAIN HALF UNIT
alter vcal dc = $high
destroy all
dc vcode 32 32 1
let half = i(vout) * 1e6
if length(half) ne 1
  echo "Error: the low-gain half unit has no point"
  unlet half
end
let dac_half_low_ua = $middle - half
echo "dac_half_low_ua = $&dac_half_low_ua"
.endc
.end
