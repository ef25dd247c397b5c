Venbia linearity, all 256 codes in one count with the SiPM load

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/supplies.sp
.param start=12u dwell=2u edge=100p

* Trapezoidal integration, as in the carry bench (see there).
.option method=trap

* SUPPLIES AND REFERENCE PADS
* The core supply comes up first, so every shifter powers up into its code. With
* both ramps together the nine latches race near VDDH = 1.5 V, and at slow the run
* stopped there with "timestep too small" at vddh.
Xsupplies vddh vdd vrefh vrefl supplies rise=5u high_delay=5u

* TARGET PAD AND STROBE
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Rstrobe cmp_clk 0 200

* CODE
* A binary count, one code every dwell from start on, each pin driven through
* 200 Ohm with 100 ps edges. The dwell is the carry bench's, so the two read
* every level with the same settling.
Vb0 s0 0 pulse(0 {vdd} {start+1*dwell} {edge} {edge} {1*dwell-edge} {2*dwell})
Vb1 s1 0 pulse(0 {vdd} {start+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
Vb2 s2 0 pulse(0 {vdd} {start+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
Vb3 s3 0 pulse(0 {vdd} {start+8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
Vb4 s4 0 pulse(0 {vdd} {start+16*dwell} {edge} {edge} {16*dwell-edge} {32*dwell})
Vb5 s5 0 pulse(0 {vdd} {start+32*dwell} {edge} {edge} {32*dwell-edge} {64*dwell})
Vb6 s6 0 pulse(0 {vdd} {start+64*dwell} {edge} {edge} {64*dwell-edge} {128*dwell})
Vb7 s7 0 pulse(0 {vdd} {start+128*dwell} {edge} {edge} {128*dwell-edge} {256*dwell})
Rb0 s0 c0 200
Rb1 s1 c1 200
Rb2 s2 c2 200
Rb3 s3 c3 200
Rb4 s4 c4 200
Rb5 s5 c5 200
Rb6 s6 c6 200
Rb7 s7 c7 200
Rhalf half 0 200

* MACRO AND LOAD
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out venbia
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm

.save v(out) v(xdut.tap)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 524u
wrdata linearity.txt v(out) v(xdut.tap)
.endc
.end
