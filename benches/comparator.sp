Comparator offset, preamplifier gain, kickback, off current and wake-up

* Trapezoidal integration with Sparse: with gear, mismatch sample 20 stops at
* the SR latch flip of its first near-threshold trial, with Sparse and KLU
* alike, and with trap and KLU sample 11 stops at the same flip.
.option method=trap sparse

* SUPPLIES
* The comparator takes both supplies through its own ammeters, so that its
* share reads apart from the bias.
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Vcmp_vddh vddh cmp_vddh 0
Vcmp_vdd vdd cmp_vdd 0
.csparam vddh_level={vddh} vdd_level={vdd}

* BIAS
xbias vddh 0 vlim ibuf icmp bias
XMibuf ibuf ibuf vddh vddh sg13_hv_pmos w=20u l=1u     ; the buffer's own bias diode

* CLOCK
* CLK rises a quarter period in, so every trial starts in the reset phase
* from its operating point and strobes once.
Vclock clock_src 0 pulse({vdd} 0 0.25u 100p 100p 0.5u 1u)
Rclock clock_src clock_in 50
XWclock clock_in 0 cparasitic c=20f                      ; without it, mismatch sample 3 stops at a clock edge
xclock clk clock_in vdd 0 sg13g2_inv_1

* ENABLE
* EN and ENB are the shifter's H and HB outputs, hv logic levels through
* 1 kOhm. They hold the enabled state through the offset search.
Ven en_src 0 pwl(0 {vddh} 1 {vddh})
Ren en_src en 1k
Venb enb_src 0 pwl(0 0 1 0)
Renb enb_src enb 1k

* TAP AND TARGET
* TAP is the divider midpoint (2 x 25 kOhm) and TARGET a tester pad.
Vtap tap_src 0 dc 0.2
Rtap tap_src tap 12.5k
XWtap tap 0 cparasitic c=80f
Vtarget target_src 0 dc 0.2
Rtarget target_src target 1k
Cpad target 0 2p                                         ; bond pad and ESD
XWtarget target 0 cparasitic c=100f

* COMPARATOR AND ITS LOAD
xdut cmp_vddh cmp_vdd 0 tap target clk out icmp en enb comparator
xload out_b out vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(out) v(vdd) v(tap) v(tap_src) v(xdut.dp) v(xdut.dn) vcmp_vddh#branch vcmp_vdd#branch

* OFFSET BY BISECTION
* Each trial holds TAP and TARGET still, and CMP after the strobe is the
* decision. Both ends of the +-4 mV bracket must decide their own way, else
* the level keeps its failing 999 mV. A trial that stops early marks the
* whole run as failed. The search runs in mV about the target because $&
* keeps six digits.
set offset_mv = 0
set kickback_mv = 0
set stopped = 0
foreach target 0.2 1.35
  if $target lt 1
    set level = low
  else
    set level = high
  end
  alter vtarget dc = $target
  set offset = 999
  set gain = 0
  set kick = 999

  * BRACKET
  let tap_level = $target - 4e-3
  alter vtap dc = tap_level
  tran 2n 1u
  let finished = time[length(time) - 1] ge 0.99e-6
  if not finished
    set stopped = 1
  end
  meas tran out_level find v(out) at=0.9u
  meas tran vdd_level find v(vdd) at=0.9u
  let below = out_level lt 0.5*vdd_level
  set below = "$&below"
  destroy all
  let tap_level = $target + 4e-3
  alter vtap dc = tap_level
  tran 2n 1u
  let finished = time[length(time) - 1] ge 0.99e-6
  if not finished
    set stopped = 1
  end
  meas tran out_level find v(out) at=0.9u
  meas tran vdd_level find v(vdd) at=0.9u
  let above = out_level gt 0.5*vdd_level
  set above = "$&above"
  destroy all

  if $below * $above
    set lo = -4
    set hi = 4
    set kick = 0
    repeat 11
      let middle = ($lo + $hi)/2
      set middle = "$&middle"
      let tap_level = $target + 1e-3*$middle
      alter vtap dc = tap_level
      tran 2n 1u
      let finished = time[length(time) - 1] ge 0.99e-6
      if not finished
        set stopped = 1
      end
      meas tran out_level find v(out) at=0.9u
      meas tran vdd_level find v(vdd) at=0.9u
      let kick_trace = abs(v(tap) - v(tap_src))
      meas tran kick_now max kick_trace from=0.2u to=1u
      let kick = max(1e3*kick_now, $kick)
      set kick = "$&kick"
      if out_level gt 0.5*vdd_level
        set hi = "$middle"
      else
        set lo = "$middle"
      end
      destroy all
    end
    let offset = ($lo + $hi)/2
    set offset = "$&offset"

    * PREAMPLIFIER GAIN
    * Taken in the reset phase, where the operating point holds, over
    * 4.5 mV about the threshold.
    let tap_level = $target + 1e-3*$offset - 2.25e-3
    alter vtap dc = tap_level
    op
    let start = v(xdut.dn) - v(xdut.dp)
    set start = "$&start"
    destroy all
    let tap_level = $target + 1e-3*$offset + 2.25e-3
    alter vtap dc = tap_level
    op
    let gain = (v(xdut.dn) - v(xdut.dp) - $start)/4.5e-3
    set gain = "$&gain"
    destroy all
    if $stopped
      set offset = 999
    end
  end

  echo "offset_{$level}_mv = $offset"
  echo "kickback_{$level}_mv = $kick"
  echo "preamp_gain_{$level} = $gain"
  let worst = abs($offset) gt abs($offset_mv)
  if worst
    set offset_mv = "$offset"
  end
  let worst = $kick gt $kickback_mv
  if worst
    set kickback_mv = "$kick"
  end
