Venbia linearity, all 256 codes in one slow count with the SiPM load

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/supplies.sp

* SUPPLIES AND REFERENCE PADS
Xsupplies vddh vdd vrefh vrefl supplies

* TARGET PAD AND STROBE
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Rstrobe cmp_clk 0 200

* CODE
* A binary count, one code every 1 us from 20 us on, each pin driven through
* 200 Ohm with 100 ps edges. Kit buffers at these pins stop the run with
* "timestep too small" at code edges (see doc/failures.md).
Vb0 s0 0 pulse(0 {vdd} 21u 100p 100p 1u 2u)
Vb1 s1 0 pulse(0 {vdd} 22u 100p 100p 2u 4u)
Vb2 s2 0 pulse(0 {vdd} 24u 100p 100p 4u 8u)
Vb3 s3 0 pulse(0 {vdd} 28u 100p 100p 8u 16u)
Vb4 s4 0 pulse(0 {vdd} 36u 100p 100p 16u 32u)
Vb5 s5 0 pulse(0 {vdd} 52u 100p 100p 32u 64u)
Vb6 s6 0 pulse(0 {vdd} 84u 100p 100p 64u 128u)
Vb7 s7 0 pulse(0 {vdd} 148u 100p 100p 128u 256u)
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
tran 20n 276u 0 10n
wrdata linearity.txt v(out) v(xdut.tap)
.endc
.end
