Comparator offset, preamplifier gain and kickback

* Trapezoidal integration with Sparse: with gear, mismatch sample 20 stops at
* the SR latch flip of its first near-threshold trial, with Sparse and KLU
* alike, and with trap and KLU sample 11 stops at the same flip.
.option method=trap sparse

* SUPPLIES
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}

* BIAS
xbias vddh 0 vlim ibuf icmp bias
XMibuf ibuf ibuf vddh vddh sg13_hv_pmos w=20u l=1u     ; the buffer's own bias diode

* CLOCK
* CLK rises a quarter period in, so every trial starts in the reset phase
* from its operating point and strobes once.
Vclock clock_src 0 pulse({vdd} 0 0.25u 100p 100p 0.5u 1u)
Rclock clock_src clock_in 50
xclock clk clock_in vdd 0 sg13g2_inv_1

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
xdut vddh vdd 0 tap target clk out icmp comparator
xload out_b out vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(out) v(vdd) v(tap) v(tap_src) v(xdut.dp) v(xdut.dn)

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
.endc
.end
