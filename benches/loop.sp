Buffer loop gain with the SiPM load, codes 0 and 255 in both ranges

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/code_source.sp
.param code=0
.param fine=0
.param overvoltage=2
.param lad_guess={0.2+1.15*code/256}
.param out_guess={(2-fine)*lad_guess}

* The loop is opened by a series source between SEL and the pair gate FB, so
* SEL keeps the selector, comparator and divider as its load. The gate
* impedance is far above the selector's output impedance near crossover.
* The control block steps fine and code itself. pm_deg, ugf_mhz and
* dc_gain_db judge the standard range only, and the fine_ figures the fine
* range.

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

* RANGE AND COMPARATOR ENABLE
Vrange range_src 0 {vdd*fine}
Rrange range_src range 200
Vcmp_en cmp_en_src 0 {vdd}
Rcmp_en cmp_en_src cmp_en 200

* KLU cannot add the matrix entries that .nodeset needs, so this deck selects
* Sparse again.
.option sparse

* OPERATING POINT GUESS
* Newton from zero does not find the operating point of the macro at the slow
* corner, whatever the solver and homotopy, though it converges at once from
* near the answer (doc/failures.md). These guesses come from the end of a
* ramped transient and are released before the operating point is accepted.
* The tails of the buffer and the comparator follow the input levels, and OUT
* equals the ladder level in the fine range.
.nodeset v(xcore.vsw)={vddh} v(xcore.vswb)=0 v(xcore.xsup.en)={vddh} v(xcore.xsup.gn)={vddh}
+ v(xcore.xsup.gp)=0 v(xcore.xsup.hold)=0 v(xcore.xsup.sense)=0.04 v(xcore.xsup.sn)=0.006
+ v(xcore.xsup.vd1)={vddh-0.91} v(xcore.xsup.vhs)={vddh-1.83}
+ v(xcore.xbias.vbn)=0.96 v(xcore.xbias.vbp)={vddh-1.1} v(xcore.xbias.nr)=0.12 v(xcore.xbias.r1)=0.08
+ v(xcore.xbias.r2)=0.04 v(xcore.xbias.su)=0 v(xcore.ibuf)={vddh-0.9} v(xcore.icmp)={vddh-1.11} v(xcore.vlim)={vddh-1.09}
+ v(xcore.xbuf.first)=0.86 v(xcore.xbuf.zero)=0.86 v(xcore.xbuf.mirror)=0.85 v(xcore.xbuf.tail)={lad_guess+1.5-0.3*code/255}
+ v(out)={out_guess} v(xcore.vlad)={lad_guess} v(sel)={lad_guess} v(fb)={lad_guess} v(xcore.tap)={out_guess/2} v(xcore.xbuf.u1)={out_guess*7/8} v(xcore.xbuf.u2)={out_guess*6/8}
+ v(xcore.xbuf.u3)={out_guess*5/8} v(xcore.xbuf.l1)={out_guess*3/8} v(xcore.xbuf.l2)={out_guess*2/8} v(xcore.xbuf.l3)={out_guess/8}
+ v(xcore.xcmp.clkb)={vdd} v(xcore.xcmp.q)={vdd} v(xcore.xcmp.qb)=0 v(xcore.xcmp.rb)={vdd} v(xcore.xcmp.sb)={vdd}
+ v(xcore.xcmp.oa)=0 v(xcore.xcmp.ob)=0 v(xcore.xcmp.xp)=0 v(xcore.xcmp.xn)=0 v(xcore.xcmp.bs)=0
+ v(xcore.xcmp.qs)={vdd-0.26} v(xcore.xcmp.ts)=0.3 v(xcore.xcmp.tail)={lad_guess < 0.8 ? lad_guess+1.36 : 2.0}
+ v(xcore.xcmp.diode)={vddh-1.1} v(xcore.xcmp.gate)={vddh-1.1}
+ v(xcore.xcmp.dp)={lad_guess < 0.8 ? 0.97 : 0} v(xcore.xcmp.dn)={lad_guess < 0.8 ? 0 : 0.97}

