Level shifters driving the ladder switches

.param start=2.5u                 ; switch rails up by about 2 us at slow
.param half=25n
.param window=20n
.csparam start={start}
.csparam half={half}
.csparam window={window}
.csparam core={vdd}
.csparam high={vddh}

* SOLVER
* KLU runs this deck about four times faster than Sparse 1.3, whose fill-in
* grows with the driver rails shared by the shifters. With reltol at 1e-3
* one run in ten stopped with "timestep too small" at xbias.vbp, so reltol
* stays at the sign-off's value. Trapezoidal integration takes about
* a third fewer Newton iterations than second-order gear on this deck and
* gives the same delays (doc/failures.md, Shifters bench run time).
* The truncation tolerance is raised after the first half of the supply
* ramp, in the control block below.
.option klu abstol=1e-10 method=trap trtol=7

* SUPPLIES
* Supplies and references ramp up together from zero. The operating point
* with the supplies up often failed at typ, and a reference ahead of VDDH
* would forward-bias the TG PMOS wells whatever the shifters do.
Vvddh vddh 0 pwl(0 0 0.1u 0 0.3u {vddh})
Vvdd vdd 0 pwl(0 0 0.1u 0 0.3u {vdd})

* BIAS, SWITCH SUPPLY AND THEIR LOADS
XBIAS vddh 0 vlim ibuf icmp bias
XIBUF ibuf ibuf vddh vddh sg13_hv_pmos w=20u l=1u
XICMP icmp icmp vddh vddh sg13_hv_pmos w=8u l=2u
XWLIM vlim 0 cparasitic c=180f                  ; limiter line along the eleven shifters
XSUP vddh vdd 0 vlim vsw vswb switch_supply
XWSW vsw 0 cparasitic c=180f                    ; driver rails along the eleven shifters
XWSWB vswb 0 cparasitic c=180f

* CODE INPUTS
Vcode codesrc 0 pulse(0 {vdd} {start} 100p 100p {half-100p} {2*half})
Rcode codesrc code 100
XDRV0 d0 code vdd 0 sg13g2_buf_2
XDRV1 d1 code vdd 0 sg13g2_buf_2
XDRV2 d2 code vdd 0 sg13g2_buf_2
XDRV3 d3 code vdd 0 sg13g2_buf_2
XDRV4 d4 code vdd 0 sg13g2_buf_2
XDRV5 d5 code vdd 0 sg13g2_buf_2
XDRV6 d6 code vdd 0 sg13g2_buf_2
XDRV7 d7 code vdd 0 sg13g2_buf_2
XDRV8 d8 code vdd 0 sg13g2_buf_2
XDRV9 d9 code vdd 0 sg13g2_buf_2                ; RANGE
XDRV10 d10 code vdd 0 sg13g2_buf_2              ; CMP_EN

* SHIFTERS
XLS0 vddh vdd 0 d0 vlim vsw vswb h0 hb0 l0 level_shifter
XLS1 vddh vdd 0 d1 vlim vsw vswb h1 hb1 l1 level_shifter
XLS2 vddh vdd 0 d2 vlim vsw vswb h2 hb2 l2 level_shifter
XLS3 vddh vdd 0 d3 vlim vsw vswb h3 hb3 l3 level_shifter
XLS4 vddh vdd 0 d4 vlim vsw vswb h4 hb4 l4 level_shifter
XLS5 vddh vdd 0 d5 vlim vsw vswb h5 hb5 l5 level_shifter
XLS6 vddh vdd 0 d6 vlim vsw vswb h6 hb6 l6 level_shifter
XLS7 vddh vdd 0 d7 vlim vsw vswb h7 hb7 l7 level_shifter
XLS8 vddh vdd 0 d8 vlim vsw vswb h8 hb8 l8 level_shifter
XLS9 vddh vdd 0 d9 vlim vsw vswb h9 hb9 l9 level_shifter
XLS10 vddh vdd 0 d10 vlim vsw vswb h10 hb10 l10 level_shifter

