* SiPM equivalent circuit, 1.3 mm device with 100 pF at the anode
* Fifty fired cells are lumped into one cell of 50 x (70 + 10) fF behind
* 625 kOhm / 50, so 2 V of overvoltage gives a 160 uA, 50 ns, 8 pC pulse.
* FIRE closes the avalanche switch for as long as it is above 0.5 V.

.subckt sipm anode vbias fire vbr=24.5

* CATHODE BIAS FILTER
Rfilter vbias cathode 1k
Cfilter cathode 0 10n

* FIRED CELLS
Cdiode cathode cell 3.5p
Cquench cell anode 0.5p
Rquench cell anode 12.5k
Savalanche cathode aval fire 0 avalanche
Vbreakdown aval spad {vbr}
Rspad spad cell 100

* IDLE CELLS AND GRID
Ccells cathode anode 90p
Csubstrate cathode anode 6p

* READOUT INPUT
Creadout anode readout 16p
Rreadout readout 0 50

.model avalanche sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ends sipm