* Shifter states follow the code bits (HALF is low).
.param bit1={floor(code/1)-2*floor(code/2)} bit2={floor(code/2)-2*floor(code/4)} bit3={floor(code/4)-2*floor(code/8)} bit4={floor(code/8)-2*floor(code/16)} bit5={floor(code/16)-2*floor(code/32)} bit6={floor(code/32)-2*floor(code/64)} bit7={floor(code/64)-2*floor(code/128)} bit8={floor(code/128)-2*floor(code/256)}
.nodeset v(xcore.xls0.a)={(1-0)*vddh} v(xcore.xls0.b)={0*vddh} v(xcore.xls0.ab)={0*vddh} v(xcore.xls0.bb)={(1-0)*vddh} v(xcore.xls0.gh)={0*vddh} v(xcore.xls0.gh1)={0*vddh} v(xcore.xls0.gh2)={0*vddh} v(xcore.xls0.gl)={(1-0)*vddh} v(xcore.xls0.gl1)={(1-0)*vddh} v(xcore.xls0.gl2)={(1-0)*vddh} v(xcore.xls0.nl)={0*vddh} v(xcore.h0)={0*vddh} v(xcore.hb0)={(1-0)*vddh} v(xcore.l0)={(1-0)*vddh} v(xcore.xls0.db)={(1-0)*vdd}
.nodeset v(xcore.xls1.a)={(1-bit1)*vddh} v(xcore.xls1.b)={bit1*vddh} v(xcore.xls1.ab)={bit1*vddh} v(xcore.xls1.bb)={(1-bit1)*vddh} v(xcore.xls1.gh)={bit1*vddh} v(xcore.xls1.gh1)={bit1*vddh} v(xcore.xls1.gh2)={bit1*vddh} v(xcore.xls1.gl)={(1-bit1)*vddh} v(xcore.xls1.gl1)={(1-bit1)*vddh} v(xcore.xls1.gl2)={(1-bit1)*vddh} v(xcore.xls1.nl)={bit1*vddh} v(xcore.h1)={bit1*vddh} v(xcore.hb1)={(1-bit1)*vddh} v(xcore.l1)={(1-bit1)*vddh} v(xcore.xls1.db)={(1-bit1)*vdd}
.nodeset v(xcore.xls2.a)={(1-bit2)*vddh} v(xcore.xls2.b)={bit2*vddh} v(xcore.xls2.ab)={bit2*vddh} v(xcore.xls2.bb)={(1-bit2)*vddh} v(xcore.xls2.gh)={bit2*vddh} v(xcore.xls2.gh1)={bit2*vddh} v(xcore.xls2.gh2)={bit2*vddh} v(xcore.xls2.gl)={(1-bit2)*vddh} v(xcore.xls2.gl1)={(1-bit2)*vddh} v(xcore.xls2.gl2)={(1-bit2)*vddh} v(xcore.xls2.nl)={bit2*vddh} v(xcore.h2)={bit2*vddh} v(xcore.hb2)={(1-bit2)*vddh} v(xcore.l2)={(1-bit2)*vddh} v(xcore.xls2.db)={(1-bit2)*vdd}
.nodeset v(xcore.xls3.a)={(1-bit3)*vddh} v(xcore.xls3.b)={bit3*vddh} v(xcore.xls3.ab)={bit3*vddh} v(xcore.xls3.bb)={(1-bit3)*vddh} v(xcore.xls3.gh)={bit3*vddh} v(xcore.xls3.gh1)={bit3*vddh} v(xcore.xls3.gh2)={bit3*vddh} v(xcore.xls3.gl)={(1-bit3)*vddh} v(xcore.xls3.gl1)={(1-bit3)*vddh} v(xcore.xls3.gl2)={(1-bit3)*vddh} v(xcore.xls3.nl)={bit3*vddh} v(xcore.h3)={bit3*vddh} v(xcore.hb3)={(1-bit3)*vddh} v(xcore.l3)={(1-bit3)*vddh} v(xcore.xls3.db)={(1-bit3)*vdd}
.nodeset v(xcore.xls4.a)={(1-bit4)*vddh} v(xcore.xls4.b)={bit4*vddh} v(xcore.xls4.ab)={bit4*vddh} v(xcore.xls4.bb)={(1-bit4)*vddh} v(xcore.xls4.gh)={bit4*vddh} v(xcore.xls4.gh1)={bit4*vddh} v(xcore.xls4.gh2)={bit4*vddh} v(xcore.xls4.gl)={(1-bit4)*vddh} v(xcore.xls4.gl1)={(1-bit4)*vddh} v(xcore.xls4.gl2)={(1-bit4)*vddh} v(xcore.xls4.nl)={bit4*vddh} v(xcore.h4)={bit4*vddh} v(xcore.hb4)={(1-bit4)*vddh} v(xcore.l4)={(1-bit4)*vddh} v(xcore.xls4.db)={(1-bit4)*vdd}
.nodeset v(xcore.xls5.a)={(1-bit5)*vddh} v(xcore.xls5.b)={bit5*vddh} v(xcore.xls5.ab)={bit5*vddh} v(xcore.xls5.bb)={(1-bit5)*vddh} v(xcore.xls5.gh)={bit5*vddh} v(xcore.xls5.gh1)={bit5*vddh} v(xcore.xls5.gh2)={bit5*vddh} v(xcore.xls5.gl)={(1-bit5)*vddh} v(xcore.xls5.gl1)={(1-bit5)*vddh} v(xcore.xls5.gl2)={(1-bit5)*vddh} v(xcore.xls5.nl)={bit5*vddh} v(xcore.h5)={bit5*vddh} v(xcore.hb5)={(1-bit5)*vddh} v(xcore.l5)={(1-bit5)*vddh} v(xcore.xls5.db)={(1-bit5)*vdd}
.nodeset v(xcore.xls6.a)={(1-bit6)*vddh} v(xcore.xls6.b)={bit6*vddh} v(xcore.xls6.ab)={bit6*vddh} v(xcore.xls6.bb)={(1-bit6)*vddh} v(xcore.xls6.gh)={bit6*vddh} v(xcore.xls6.gh1)={bit6*vddh} v(xcore.xls6.gh2)={bit6*vddh} v(xcore.xls6.gl)={(1-bit6)*vddh} v(xcore.xls6.gl1)={(1-bit6)*vddh} v(xcore.xls6.gl2)={(1-bit6)*vddh} v(xcore.xls6.nl)={bit6*vddh} v(xcore.h6)={bit6*vddh} v(xcore.hb6)={(1-bit6)*vddh} v(xcore.l6)={(1-bit6)*vddh} v(xcore.xls6.db)={(1-bit6)*vdd}
.nodeset v(xcore.xls7.a)={(1-bit7)*vddh} v(xcore.xls7.b)={bit7*vddh} v(xcore.xls7.ab)={bit7*vddh} v(xcore.xls7.bb)={(1-bit7)*vddh} v(xcore.xls7.gh)={bit7*vddh} v(xcore.xls7.gh1)={bit7*vddh} v(xcore.xls7.gh2)={bit7*vddh} v(xcore.xls7.gl)={(1-bit7)*vddh} v(xcore.xls7.gl1)={(1-bit7)*vddh} v(xcore.xls7.gl2)={(1-bit7)*vddh} v(xcore.xls7.nl)={bit7*vddh} v(xcore.h7)={bit7*vddh} v(xcore.hb7)={(1-bit7)*vddh} v(xcore.l7)={(1-bit7)*vddh} v(xcore.xls7.db)={(1-bit7)*vdd}
.nodeset v(xcore.xls8.a)={(1-bit8)*vddh} v(xcore.xls8.b)={bit8*vddh} v(xcore.xls8.ab)={bit8*vddh} v(xcore.xls8.bb)={(1-bit8)*vddh} v(xcore.xls8.gh)={bit8*vddh} v(xcore.xls8.gh1)={bit8*vddh} v(xcore.xls8.gh2)={bit8*vddh} v(xcore.xls8.gl)={(1-bit8)*vddh} v(xcore.xls8.gl1)={(1-bit8)*vddh} v(xcore.xls8.gl2)={(1-bit8)*vddh} v(xcore.xls8.nl)={bit8*vddh} v(xcore.h8)={bit8*vddh} v(xcore.hb8)={(1-bit8)*vddh} v(xcore.l8)={(1-bit8)*vddh} v(xcore.xls8.db)={(1-bit8)*vdd}

