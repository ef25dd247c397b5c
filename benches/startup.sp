Venbia start-up from the zero-current state and from supplies rising in 10 us and 1 ms in both orders

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/code_source.sp
.param rise=10u high_delay=0 core_delay=10u hold=0 release=15u code=128
.csparam code={code}

Xsupplies vddh vdd vrefh vrefl supplies rise={rise} high_delay={high_delay} core_delay={core_delay}

* CODE, TARGET AND STROBE
Xcode 0 c0 c1 c2 c3 c4 c5 c6 c7 half code_source value={code} lsb_half=0
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Xstrobe cmp_clk 0 vdd 0 sg13g2_buf_2

* RANGE AND COMPARATOR ENABLE
* The logic holds both low while idle, and its outputs follow VDD up.
Xrange range 0 vdd 0 sg13g2_buf_2
Xcmp_en cmp_en 0 vdd 0 sg13g2_buf_2

* MACRO AND LOAD
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out range cmp_en venbia
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm

* ZERO-CURRENT HOLD
* Two bench clamps hold VBN at VSS and VBP at VDDH while the supplies rise,
* and let go at the release. An operating point with the supplies up and
* the nodes held by .ic would be simpler, but it does not converge for the
* whole macro, and the transient fallback ignores the .ic lines.
Vhold_n hold_n_src 0 pwl(0 {hold*vddh} {release} {hold*vddh} {release+1n} 0)
Rhold_n hold_n_src hold_n 1k
XMhold_n xdut.xcore.xbias.vbn hold_n 0 0 sg13_hv_nmos w=4u l=0.45u
Vhold_p hold_p_src vddh pwl(0 {-hold*vddh} {release} {-hold*vddh} {release+1n} 0)
Rhold_p hold_p_src hold_p 1k
XMhold_p xdut.xcore.xbias.vbp hold_p vddh vddh sg13_hv_pmos w=8u l=0.45u

