Venbia linearity, all 256 codes in one slow count with the SiPM load

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp

* SUPPLIES
Vvddh vddh_src 0 pwl(0 0 10u {vddh})
Rvddh vddh_src vddh 0.5
Vvdd vdd_src 0 pwl(0 0 10u {vdd})
Rvdd vdd_src vdd 0.5

* REFERENCE PADS
Vrefh refh_src 0 pwl(0 0 10u 1.35)
Rrefh refh_src vrefh 10
Vrefl refl_src 0 pwl(0 0 10u 0.20)
Rrefl refl_src vrefl 10

* TARGET PAD AND STROBE
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Xstrobe cmp_clk 0 vdd 0 sg13g2_buf_2

* CODE
* A binary count through kit buffers, one code every 2 us from 20 us on.
Vb0 s0 0 pulse(0 {vdd} 22u 100p 100p 2u 4u)
Vb1 s1 0 pulse(0 {vdd} 24u 100p 100p 4u 8u)
Vb2 s2 0 pulse(0 {vdd} 28u 100p 100p 8u 16u)
Vb3 s3 0 pulse(0 {vdd} 36u 100p 100p 16u 32u)
Vb4 s4 0 pulse(0 {vdd} 52u 100p 100p 32u 64u)
Vb5 s5 0 pulse(0 {vdd} 84u 100p 100p 64u 128u)
Vb6 s6 0 pulse(0 {vdd} 148u 100p 100p 128u 256u)
Vb7 s7 0 pulse(0 {vdd} 276u 100p 100p 256u 512u)
Xb0 c0 s0 vdd 0 sg13g2_buf_2
Xb1 c1 s1 vdd 0 sg13g2_buf_2
Xb2 c2 s2 vdd 0 sg13g2_buf_2
Xb3 c3 s3 vdd 0 sg13g2_buf_2
Xb4 c4 s4 vdd 0 sg13g2_buf_2
Xb5 c5 s5 vdd 0 sg13g2_buf_2
Xb6 c6 s6 vdd 0 sg13g2_buf_2
Xb7 c7 s7 vdd 0 sg13g2_buf_2
Xbh half 0 vdd 0 sg13g2_buf_2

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
tran 20n 532u
wrdata linearity.txt v(out) v(xdut.tap)
.endc
.end
