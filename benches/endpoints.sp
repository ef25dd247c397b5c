Venbia endpoints before trim, codes 0 and 255 with the SiPM load

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/code_source.sp
.param code=0

* SUPPLIES
Vvddh vddh_src 0 {vddh}
Rvddh vddh_src vddh 0.5
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5

* REFERENCE PADS
Vrefh refh_src 0 1.35
Rrefh refh_src vrefh 10
Vrefl refl_src 0 0.20
Rrefl refl_src vrefl 10

* TARGET PAD AND STROBE
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Vstrobe strobe 0 0
Xstrobe cmp_clk strobe vdd 0 sg13g2_buf_2

* MACRO AND LOAD
Xcode 0 c0 c1 c2 c3 c4 c5 c6 c7 half code_source value={code} lsb_half=0
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out venbia
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm

.control
set num_threads=1
op
let zero = 1000*(v(out)-0.40)
echo "zero_error_mv = $&zero"

alterparam code=255
reset
op
let full = 1000*(v(out)-2.69)
echo "full_error_mv = $&full"
.endc
.end
