Comparator offset and preamplifier gain

.param vdd=1.2
.param vddh=3.3
.param low=0.2
.param high=1.35
.param span=4m
.param period=4u
.param steps=80
.param ramp={steps*period}
.param t1={ramp}
.param t2={ramp+3*period}
.param tstop={t2+ramp}
.param slope={2*span/ramp}

* SUPPLIES
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}

* BIAS
Iicmp icmp 0 10u

* CLOCK
Vclock clockin 0 pulse({vdd} 0 {period/2} 200p 200p {period/2} {period})
xclock clk clockin vdd 0 sg13g2_inv_1

* TAP AND TARGET
Vtap tapsrc 0 pwl(0 {low-span} {t1} {low+span} {t1+1u} {high-span} {t2} {high-span} {tstop} {high+span})
Rtap tapsrc inp 12.5k
Vtarget targetsrc 0 pwl(0 {low} {t1} {low} {t1+1u} {high})
Rtarget targetsrc inn 1k
Ctarget inn 0 2p

* COMPARATOR AND ITS LOAD
xdut vddh vdd 0 inp inn clk out icmp comparator
xload outb out vdd 0 sg13g2_inv_1

* MEASUREMENT NODES
Bdiff diff 0 v={1000*(v(tapsrc)-v(targetsrc))-500*slope*period}
Bgain gain 0 v={(v(xdut.dn)-v(xdut.dp))/slope}
Bkick kick 0 v={1000*abs(v(inp)-v(tapsrc))}

.options method=gear reltol=1e-4
.tran 10n {tstop}
.save v(out) v(clk) v(inp) v(inn) v(diff) v(gain) v(kick) v(xdut.dp) v(xdut.dn) v(xdut.oa) v(xdut.ob)

.meas tran offset_low_mv find v(diff) when v(out)={vdd/2} rise=1 td={period}
.meas tran offset_high_mv find v(diff) when v(out)={vdd/2} rise=1 td={t2+period}
.meas tran offset_mv param='abs(offset_low_mv) > abs(offset_high_mv) ? offset_low_mv : offset_high_mv'
.meas tran preamp_gain_low deriv v(gain) at={period/4+period*steps/2}
.meas tran preamp_gain_high deriv v(gain) at={t2+period/4+period*steps/2}
.meas tran kickback_low_mv max v(kick) from={period} to={t1}
.meas tran kickback_high_mv max v(kick) from={t2} to={tstop}

.end
