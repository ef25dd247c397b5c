Venbia endpoints before trim, codes 0 and 255 with the SiPM load

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/code_source.sp
.include $ROOT/benches/supplies.sp
.param code=0

* SUPPLIES AND REFERENCE PADS
* The supplies ramp from zero, because the operating point of the whole macro
* does not always converge (see doc/failures.md).
Xsupplies vddh vdd vrefh vrefl supplies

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
tran 50n 60u
meas tran low avg v(out) from=50u to=60u
let zero = 1000*(low-0.40)
echo "zero_error_mv = $&zero"

alterparam code=255
reset
tran 50n 60u
meas tran high avg v(out) from=50u to=60u
let full = 1000*(high-2.69)
echo "full_error_mv = $&full"
.endc
.end
