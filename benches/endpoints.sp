Venbia endpoints before trim in both ranges, and the range change at code 255, with the SiPM load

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

* RANGE AND COMPARATOR ENABLE
* RANGE is driven like a core signal. It rises at 35 us, after the standard
* range reading, and falls again at 55 us (the code 0 run ends before that).
Vrange range_in 0 pwl(0 0 35u 0 35.0001u {vdd} 55u {vdd} 55.0001u 0)
Xrange range range_in vdd 0 sg13g2_buf_2
Vcmp_en cmp_en_src 0 0
Rcmp_en cmp_en_src cmp_en 200

* MACRO AND LOAD
Xcode 0 c0 c1 c2 c3 c4 c5 c6 c7 half code_source value={code} lsb_half=0
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out range cmp_en venbia
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm

.control
set num_threads=1

* CODE 0, STANDARD THEN FINE
* The 20 ns step is needed. With 50 ns the code 255 run stopped at typ with
* "timestep too small" while the supplies rose.
save out range
tran 20n 55u
meas tran low avg v(out) from=25u to=35u
let zero = 1000*(low-0.40)
echo "zero_error_mv = $&zero"
meas tran fine_low avg v(out) from=50u to=55u
let fine_zero = 1000*(fine_low-0.200)
echo "fine_zero_error_mv = $&fine_zero"
wrdata endpoints_0.txt v(out) v(range)
destroy all

* CODE 255, STANDARD, FINE AND STANDARD AGAIN
alterparam code=255
reset
save out range
tran 20n 75u
meas tran high avg v(out) from=25u to=35u
let full = 1000*(high-2.69)
echo "full_error_mv = $&full"
meas tran fine_high avg v(out) from=50u to=55u
let fine_full = 1000*(fine_high-1.3455)
echo "fine_full_error_mv = $&fine_full"
meas tran high_again avg v(out) from=70u to=75u
wrdata endpoints_255.txt v(out) v(range)

* RANGE CHANGE
* Each new level is the one OUT settles to, read late in its own range.
meas tran edge_down when v(range)=0.5 rise=1
meas tran edge_up when v(range)=0.5 fall=1
meas tran lowest min v(out) from=35u to=55u
meas tran highest max v(out) from=55u to=75u
let overshoot_down = 1000*(fine_high-lowest)
let overshoot_up = 1000*(highest-high_again)
let change_overshoot_mv = overshoot_down
if overshoot_up gt change_overshoot_mv
  let change_overshoot_mv = overshoot_up
end
echo "overshoot down $&overshoot_down mV, up $&overshoot_up mV"

* Settling ends at the last sample outside 1 mV of the new level.
let t = time
let away_down = (abs(v(out)-fine_high) gt 1e-3)*(t gt 35e-6)*(t lt 55e-6)*t
let away_up = (abs(v(out)-high_again) gt 1e-3)*(t gt 55e-6)*t
let settle_down = 1e6*(vecmax(away_down)-edge_down)
let settle_up = 1e6*(vecmax(away_up)-edge_up)
let change_settle_us = settle_down
if settle_up gt change_settle_us
  let change_settle_us = settle_up
end
echo "settling down $&settle_down us, up $&settle_up us"
print change_overshoot_mv change_settle_us
.endc
.end
