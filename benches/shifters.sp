Level shifters driving the ladder switches

.param start=3u
.param half=25n
.param window=20n
.csparam start={start}
.csparam half={half}
.csparam window={window}

* SUPPLIES
* Supplies and references ramp up together from zero. The operating point
* with the supplies up often failed at typ, and a reference ahead of VDDH
* would forward-bias the TG PMOS wells whatever the shifters do.
Vvddh vddh 0 pwl(0 0 0.1u 0 0.3u {vddh})
Vvdd vdd 0 pwl(0 0 0.1u 0 0.3u {vdd})

* BIAS AND ITS LOADS
XBIAS vddh 0 vlim ibuf icmp bias
XIBUF ibuf ibuf vddh vddh sg13_hv_pmos w=20u l=1u
XICMP icmp icmp vddh vddh sg13_hv_pmos w=8u l=2u
XWLIM vlim 0 cparasitic c=150f                  ; limiter line across the nine shifters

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

* SHIFTERS
XLS0 vddh vdd 0 d0 vlim h0 hb0 l0 level_shifter
XLS1 vddh vdd 0 d1 vlim h1 hb1 l1 level_shifter
XLS2 vddh vdd 0 d2 vlim h2 hb2 l2 level_shifter
XLS3 vddh vdd 0 d3 vlim h3 hb3 l3 level_shifter
XLS4 vddh vdd 0 d4 vlim h4 hb4 l4 level_shifter
XLS5 vddh vdd 0 d5 vlim h5 hb5 l5 level_shifter
XLS6 vddh vdd 0 d6 vlim h6 hb6 l6 level_shifter
XLS7 vddh vdd 0 d7 vlim h7 hb7 l7 level_shifter
XLS8 vddh vdd 0 d8 vlim h8 hb8 l8 level_shifter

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

* LADDER AND REFERENCES
XLAD vddh 0 vrefh vrefl out h0 hb0 l0 h1 hb1 l1 h2 hb2 l2 h3 hb3 l3 h4 hb4 l4 h5 hb5 l5 h6 hb6 l6 h7 hb7 l7 h8 hb8 l8 ladder
Vrefh refhsrc 0 pwl(0 0 0.1u 0 0.3u 1.35)
Rrefh refhsrc vrefh 10
Vrefl reflsrc 0 pwl(0 0 0.1u 0 0.3u 0.2)
Rrefl reflsrc vrefl 10
XCOUT out 0 cap_cmim w=36.5u l=36.5u             ; 2 pF, buffer input and wiring

.tran 10n {start+4*half} 0 50n
.save v(vddh) v(vdd) v(d0) v(h0) v(hb0) v(l0) v(d1) v(h1) v(hb1) v(l1) v(d2) v(h2) v(hb2) v(l2) v(d3) v(h3) v(hb3) v(l3) v(d4) v(h4) v(hb4) v(l4) v(d5) v(h5) v(hb5) v(l5) v(d6) v(h6) v(hb6) v(l6) v(d7) v(h7) v(hb7) v(l7) v(d8) v(h8) v(hb8) v(l8)

.control
* RESULTS IF THE RUN FAILS
* These stay when the run gives no vectors, because every line below then
* fails. A run that stops early is caught by its last time point.
let failures = 999
let delay = 1

run

* LEVELS AND TIME STEPS
let level = mean(time lt start)*length(time) - 1
let vh = v(vddh)[level]
let vl = v(vdd)[level]
let count = length(time) - 1
let step = time[1,count] - time[0,count-1]
let early = time[0,count-1]
let failures = 999*(time[count] lt start + 3*half + window)
let delay = 0*count

foreach i 0 1 2 3 4 5 6 7 8
  let d = v(d$i)
  let h = v(h$i)
  let hb = v(hb$i)
  let l = v(l$i)

  * BOTH SWITCHES OF THE LEG ON
  * The TG counts as on once H passes 0.7 V or HB falls 0.7 V below VREFH.
  let overlap = ((h gt 0.7) or (hb lt 0.65)) and (l gt 0.7)
  if vecmax(overlap * (time lt start)) > 0
    let failures = failures + 1
  end

  let k = 0
  while k < 4
    let begin = start + k*half
    let finish = begin + window
    let inside = (early ge begin) and (early lt finish)
    let tail = (time ge finish - 1n) and (time le finish)
    let rising = (k % 2) eq 0

    * TIME BEFORE EACH CROSSING
    * Summing the time spent on the old side of mid-rail never fails, unlike meas when.
    let sign = 2*rising - 1
    let td = mean(step * inside * (sign*(d[0,count-1] - vl/2) lt 0))*count
    let th = mean(step * inside * (sign*(h[0,count-1] - vh/2) lt 0))*count
    let thb = mean(step * inside * (sign*(hb[0,count-1] - vh/2) gt 0))*count
    let tl = mean(step * inside * (sign*(l[0,count-1] - vh/2) gt 0))*count
    let delay = delay + (th - td - delay)*(th - td gt delay)
    let delay = delay + (thb - td - delay)*(thb - td gt delay)
    let delay = delay + (tl - td - delay)*(tl - td gt delay)

    * FINAL LEVELS
    let hmin = vecmin(h + 10*(1 - tail))
    let hmax = vecmax(h - 10*(1 - tail))
    let hbmin = vecmin(hb + 10*(1 - tail))
    let hbmax = vecmax(hb - 10*(1 - tail))
    let lmin = vecmin(l + 10*(1 - tail))
    let lmax = vecmax(l - 10*(1 - tail))
    let high = rising*(hmin gt 0.9*vh)*(hbmax lt 0.1*vh)*(lmax lt 0.1*vh)
    let low = (1 - rising)*(hmax lt 0.1*vh)*(hbmin gt 0.9*vh)*(lmin gt 0.9*vh)
    let clash = vecmax(overlap * (time ge begin) * (time lt begin + half))
    if (high + low eq 0) or (clash gt 0)
      let failures = failures + 1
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
