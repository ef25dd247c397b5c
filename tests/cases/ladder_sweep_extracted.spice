* The cells of bench model
* ladder, extracted by Magic
.subckt ladder VDDH VSS VREFH VREFL OUT H0 HB0 L0
X0 VREFL L0 s0 VSS sg13_hv_nmos w=6.8u l=0.45u
X1 n0 s0 VSS rppd l=0.2622m w=3.4u b=0
.ends ladder

* buffer
.subckt buffer VDDH VSS IN FB TAP OUT IBUF
.ends buffer
