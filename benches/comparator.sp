Comparator offset, preamplifier gain and kickback

.param low=0.2
.param high=1.35
.param span=2.5m
.param period=1u
.param steps=200
.param settle=20u
.param ramp={steps*period}
.param t1={settle}
.param t2={t1+ramp}
.param t3={t2+settle}
.param t4={t3+ramp}
.param step_mv={2000*span/steps}
.param gain_span_mv={2000*span*(steps-20)/steps}

* SUPPLIES
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}

* BIAS
xbias vddh 0 vlim ibuf icmp bias
XMibuf ibuf ibuf vddh vddh sg13_hv_pmos w=20u l=1u     ; the buffer's own bias diode

* CLOCK
* CLK rises a quarter period after each period boundary, so every sample
* taken on a boundary sits in the middle of the reset phase.
Vclock clock_src 0 pulse({vdd} 0 {period/4} 100p 100p {period/2} {period})
Rclock clock_src clock_in 50
xclock clk clock_in vdd 0 sg13g2_inv_1

* TAP AND TARGET
* TAP is the divider midpoint (2 x 25 kOhm) and TARGET a tester pad.
Vtap tap_src 0 pwl(0 {low-span} {t1} {low-span} {t2} {low+span} {t2+1u} {high-span} {t3} {high-span} {t4} {high+span})
Rtap tap_src tap 12.5k
XWtap tap 0 cparasitic c=80f
Vtarget target_src 0 pwl(0 {low} {t2} {low} {t2+1u} {high})
Rtarget target_src target 1k
Cpad target 0 2p                                         ; bond pad and ESD
XWtarget target 0 cparasitic c=100f

* COMPARATOR AND ITS LOAD
xdut vddh vdd 0 tap target clk out icmp comparator
xload out_b out vdd 0 sg13g2_inv_1

* MEASUREMENT NODES
* The first strobe above threshold lies up to one ramp step past it, so
* half a step is taken off the input difference at the output edge.
Bdiff diff 0 v=1000*(v(tap_src)-v(target_src))-{step_mv/2}
Bkick kick 0 v=1000*abs(v(tap)-v(tap_src))
Bout dout 0 v=1000*(v(xdut.dn)-v(xdut.dp))

.tran 10n {t4} 0 10n
.save v(out) v(diff) v(kick) v(dout)

.meas tran offset_low_mv find v(diff) when v(out)={vdd/2} rise=1 td={t1}
.meas tran offset_high_mv find v(diff) when v(out)={vdd/2} rise=1 td={t3}
.meas tran offset_mv param='abs(offset_low_mv) > abs(offset_high_mv) ? offset_low_mv : offset_high_mv'
.meas tran kickback_low_mv max v(kick) from={t1} to={t2}
.meas tran kickback_high_mv max v(kick) from={t3} to={t4}
.meas tran kickback_mv param='max(kickback_low_mv, kickback_high_mv)'

* PREAMPLIFIER GAIN
* Sampled in the reset phase ten periods in from each end of a ramp.
.meas tran preamp_low_start_mv find v(dout) at={t1+10*period}
.meas tran preamp_low_end_mv find v(dout) at={t2-10*period}
.meas tran preamp_gain_low param='(preamp_low_end_mv-preamp_low_start_mv)/gain_span_mv'
.meas tran preamp_high_start_mv find v(dout) at={t3+10*period}
.meas tran preamp_high_end_mv find v(dout) at={t4-10*period}
.meas tran preamp_gain_high param='(preamp_high_end_mv-preamp_high_start_mv)/gain_span_mv'

.end
