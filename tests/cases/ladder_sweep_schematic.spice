* The cells of bench model
* buffer
.subckt buffer VDDH VSS IN FB TAP OUT IBUF
.ends buffer

* ladder
.param ladder_ru_w=3.4u ladder_ru_l=262.2u
.subckt ladder VDDH VSS VREFH VREFL OUT H0 HB0 L0
XRT1 n0 t1 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
.ends ladder
