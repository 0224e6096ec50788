.subckt ctrl clk rst_n en gain_lo dec on cal fast lo strobe d5 d4 d3 d2 d1 d0 ready

* LOGIC SUPPLY
* The logic has a source of its own at vdd, so the deck can read its share of the current.
vlogic vlogic 0 {vdd}

* RX_CTRL IN STANDARD CELLS
xcells vlogic 0 clk rst_n en gain_lo dec on cal fast lo strobe d5 d4 d3 d2 d1 d0 ready rx_ctrl

.ends ctrl

* Built by make from rtl/rx_ctrl.sv. Signoff replaces $ROOT with the project's root.
.include $ROOT/build/synth/rx_ctrl_cells.spice
