Venbia linearity, all 256 codes, each from its own operating point

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/code_source.sp
.param code=0

* Each code's level is the operating point of the macro with that code held,
* which is the settled level that the carry bench reads at the end of each
* dwell. A transient count of all 256 codes stopped with "timestep too small"
* at vddh near 70 us (doc/failures.md), and a DC sweep of a code source
* needs gmin stepping at every latch flip (5 s a code), while an operating
* point from the guesses below takes about 2 s.

* SUPPLIES AND REFERENCE PADS
Vvddh vddh_src 0 {vddh}
Rvddh vddh_src vddh 0.5
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Vrefh refh_src 0 1.35
Rrefh refh_src vrefh 10
Vrefl refl_src 0 0.20
Rrefl refl_src vrefl 10

* CODE, TARGET AND STROBE
Xcode 0 c0 c1 c2 c3 c4 c5 c6 c7 half code_source value={code} lsb_half=0
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Rstrobe cmp_clk 0 200

.param shift=0
.param out_guess={0.4+2*1.15*code/256+shift}
* OPERATING POINT GUESS
* Newton from zero does not find the operating point of the macro at the slow
* corner, whatever the solver and homotopy, though it converges at once from
* near the answer (doc/failures.md). These guesses come from the end of a
* ramped transient and are released before the operating point is accepted.
.nodeset v(xdut.xcore.vsw)={vddh} v(xdut.xcore.vswb)=0 v(xdut.xcore.xsup.en)={vddh} v(xdut.xcore.xsup.gn)={vddh}
+ v(xdut.xcore.xsup.gp)=0 v(xdut.xcore.xsup.hold)=0 v(xdut.xcore.xsup.sense)=0.04 v(xdut.xcore.xsup.sn)=0.006
+ v(xdut.xcore.xsup.vd1)={vddh-0.91} v(xdut.xcore.xsup.vhs)={vddh-1.83}
+ v(xdut.xcore.xbias.vbn)=0.96 v(xdut.xcore.xbias.vbp)={vddh-1.1} v(xdut.xcore.xbias.nr)=0.12 v(xdut.xcore.xbias.r1)=0.08
+ v(xdut.xcore.xbias.r2)=0.04 v(xdut.xcore.xbias.su)=0 v(xdut.xcore.ibuf)={vddh-0.9} v(xdut.xcore.icmp)={vddh-1.11} v(xdut.xcore.vlim)={vddh-1.09}
+ v(xdut.xcore.xbuf.first)=0.86 v(xdut.xcore.xbuf.zero)=0.86 v(xdut.xcore.xbuf.mirror)=0.85 v(xdut.xcore.xbuf.tail)={vddh-1.3}
+ v(out)={out_guess} v(xdut.xcore.vlad)={out_guess/2} v(xdut.xcore.xbuf.u1)={out_guess*7/8} v(xdut.xcore.xbuf.u2)={out_guess*6/8}
+ v(xdut.xcore.xbuf.u3)={out_guess*5/8} v(xdut.xcore.xbuf.l1)={out_guess*3/8} v(xdut.xcore.xbuf.l2)={out_guess*2/8} v(xdut.xcore.xbuf.l3)={out_guess/8}
+ v(xdut.xcore.xcmp.clkb)={vdd} v(xdut.xcore.xcmp.q)={vdd} v(xdut.xcore.xcmp.qb)=0 v(xdut.xcore.xcmp.rb)={vdd} v(xdut.xcore.xcmp.sb)={vdd}
+ v(xdut.xcore.xcmp.oa)=0 v(xdut.xcore.xcmp.ob)=0 v(xdut.xcore.xcmp.xp)=0 v(xdut.xcore.xcmp.xn)=0 v(xdut.xcore.xcmp.bs)=0
+ v(xdut.xcore.xcmp.qs)={vdd-0.26} v(xdut.xcore.xcmp.ts)=0.3 v(xdut.xcore.xcmp.tail)={vddh-1.44}
+ v(xdut.xcore.xcmp.dp)={out_guess < 1.6 ? 0.97 : 0} v(xdut.xcore.xcmp.dn)={out_guess < 1.6 ? 0 : 0.97}