* Each case prints the time from the release (the end of the VDDH ramp in
* the ramp cases) until the current of the buffer's sink stays within 10 %
* of its final value. A final current outside 5 to 20 uA leaves the failing
* 999 us. The beta multiplier's current goes as 1/(mobility R^2), so rppd
* wcs and bcs (286 and 234 Ohm/sq) with the mobility at -40 and 85 C give
* 0.58 to 1.57 times its 10 uA, and the window adds about 15 % beyond each
* end and the 10 % by which the typical current exceeds 10 uA.
.control
set num_threads=1
set worst = 0
set out_low = 999
set out_high = -999
foreach case 1 2 3 4 5

  * CASE SETTINGS
  * Each step is 1/500 of the supply rise. The 1 ms ramps take first-order
  * gear (backward Euler): there the shifter latches and their gates pass
  * through mid-rail slowly, and second-order gear stopped at slow with
  * "timestep too small" (doc/failures.md). The 10 us cases keep second order.
  if $case eq 1
    echo "zero-current state, supplies up"
    alterparam hold=1
    alterparam rise=10u
    alterparam high_delay=0
    alterparam core_delay=0
    set release = 15e-6
    set up = 10.001e-6
    set order = 2
    set step = 20e-9
    set stop = 35e-6
  end
  if $case eq 2
    echo "10 us ramps, VDDH first"
    alterparam hold=0
    alterparam rise=10u
    alterparam high_delay=0
    alterparam core_delay=10u
    set release = 10.001e-6
    set up = 10.001e-6
    set order = 2
    set step = 20e-9
    set stop = 40e-6
  end
  if $case eq 3
    echo "10 us ramps, VDD first"
    alterparam hold=0
    alterparam rise=10u
    alterparam high_delay=10u
    alterparam core_delay=0
    set release = 20.001e-6
    set up = 20.001e-6
    set order = 2
    set step = 20e-9
    set stop = 40e-6
  end
  if $case eq 4
    echo "1 ms ramps, VDDH first"
    alterparam hold=0
    alterparam rise=1m
    alterparam high_delay=0
    alterparam core_delay=1m
    set release = 1.000001e-3
    set up = 1.000001e-3
    set order = 1
    set step = 2e-6
    set stop = 2.02e-3
  end
  if $case eq 5
    echo "1 ms ramps, VDD first"
    alterparam hold=0
    alterparam rise=1m
    alterparam high_delay=1m
    alterparam core_delay=0
    set release = 2.000001e-3
    set up = 2.000001e-3
    set order = 1
    set step = 2e-6
    set stop = 2.02e-3
  end
  reset
  option maxord=$order
  save @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids] v.xsupplies.vrefh#branch v.xsupplies.vrefl#branch v(out)
  tran $step $stop

  * FINAL CURRENT
  * A run that stops early keeps the failing figure.
  let current = @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids]
  let final = current[length(current) - 1]
  echo "final current {$&final} A"
  set startup = 999
  let finished = time[length(time) - 1] ge 0.999*$stop
  let in_window = finished and (final ge 5e-6) and (final le 20e-6)

  * TIME TO STAY WITHIN 10 %
  * The current starts from zero, so the last crossing of 0.9 of the final
  * value exists, and the last crossing of 1.1 is looked for only after an
  * overshoot. A ramp case whose last crossing comes before the end of the
  * ramp prints 0, since the current is then inside the band from the end
  * of the ramp on. The zero-current case must cross after its release.
  if in_window
    let band_low = 0.9*final
    let band_high = 1.1*final
    meas tran entry when @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids]=$&band_low cross=last
    let settled = entry
    if vecmax(current) gt band_high
      meas tran overshoot when @n.xdut.xcore.xbias.xn4.nsg13_hv_nmos[ids]=$&band_high cross=last
      if overshoot gt settled
        let settled = overshoot
      end
    end
    let startup = 1e6*(settled - $release)
    if settled le $release
      let startup = 999 - 999*($case gt 1)
    end
    set startup = "$&startup"
  end
  echo "startup_us = $startup"

  * PEAK REFERENCE-PAD CURRENT
  let pad = 1e3*max(vecmax(abs(v.xsupplies.vrefh#branch)), vecmax(abs(v.xsupplies.vrefl#branch)))
  echo "peak_reference_ma = $&pad"

  * OUT AT THE END
  * Every case ends 20 us after its last supply edge (after the release in
  * the zero-current case), when OUT must sit at the code's level with 1.35
  * and 0.20 V at the reference pads and a gain of 2. A run that stops early,
  * or an OUT that still moves by 0.1 LSB over the last 4 us, leaves the
  * failing 999.
  set error = 999
  if finished
    let lsb = 2*(1.35 - 0.20)/256
    let ideal = 2*(0.20 + (1.35 - 0.20)*2*code/512)
    let before = $stop - 4e-6
    meas tran out_before find v(out) at=$&before
    let out_end = v(out)[length(time) - 1]
    let error = (out_end - ideal)/lsb
    if abs(out_end - out_before) lt 0.1*lsb
      set error = "$&error"
    end
  end
  echo "OUT error $error LSB"

  * OUT WHILE THE SUPPLIES COME UP
  * From the moment VDDH and both references are up to the end of the case.
  * A run that stops early leaves a failing -999 and 999. The zero-current
  * case is not counted: its clamps hold the bias, and so every buffer
  * current, at zero after the supplies are up, and OUT then sits near VSS.
  if $case gt 1
    let out_min = -999
    let out_max = 999
    if finished
      let inside = time ge $up
      let out_min = vecmin(v(out) + 999*(1 - inside))
      let out_max = vecmax(v(out) - 999*(1 - inside))
    end
    echo "OUT from $up s on: $&out_min to $&out_max V"
    if out_min lt $out_low
      set out_low = "$&out_min"
    end
    if out_max gt $out_high
      set out_high = "$&out_max"
    end
  end
  let magnitude = abs($error)
  if magnitude gt $worst
    set worst = "$&magnitude"
  end
  destroy all

  * A failed case already fails the row, and the later cases need a bias that
  * starts, so they are not run.
  if $startup eq 999
    set worst = 999
    break
  end
end
echo "out_error_lsb = $worst"
echo "out_low_v = $out_low"
echo "out_high_v = $out_high"
.endc
.end
