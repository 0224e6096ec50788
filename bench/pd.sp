Power-down supply current of the whole receiver, enable low with the 50 MHz clock running
* The enable edge is placed after the end of the run, so en stays low throughout. rx_ctrl is
* simulated as transistors in the kit's standard cells.
.param tenable=10u
.include ../circuit/rx.spice
.include frontend.spice
.include ctrl_cells.spice
.include burst.spice

* ENABLE LOW, DARK, THEN 18 UA OF LIGHT
ven en_drive 0 pwl(0 0 {tenable} 0 {tenable+200p} {vdd})
vgain gain_drive 0 0
ipd 0 anode pwl(0 0 1.5u 0 1.51u 18u)

.control
set num_threads=1
save v(on) v(clk) v(in) i(vsupply) i(v.xctrl.vlogic)
tran 200p 2u
meas tran isup avg i(vsupply) from=1u to=1.5u
meas tran ilogic avg i(v.xctrl.vlogic) from=1u to=1.5u
meas tran onmax max v(on) from=1u to=2u
meas tran clkswing pp v(clk) from=1u to=1.5u
meas tran inlight max v(in) from=1.8u to=2u
let idd_ua = -(isup+ilogic)*1e6
let idd_logic_ua = -ilogic*1e6
let on_max_v = onmax
let clk_swing_v = clkswing
echo "idd_ua = $&idd_ua"
echo "idd_logic_ua = $&idd_logic_ua"
echo "on_max_v = $&on_max_v"
echo "clk_swing_v = $&clk_swing_v"
let in_light_v = inlight
echo "in_light_v = $&in_light_v"
.endc
.end