* Shifter states follow the code bits (HALF is low).
.param bit1={floor(code/1)-2*floor(code/2)} bit2={floor(code/2)-2*floor(code/4)} bit3={floor(code/4)-2*floor(code/8)} bit4={floor(code/8)-2*floor(code/16)} bit5={floor(code/16)-2*floor(code/32)} bit6={floor(code/32)-2*floor(code/64)} bit7={floor(code/64)-2*floor(code/128)} bit8={floor(code/128)-2*floor(code/256)}
.nodeset v(xdut.xcore.xls0.a)={(1-0)*vddh} v(xdut.xcore.xls0.b)={0*vddh} v(xdut.xcore.xls0.ab)={0*vddh} v(xdut.xcore.xls0.bb)={(1-0)*vddh} v(xdut.xcore.xls0.gh)={0*vddh} v(xdut.xcore.xls0.gh1)={0*vddh} v(xdut.xcore.xls0.gh2)={0*vddh} v(xdut.xcore.xls0.gl)={(1-0)*vddh} v(xdut.xcore.xls0.gl1)={(1-0)*vddh} v(xdut.xcore.xls0.gl2)={(1-0)*vddh} v(xdut.xcore.xls0.nl)={0*vddh} v(xdut.xcore.h0)={0*vddh} v(xdut.xcore.hb0)={(1-0)*vddh} v(xdut.xcore.l0)={(1-0)*vddh} v(xdut.xcore.xls0.db)={(1-0)*vdd}
.nodeset v(xdut.xcore.xls1.a)={(1-bit1)*vddh} v(xdut.xcore.xls1.b)={bit1*vddh} v(xdut.xcore.xls1.ab)={bit1*vddh} v(xdut.xcore.xls1.bb)={(1-bit1)*vddh} v(xdut.xcore.xls1.gh)={bit1*vddh} v(xdut.xcore.xls1.gh1)={bit1*vddh} v(xdut.xcore.xls1.gh2)={bit1*vddh} v(xdut.xcore.xls1.gl)={(1-bit1)*vddh} v(xdut.xcore.xls1.gl1)={(1-bit1)*vddh} v(xdut.xcore.xls1.gl2)={(1-bit1)*vddh} v(xdut.xcore.xls1.nl)={bit1*vddh} v(xdut.xcore.h1)={bit1*vddh} v(xdut.xcore.hb1)={(1-bit1)*vddh} v(xdut.xcore.l1)={(1-bit1)*vddh} v(xdut.xcore.xls1.db)={(1-bit1)*vdd}
.nodeset v(xdut.xcore.xls2.a)={(1-bit2)*vddh} v(xdut.xcore.xls2.b)={bit2*vddh} v(xdut.xcore.xls2.ab)={bit2*vddh} v(xdut.xcore.xls2.bb)={(1-bit2)*vddh} v(xdut.xcore.xls2.gh)={bit2*vddh} v(xdut.xcore.xls2.gh1)={bit2*vddh} v(xdut.xcore.xls2.gh2)={bit2*vddh} v(xdut.xcore.xls2.gl)={(1-bit2)*vddh} v(xdut.xcore.xls2.gl1)={(1-bit2)*vddh} v(xdut.xcore.xls2.gl2)={(1-bit2)*vddh} v(xdut.xcore.xls2.nl)={bit2*vddh} v(xdut.xcore.h2)={bit2*vddh} v(xdut.xcore.hb2)={(1-bit2)*vddh} v(xdut.xcore.l2)={(1-bit2)*vddh} v(xdut.xcore.xls2.db)={(1-bit2)*vdd}
.nodeset v(xdut.xcore.xls3.a)={(1-bit3)*vddh} v(xdut.xcore.xls3.b)={bit3*vddh} v(xdut.xcore.xls3.ab)={bit3*vddh} v(xdut.xcore.xls3.bb)={(1-bit3)*vddh} v(xdut.xcore.xls3.gh)={bit3*vddh} v(xdut.xcore.xls3.gh1)={bit3*vddh} v(xdut.xcore.xls3.gh2)={bit3*vddh} v(xdut.xcore.xls3.gl)={(1-bit3)*vddh} v(xdut.xcore.xls3.gl1)={(1-bit3)*vddh} v(xdut.xcore.xls3.gl2)={(1-bit3)*vddh} v(xdut.xcore.xls3.nl)={bit3*vddh} v(xdut.xcore.h3)={bit3*vddh} v(xdut.xcore.hb3)={(1-bit3)*vddh} v(xdut.xcore.l3)={(1-bit3)*vddh} v(xdut.xcore.xls3.db)={(1-bit3)*vdd}
.nodeset v(xdut.xcore.xls4.a)={(1-bit4)*vddh} v(xdut.xcore.xls4.b)={bit4*vddh} v(xdut.xcore.xls4.ab)={bit4*vddh} v(xdut.xcore.xls4.bb)={(1-bit4)*vddh} v(xdut.xcore.xls4.gh)={bit4*vddh} v(xdut.xcore.xls4.gh1)={bit4*vddh} v(xdut.xcore.xls4.gh2)={bit4*vddh} v(xdut.xcore.xls4.gl)={(1-bit4)*vddh} v(xdut.xcore.xls4.gl1)={(1-bit4)*vddh} v(xdut.xcore.xls4.gl2)={(1-bit4)*vddh} v(xdut.xcore.xls4.nl)={bit4*vddh} v(xdut.xcore.h4)={bit4*vddh} v(xdut.xcore.hb4)={(1-bit4)*vddh} v(xdut.xcore.l4)={(1-bit4)*vddh} v(xdut.xcore.xls4.db)={(1-bit4)*vdd}
.nodeset v(xdut.xcore.xls5.a)={(1-bit5)*vddh} v(xdut.xcore.xls5.b)={bit5*vddh} v(xdut.xcore.xls5.ab)={bit5*vddh} v(xdut.xcore.xls5.bb)={(1-bit5)*vddh} v(xdut.xcore.xls5.gh)={bit5*vddh} v(xdut.xcore.xls5.gh1)={bit5*vddh} v(xdut.xcore.xls5.gh2)={bit5*vddh} v(xdut.xcore.xls5.gl)={(1-bit5)*vddh} v(xdut.xcore.xls5.gl1)={(1-bit5)*vddh} v(xdut.xcore.xls5.gl2)={(1-bit5)*vddh} v(xdut.xcore.xls5.nl)={bit5*vddh} v(xdut.xcore.h5)={bit5*vddh} v(xdut.xcore.hb5)={(1-bit5)*vddh} v(xdut.xcore.l5)={(1-bit5)*vddh} v(xdut.xcore.xls5.db)={(1-bit5)*vdd}
.nodeset v(xdut.xcore.xls6.a)={(1-bit6)*vddh} v(xdut.xcore.xls6.b)={bit6*vddh} v(xdut.xcore.xls6.ab)={bit6*vddh} v(xdut.xcore.xls6.bb)={(1-bit6)*vddh} v(xdut.xcore.xls6.gh)={bit6*vddh} v(xdut.xcore.xls6.gh1)={bit6*vddh} v(xdut.xcore.xls6.gh2)={bit6*vddh} v(xdut.xcore.xls6.gl)={(1-bit6)*vddh} v(xdut.xcore.xls6.gl1)={(1-bit6)*vddh} v(xdut.xcore.xls6.gl2)={(1-bit6)*vddh} v(xdut.xcore.xls6.nl)={bit6*vddh} v(xdut.xcore.h6)={bit6*vddh} v(xdut.xcore.hb6)={(1-bit6)*vddh} v(xdut.xcore.l6)={(1-bit6)*vddh} v(xdut.xcore.xls6.db)={(1-bit6)*vdd}
.nodeset v(xdut.xcore.xls7.a)={(1-bit7)*vddh} v(xdut.xcore.xls7.b)={bit7*vddh} v(xdut.xcore.xls7.ab)={bit7*vddh} v(xdut.xcore.xls7.bb)={(1-bit7)*vddh} v(xdut.xcore.xls7.gh)={bit7*vddh} v(xdut.xcore.xls7.gh1)={bit7*vddh} v(xdut.xcore.xls7.gh2)={bit7*vddh} v(xdut.xcore.xls7.gl)={(1-bit7)*vddh} v(xdut.xcore.xls7.gl1)={(1-bit7)*vddh} v(xdut.xcore.xls7.gl2)={(1-bit7)*vddh} v(xdut.xcore.xls7.nl)={bit7*vddh} v(xdut.xcore.h7)={bit7*vddh} v(xdut.xcore.hb7)={(1-bit7)*vddh} v(xdut.xcore.l7)={(1-bit7)*vddh} v(xdut.xcore.xls7.db)={(1-bit7)*vdd}
.nodeset v(xdut.xcore.xls8.a)={(1-bit8)*vddh} v(xdut.xcore.xls8.b)={bit8*vddh} v(xdut.xcore.xls8.ab)={bit8*vddh} v(xdut.xcore.xls8.bb)={(1-bit8)*vddh} v(xdut.xcore.xls8.gh)={bit8*vddh} v(xdut.xcore.xls8.gh1)={bit8*vddh} v(xdut.xcore.xls8.gh2)={bit8*vddh} v(xdut.xcore.xls8.gl)={(1-bit8)*vddh} v(xdut.xcore.xls8.gl1)={(1-bit8)*vddh} v(xdut.xcore.xls8.gl2)={(1-bit8)*vddh} v(xdut.xcore.xls8.nl)={bit8*vddh} v(xdut.xcore.h8)={bit8*vddh} v(xdut.xcore.hb8)={(1-bit8)*vddh} v(xdut.xcore.l8)={(1-bit8)*vddh} v(xdut.xcore.xls8.db)={(1-bit8)*vdd}