end
if $stopped
  set offset_mv = 999
end
echo "offset_mv = $offset_mv"
echo "kickback_mv = $kickback_mv"

* ENABLE, OFF CURRENT AND WAKE-UP
* One strobe sets CMP with TAP 5 mV above or below TARGET, CMP_EN falls at
* 2 us and rises again at 52 us, and CLK stays low after the strobe.
* off_current_ua is the comparator's current from VDDH and VDD together
* over the last 5 us of the 50 us off time, the worse of the two runs.
* wake_us is the time from the CMP_EN rise until both preamplifier outputs
* stay within 1 mV of their level 10 us after it, the worse of the two runs.
* CMP must keep its value through the off time and the wake-up, and every
* run where it does not counts in hold_failures.
set on_current_ua = 0
set off_current_ua = 999
set wake_us = 999
set hold_failures = 0
set worst_off = 0
set worst_wake = 0
set enable_stopped = 0
alter vtarget dc = 0.7
alter @vclock[pulse] = [ $&vdd_level 0 0.25u 100p 100p 0.5u 1 ]
alter @ven[pwl] = [ 0 $&vddh_level 2u $&vddh_level 2.001u 0 52u 0 52.001u $&vddh_level ]
alter @venb[pwl] = [ 0 0 2u 0 2.001u $&vddh_level 52u $&vddh_level 52.001u 0 ]
foreach side 1 -1
  let tap_level = 0.7 + $side*5e-3
  alter vtap dc = tap_level
  tran 10n 62u
  let finished = time[length(time) - 1] ge 61.9e-6
  if not finished
    set enable_stopped = 1
  end
  let supply = i(vcmp_vddh) + i(vcmp_vdd)
  meas tran on_supply avg supply from=1.5u to=2u
  meas tran off_supply avg supply from=47u to=52u
  let on_ua = 1e6*on_supply
  set on_current_ua = "$&on_ua"
  let off_ua = 1e6*abs(off_supply)
  let worst_off = max(off_ua, $worst_off)
  set worst_off = "$&worst_off"
  meas tran dp_final avg v(xdut.dp) from=61.5u to=62u
  meas tran dn_final avg v(xdut.dn) from=61.5u to=62u
  let drift = max(abs(v(xdut.dp) - dp_final), abs(v(xdut.dn) - dn_final))
  meas tran settled when drift=1m fall=last from=52u to=62u
  let wake = 1e6*(settled - 52e-6)
  let worst_wake = max(wake, $worst_wake)
  set worst_wake = "$&worst_wake"
  meas tran cmp_low min v(out) from=1u to=62u
  meas tran cmp_high max v(out) from=1u to=62u
  if $side gt 0
    let held = cmp_low gt 0.5*$&vdd_level
  else
    let held = cmp_high lt 0.5*$&vdd_level
  end
  if not held
    let failures = $hold_failures + 1
    set hold_failures = "$&failures"
  end
  destroy all
end
if $enable_stopped eq 0
  set off_current_ua = "$worst_off"
  set wake_us = "$worst_wake"
end
echo "on_current_ua = $on_current_ua"
echo "off_current_ua = $off_current_ua"
echo "wake_us = $wake_us"
echo "hold_failures = $hold_failures"
.endc
.end
