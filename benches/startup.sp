Venbia start-up, supplies rising in 10 us and 1 ms in both orders

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/code_source.sp
.param rise=10u high_delay=0 core_delay=10u

Xsupplies vddh vdd vrefh vrefl supplies rise={rise} high_delay={high_delay} core_delay={core_delay}
Xcode 0 c0 c1 c2 c3 c4 c5 c6 c7 half code_source value=128 lsb_half=0
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Xstrobe cmp_clk 0 vdd 0 sg13g2_buf_2

* MACRO AND LOAD
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out venbia
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm

* The buffer's 10 uA sink in the bias block stands for every mirror of the reference.
* Start-up counts from the end of the high supply's ramp, which alone powers the bias.
.control
set num_threads=1

* 10 us RAMPS, HIGH SUPPLY FIRST
alterparam rise=10u
alterparam high_delay=0
alterparam core_delay=10u
reset
save @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids] v.xsupplies.vrefh#branch v.xsupplies.vrefl#branch
tran 20n 60u
meas tran final find @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids] at=59.9u
let level = 0.9*final
meas tran up when @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids]=$&level cross=last
let startup = 1e6*(up-10u)
if startup < 0
  let startup = 0
end
let pad = 1e3*vecmax(abs(v.xsupplies.vrefh#branch))
let pad_low = 1e3*vecmax(abs(v.xsupplies.vrefl#branch))
if pad_low > pad
  let pad = pad_low
end
echo "10u ramps, high supply first: bias {$&final} A"
echo "startup_us = $&startup"
echo "peak_reference_ma = $&pad"
destroy all

* 10 us RAMPS, CORE SUPPLY FIRST
alterparam rise=10u
alterparam high_delay=10u
alterparam core_delay=0
reset
save @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids] v.xsupplies.vrefh#branch v.xsupplies.vrefl#branch
tran 20n 60u
meas tran final find @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids] at=59.9u
let level = 0.9*final
meas tran up when @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids]=$&level cross=last
let startup = 1e6*(up-20u)
if startup < 0
  let startup = 0
end
let pad = 1e3*vecmax(abs(v.xsupplies.vrefh#branch))
let pad_low = 1e3*vecmax(abs(v.xsupplies.vrefl#branch))
if pad_low > pad
  let pad = pad_low
end
echo "10u ramps, core supply first: bias {$&final} A"
echo "startup_us = $&startup"
echo "peak_reference_ma = $&pad"
destroy all

* 1 ms RAMPS, HIGH SUPPLY FIRST
alterparam rise=1m
alterparam high_delay=0
alterparam core_delay=1m
reset
save @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids] v.xsupplies.vrefh#branch v.xsupplies.vrefl#branch
tran 200n 2.04m
meas tran final find @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids] at=2.0399m
let level = 0.9*final
meas tran up when @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids]=$&level cross=last
let startup = 1e6*(up-1m)
if startup < 0
  let startup = 0
end
let pad = 1e3*vecmax(abs(v.xsupplies.vrefh#branch))
let pad_low = 1e3*vecmax(abs(v.xsupplies.vrefl#branch))
if pad_low > pad
  let pad = pad_low
end
echo "1m ramps, high supply first: bias {$&final} A"
echo "startup_us = $&startup"
echo "peak_reference_ma = $&pad"
destroy all

* 1 ms RAMPS, CORE SUPPLY FIRST
alterparam rise=1m
alterparam high_delay=1m
alterparam core_delay=0
reset
save @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids] v.xsupplies.vrefh#branch v.xsupplies.vrefl#branch
tran 200n 2.04m
meas tran final find @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids] at=2.0399m
let level = 0.9*final
meas tran up when @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids]=$&level cross=last
let startup = 1e6*(up-2m)
if startup < 0
  let startup = 0
end
let pad = 1e3*vecmax(abs(v.xsupplies.vrefh#branch))
let pad_low = 1e3*vecmax(abs(v.xsupplies.vrefl#branch))
if pad_low > pad
  let pad = pad_low
end
echo "1m ramps, core supply first: bias {$&final} A"
echo "startup_us = $&startup"
echo "peak_reference_ma = $&pad"
destroy all
.endc
.end
