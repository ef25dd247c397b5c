* Static code for the macro, each pin through a 200 Ohm driver resistance
* Bit i of CODE is floor(code/2^i) mod 2, written without mod for ngspice.
* Kit buffers at these pins stop the operating point from converging, so
* the static benches drive them resistively. The channel bench uses kit cells.

.subckt code_source vss code0 code1 code2 code3 code4 code5 code6 code7 half value=0 lsb_half=0

Vb0 s0 vss {vdd*(floor(value/1)-2*floor(value/2))}
Vb1 s1 vss {vdd*(floor(value/2)-2*floor(value/4))}
Vb2 s2 vss {vdd*(floor(value/4)-2*floor(value/8))}
Vb3 s3 vss {vdd*(floor(value/8)-2*floor(value/16))}
Vb4 s4 vss {vdd*(floor(value/16)-2*floor(value/32))}
Vb5 s5 vss {vdd*(floor(value/32)-2*floor(value/64))}
Vb6 s6 vss {vdd*(floor(value/64)-2*floor(value/128))}
Vb7 s7 vss {vdd*(floor(value/128)-2*floor(value/256))}
Vbh sh vss {vdd*lsb_half}

R0 s0 code0 200
R1 s1 code1 200
R2 s2 code2 200
R3 s3 code3 200
R4 s4 code4 200
R5 s5 code5 200
R6 s6 code6 200
R7 s7 code7 200
Rh sh half 200
.ends code_source
