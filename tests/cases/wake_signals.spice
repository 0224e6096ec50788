* KNOWN WAKE-UP
* en crosses half supply at 100.1 ns and fast at 1.2001 us, and the code is 44 (101100). The deck
* sets tready, the rise of ready, and drives outp against outn at 0.9 V.
vvdd vdd 0 1.8
ven en 0 pwl(0 0 100n 0 100.2n 1.8)
vfast fast 0 pwl(0 1.8 1.2u 1.8 1.2002u 0)
vready ready 0 pwl(0 0 {tready} 0 {tready+200p} 1.8)
vd5 d5 0 1.8
vd4 d4 0 0
vd3 d3 0 1.8
vd2 d2 0 1.8
vd1 d1 0 0
vd0 d0 0 0
voutn outn 0 0.9
