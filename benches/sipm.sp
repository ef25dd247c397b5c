* SiPM equivalent circuit, 1.3 mm device with 100 pF at the anode
* Fifty fired cells are lumped into one cell of 50 x (70 + 10) fF behind
* 625 kOhm / 50. FIRE closes the avalanche switch for as long as it is above
* 0.5 V; about 1 ns discharges the cell to breakdown, and the cell then
* recharges through the quench resistor, so 2 V of overvoltage gives 160 uA
* at the peak, decaying with 50 ns, 8 pC in all. Vcharge carries the current
* that the fired cells push into the anode.

.subckt sipm anode vbias fire vbr=24.5

* CATHODE BIAS FILTER
Rfilter vbias cathode 1k
Cfilter cathode 0 10n

* FIRED CELLS
Cdiode cathode cell 3.5p
Cquench cell quench 0.5p
Rquench cell quench 12.5k
Vcharge quench anode 0
Savalanche cathode aval fire 0 avalanche
Vbreakdown aval spad {vbr}
Rspad spad cell 50                                   ; 2.5 kOhm a cell, so the 1 ns closure empties it

* IDLE CELLS AND GRID
Ccells cathode anode 90p
Csubstrate cathode anode 6p

* READOUT INPUT
Creadout anode readout 16p
Rreadout readout 0 50

.model avalanche sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ends sipm