* GATE LINE WIRING
XWH0 h0 0 cparasitic c=20f
XWHB0 hb0 0 cparasitic c=20f
XWL0 l0 0 cparasitic c=20f
XWH1 h1 0 cparasitic c=20f
XWHB1 hb1 0 cparasitic c=20f
XWL1 l1 0 cparasitic c=20f
XWH2 h2 0 cparasitic c=20f
XWHB2 hb2 0 cparasitic c=20f
XWL2 l2 0 cparasitic c=20f
XWH3 h3 0 cparasitic c=20f
XWHB3 hb3 0 cparasitic c=20f
XWL3 l3 0 cparasitic c=20f
XWH4 h4 0 cparasitic c=20f
XWHB4 hb4 0 cparasitic c=20f
XWL4 l4 0 cparasitic c=20f
XWH5 h5 0 cparasitic c=20f
XWHB5 hb5 0 cparasitic c=20f
XWL5 l5 0 cparasitic c=20f
XWH6 h6 0 cparasitic c=20f
XWHB6 hb6 0 cparasitic c=20f
XWL6 l6 0 cparasitic c=20f
XWH7 h7 0 cparasitic c=20f
XWHB7 hb7 0 cparasitic c=20f
XWL7 l7 0 cparasitic c=20f
XWH8 h8 0 cparasitic c=20f
XWHB8 hb8 0 cparasitic c=20f
XWL8 l8 0 cparasitic c=20f
XWH9 h9 0 cparasitic c=40f                      ; range lines to the selector and the buffer
XWHB9 hb9 0 cparasitic c=40f
XWL9 l9 0 cparasitic c=5f
XWH10 h10 0 cparasitic c=30f                    ; enable lines to the comparator
XWHB10 hb10 0 cparasitic c=30f
XWL10 l10 0 cparasitic c=5f

* RANGE AND CMP_EN LOADS
* In the macro these lines drive only the range selector, a Miller-branch
* switch and the comparator enable. Each is loaded here with the gates of
* one lower-bit ladder leg instead, which is heavier than any of them.
XGL9 vrefl l9 vrefl 0 sg13_hv_nmos w={ladder_wl} l=0.45u ng=2
XGN9 vrefh h9 vrefh 0 sg13_hv_nmos w={ladder_wn} l=0.45u ng=3
XGP9 vrefh hb9 vrefh vddh sg13_hv_pmos w={ladder_wp} l=0.45u ng=6
XGL10 vrefl l10 vrefl 0 sg13_hv_nmos w={ladder_wl} l=0.45u ng=2
XGN10 vrefh h10 vrefh 0 sg13_hv_nmos w={ladder_wn} l=0.45u ng=3
XGP10 vrefh hb10 vrefh vddh sg13_hv_pmos w={ladder_wp} l=0.45u ng=6

* LADDER AND REFERENCES
XLAD vddh 0 vrefh vrefl out h0 hb0 l0 h1 hb1 l1 h2 hb2 l2 h3 hb3 l3 h4 hb4 l4 h5 hb5 l5 h6 hb6 l6 h7 hb7 l7 h8 hb8 l8 ladder
Vrefh refhsrc 0 pwl(0 0 0.1u 0 0.3u 1.35)
Rrefh refhsrc vrefh 10
Vrefl reflsrc 0 pwl(0 0 0.1u 0 0.3u 0.2)
Rrefl reflsrc vrefl 10
XCOUT out 0 cap_cmim w=36.5u l=36.5u             ; 2 pF, buffer input and wiring

* Every source is at zero at t = 0, so the all-zero state is the exact
* starting point. uic takes it as it is: the operating point there fails
* at xsup.gp, where no device conducts, and ends in the transient fallback.
.tran 10n {start+2*half} 0 200n uic
.save v(d0) v(h0) v(hb0) v(l0) v(d1) v(h1) v(hb1) v(l1) v(d2) v(h2) v(hb2) v(l2) v(d3) v(h3) v(hb3) v(l3) v(d4) v(h4) v(hb4) v(l4) v(d5) v(h5) v(hb5) v(l5) v(d6) v(h6) v(hb6) v(l6) v(d7) v(h7) v(hb7) v(l7) v(d8) v(h8) v(hb8) v(l8) v(d9) v(h9) v(hb9) v(l9) v(d10) v(h10) v(hb10) v(l10)

.control
set num_threads=1

* RESULTS IF THE RUN FAILS
* A run that gives no vectors stops at the first line below, so these stay.
let failures = 999
let delay = 1

* STEP CONTROL BY PHASE
* Keep trtol at 7 until VDDH is past about 1.5 V. While the bias start-up
* node SU dips below ground there, larger steps (trtol 40 or 100, trap or
* gear) stopped the run with "timestep too small" at xbias.vbp. Runs at
* VDDH = 3.6 V with trtol 50 from 0.2 us or from 0.35 us still stopped there
* (4 and 2 of 400), so trtol 15 carries the rest of the ramp and the bias
* settling up to 1 us. From then on trtol 50 lengthens the delays by 1 to
* 8 ps (70 lengthened them by 11 ps).
* A run that stops in a phase is not resumed, because resume would start
* it again from zero and hide the stop.
stop when time > 0.2u
run
let reached = time[length(time) - 1]
if reached ge 0.2u
  delete all
  option trtol=15
  stop when time > 1u
  resume
  let reached = time[length(time) - 1]
  if reached ge 1u
    delete all
    option trtol=50
    resume
  end
end