* RANGE AND ENABLE SHIFTERS, SELECTOR AND BUFFER BRANCHES
.nodeset v(xcore.xbuf.replica)=0.85 v(xcore.xbuf.plate)=0.86 v(xcore.xbuf.zero2)=0.86 v(xcore.xbuf.trip)=0 v(xcore.xbuf.kick)={vddh} v(xcore.xbuf.boost)={vddh}
.nodeset v(xcore.xlsr.a)={(1-fine)*vddh} v(xcore.xlsr.b)={fine*vddh} v(xcore.xlsr.ab)={fine*vddh} v(xcore.xlsr.bb)={(1-fine)*vddh} v(xcore.xlsr.gh)={fine*vddh} v(xcore.xlsr.gh1)={fine*vddh} v(xcore.xlsr.gh2)={fine*vddh} v(xcore.xlsr.gl)={(1-fine)*vddh} v(xcore.xlsr.gl1)={(1-fine)*vddh} v(xcore.xlsr.gl2)={(1-fine)*vddh} v(xcore.xlsr.nl)={fine*vddh} v(xcore.fine)={fine*vddh} v(xcore.fineb)={(1-fine)*vddh} v(xcore.lr)={(1-fine)*vddh} v(xcore.xlsr.db)={(1-fine)*vdd}
.nodeset v(xcore.xlse.a)=0 v(xcore.xlse.b)={vddh} v(xcore.xlse.ab)={vddh} v(xcore.xlse.bb)=0 v(xcore.xlse.gh)={vddh} v(xcore.xlse.gh1)={vddh} v(xcore.xlse.gh2)={vddh} v(xcore.xlse.gl)=0 v(xcore.xlse.gl1)=0 v(xcore.xlse.gl2)=0 v(xcore.xlse.nl)={vddh} v(xcore.en)={vddh} v(xcore.enb)=0 v(xcore.le)=0 v(xcore.xlse.db)=0
.nodeset v(xcore.xsel.lateb)={(1-fine)*vddh} v(xcore.xsel.tapoff)={fine*vddh} v(xcore.xsel.tapon)={(1-fine)*vddh} v(xcore.xsel.tp1)={fine*vddh}
+ v(xcore.xsel.outon)={fine*vddh} v(xcore.xsel.outoff)={(1-fine)*vddh} v(xcore.xsel.on1)={fine*vddh}