* MACRO AND LOAD
* Standard range, comparator off, as with a held code.
Rrange range 0 200
Rcmp_en cmp_en 0 200
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out range cmp_en venbia
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm

* KLU cannot add the matrix entries that .nodeset needs, so this deck selects
* Sparse again. At slow, Newton from the guesses needs more than the default
* 100 iterations at codes 24 to 31, and gmin stepping, source stepping and the
* transient fallback then all fail; with 1000, codes 24 and 25 converge in
* about 2 s.
.option sparse itl1=1000

* Each level is echoed for tools/linearity.py as "level CODE" and then the output
* and tap, each as whole millivolts and the rest in volts, because echo gives
* six digits. Newton from the guesses fails at a few codes (149 and 173 of two
* typical samples, 26 to 31 at slow), and a guess for OUT 20 or 50 mV away then
* converges, so a code whose operating point fails is tried again from those. A
* code that fails every guess prints "level CODE" alone, and the post then fails.
* A level that the transient fallback gave is not a settled operating point, so
* the post also fails on a "Transient op finished" line of the log.
.control
set num_threads=1
let value = 0
while value < 256
  set found = 0
  foreach guess 0 -0.02 0.02 -0.05 0.05
    if $found eq 0
      alterparam code=$&value
      alterparam shift=$guess
      reset
      op
      let converged = 0
      let converged = 1 + 0*v(out)
      if converged > 0
        let out_mv = floor(1000*v(out))
        let out_rest = v(out) - out_mv/1000
        let tap_mv = floor(1000*v(xdut.xcore.tap))
        let tap_rest = v(xdut.xcore.tap) - tap_mv/1000
        echo "level $&value $&out_mv $&out_rest $&tap_mv $&tap_rest"
        set found = 1
      end
      destroy all
    end
  end
  if $found eq 0
    echo "level $&value"
  end
  let value = value + 1
end
.endc
.end