* SEGMENTS
* Levels and crossings are interpolated between time points, so a check
* never depends on where the solver put its points. A time past the end of
* the run has no segment and fails.
let last = length(time) - 1
let t0 = time[0,last-1]
let t1 = time[1,last]
let span = t1 - t0 + (t1 eq t0)
let failures = 0*last
let delay = 0*last

foreach i 0 1 2 3 4 5 6 7 8 9 10
  let d = v(d$i)
  let h = v(h$i)
  let hb = v(hb$i)
  let l = v(l$i)

  * BOTH SWITCHES OF THE LEG ON
  * The TG counts as on once H passes 0.7 V or HB falls 0.7 V below VREFH.
  * Every point counts, the supply ramp included.
  let overlap = ((h gt 0.7) or (hb lt 0.65)) and (l gt 0.7)
  if vecmax(overlap) > 0
    let failures = failures + 1
    echo "shifter $i: both switches of the leg on"
  end

  * STATE BEFORE THE FIRST EDGE
  let seg = (t0 le start) and (t1 gt start)
  let found = mean(seg)*last
  let hs = mean(seg*(h[0,last-1] + (h[1,last] - h[0,last-1])*(start - t0)/span))*last
  let hbs = mean(seg*(hb[0,last-1] + (hb[1,last] - hb[0,last-1])*(start - t0)/span))*last
  let ls = mean(seg*(l[0,last-1] + (l[1,last] - l[0,last-1])*(start - t0)/span))*last
  if (found lt 0.5) or (hs gt 0.1*high) or (hbs lt 0.9*high) or (ls lt 0.9*high)
    let failures = failures + 1
    echo "shifter $i: wrong state before the first edge"
  end

  let k = 0
  while k < 2
    let begin = start + k*half
    let finish = begin + window
    let sign = 1 - 2*(k % 2)
    let inside = (t1 gt begin) and (t0 lt finish)

    * LAST CROSSING OF EACH SIGNAL
    * D and H move with sign, HB and L against it. No crossing in the
    * window leaves the time at zero, which fails below.
    let x0 = d[0,last-1] - core/2
    let x1 = d[1,last] - core/2
    let cross = inside and (sign*x0 lt 0) and (sign*x1 ge 0)
    let td = vecmax(cross*(t0 - x0*(t1 - t0)/(x1 - x0 + (x1 eq x0))))
    let x0 = h[0,last-1] - high/2
    let x1 = h[1,last] - high/2
    let cross = inside and (sign*x0 lt 0) and (sign*x1 ge 0)
    let th = vecmax(cross*(t0 - x0*(t1 - t0)/(x1 - x0 + (x1 eq x0))))
    let x0 = hb[0,last-1] - high/2
    let x1 = hb[1,last] - high/2
    let cross = inside and (sign*x0 gt 0) and (sign*x1 le 0)
    let thb = vecmax(cross*(t0 - x0*(t1 - t0)/(x1 - x0 + (x1 eq x0))))
    let x0 = l[0,last-1] - high/2
    let x1 = l[1,last] - high/2
    let cross = inside and (sign*x0 gt 0) and (sign*x1 le 0)
    let tl = vecmax(cross*(t0 - x0*(t1 - t0)/(x1 - x0 + (x1 eq x0))))

    * FINAL LEVELS AT THE END OF THE WINDOW
    let seg = (t0 le finish) and (t1 gt finish)
    let found = mean(seg)*last
    let hf = mean(seg*(h[0,last-1] + (h[1,last] - h[0,last-1])*(finish - t0)/span))*last
    let hbf = mean(seg*(hb[0,last-1] + (hb[1,last] - hb[0,last-1])*(finish - t0)/span))*last
    let lf = mean(seg*(l[0,last-1] + (l[1,last] - l[0,last-1])*(finish - t0)/span))*last
    let rising = sign gt 0
    let high_state = (hf gt 0.9*high) and (hbf lt 0.1*high) and (lf lt 0.1*high)
    let low_state = (hf lt 0.1*high) and (hbf gt 0.9*high) and (lf gt 0.9*high)
    let good = (found gt 0.5) and (td gt 0) and (th gt 0) and (thb gt 0) and (tl gt 0)
    let good = good and ((rising and high_state) or ((1 - rising) and low_state))
    if good
      let slowest = th + (thb - th)*(thb gt th)
      let slowest = slowest + (tl - slowest)*(tl gt slowest) - td
      let delay = delay + (slowest - delay)*(slowest gt delay)
    else
      * A failed edge has no delay, so the figure becomes 999 ns rather
      * than the slowest of the edges that passed.
      let failures = failures + 1
      let delay = 999e-9
      echo "shifter $i edge $&k fails"
    end
    let k = k + 1
  end
end

let delay_ns = delay*1e9
echo "failures = $&failures"
echo "delay_ns = $&delay_ns"
.endc

.end
