* PHOTODIODE AND INPUT NETWORK
* The photodiode current source is placed in the deck, into node anode. cdiode is the photodiode
* capacitance: 1 pF is the bench photodiode, and a real one spreads from 0.8 to 1.2 pF.
* 160 nH with Q of 30 at 400 MHz gives 13.4 ohm in series; 0.2 pF for the pad and its wiring.
.subckt frontend anode in cdiode=1p
cpd anode 0 {cdiode}
lser anode mid 160n
rser mid in 13.4
cpad in 0 0.2p
.ends frontend

* The same network with the inductor and its loss shorted.
.subckt frontend_short anode in cdiode=1p
cpd anode 0 {cdiode}
rwire anode in 1m
cpad in 0 0.2p
.ends frontend_short
