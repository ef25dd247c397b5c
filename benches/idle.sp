Venbia idle current, code 255 with the clock stopped

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/code_source.sp

* Code 255 draws the most, through the feedback divider at 2.69 V.
Xsupplies vddh vdd vrefh vrefl supplies
Xcode 0 c0 c1 c2 c3 c4 c5 c6 c7 half code_source value=255 lsb_half=0
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Xstrobe cmp_clk 0 vdd 0 sg13g2_buf_2

* MACRO AND LOAD
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out venbia
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm

* The strobe buffer and the code source share the core supply, so the macro's
* own core current is the supply's less theirs, which is only leakage here.
.control
set num_threads=1
tran 50n 80u
meas tran high avg i(v.xsupplies.vvddh) from=60u to=80u
meas tran core avg i(v.xsupplies.vvdd) from=60u to=80u
meas tran reference_high avg i(v.xsupplies.vrefh) from=60u to=80u
meas tran reference_low avg i(v.xsupplies.vrefl) from=60u to=80u
let current = 1e6*(abs(high)+abs(core)+abs(reference_high)+abs(reference_low))
echo "current_ua = $&current"
.endc
.end