* MACRO, LOOP BREAK AND LOAD
Xcore vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out range cmp_en fb sel venbia_open
Vinject fb sel dc 0 ac 1
Vbias vbias 0 {24.5+overvoltage+out_guess}
Vfire fire 0 0
Xsipm out vbias fire sipm

.control
set num_threads=1
let pm_deg = 360
let ugf_mhz = 1e3
let dc_gain_db = 1e3
let fine_pm_deg = 360
let fine_ugf_mhz = 1e3
let fine_ugf_high_mhz = 1e3
let fine_dc_gain_db = 1e3
foreach range 0 1
  foreach value 0 255
    alterparam fine=$range
    alterparam code=$value
    reset
    save out fb sel
    ac dec 40 10 100meg

    * LOOP GAIN AND AMPLIFIER GAIN
    let loop = -v(sel)/v(fb)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    wrdata loop_{$range}_{$value}.txt loop_db loop_deg
    let open_db = db(-v(out)/v(fb))
    meas ac ugf_hz when loop_db=0 fall=1
    meas ac phase_deg find loop_deg when loop_db=0 fall=1
    meas ac gain_db find open_db at=10
    echo "range $range code $value: margin {180+$&phase_deg} deg, crossover {$&ugf_hz/1e6} MHz, gain $&gain_db dB"

    * WORST OF EACH RANGE
    let margin = 180+phase_deg
    let crossover = ugf_hz/1e6
    if $range = 0
      if margin < pm_deg
        let pm_deg = margin
      end
      if crossover < ugf_mhz
        let ugf_mhz = crossover
      end
      if gain_db < dc_gain_db
        let dc_gain_db = gain_db
      end
    else
      if margin < fine_pm_deg
        let fine_pm_deg = margin
      end
      if crossover < fine_ugf_mhz
        let fine_ugf_mhz = crossover
      end
      if (fine_ugf_high_mhz eq 1e3) or (crossover > fine_ugf_high_mhz)
        let fine_ugf_high_mhz = crossover
      end
      if gain_db < fine_dc_gain_db
        let fine_dc_gain_db = gain_db
      end
    end
    destroy all
  end
end
print pm_deg ugf_mhz dc_gain_db
print fine_pm_deg fine_ugf_mhz fine_ugf_high_mhz fine_dc_gain_db
.endc

.end
