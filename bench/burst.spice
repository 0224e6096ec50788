* RECEIVER WITH ITS CALIBRATION LOGIC
* The deck drives en_drive and gain_drive and places the photodiode source into anode. KLU
* solves these long transients about 5% faster than the default solver. No deck that includes
* this file runs .noise, which KLU breaks.
.options klu
vsupply vdd 0 {vdd}

* CLOCK, RESET AND ENABLE LOAD
* 50 MHz with 200 ps edges through 1 kohm, as a chip-level driver would deliver them.
vclk clk_drive 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_drive clk 1k
cclk clk 0 5f
vrst rst_drive 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_drive rst_n 1k
crst rst_n 0 5f
ren en_drive en 1k
cen en 0 5f
rgain gain_drive gain_lo 1k
cgain gain_lo 0 5f

xctrl clk rst_n en gain_lo dec on cal fast lo strobe d5 d4 d3 d2 d1 d0 ready ctrl
xrx vdd 0 in outp outn on cal fast lo strobe d5 d4 d3 d2 d1 d0 dec rx
xfront anode in frontend
