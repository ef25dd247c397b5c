Buffer settling after an 8 pC SiPM pulse, codes 0, 128 and 255

.include ../spice/venbia.spice
.include sipm.sp

.param vrefh=1.35
.param vrefl=0.2
.param target=0.8
.param overvoltage=2
.param rise=1u
.param fire_at=20u
.param window=10u
.param fine=0

* SUPPLIES
* Every macro supply ramps up from zero and the bias starts on its own. The
* SiPM bias is up from the start, because its 1 kOhm and 10 nF filter needs
* about 60 us to settle and the overvoltage must be 2 V when the cells fire.
Vvddh vddh 0 pwl(0 0 {rise} {vddh})
Vvdd vdd 0 pwl(0 0 {rise} {vdd})

* RANGE AND COMPARATOR ENABLE
* RANGE is held through the whole run and the comparator is off, as with a
* held code.
Vrange rangesrc 0 pwl(0 0 {rise} {fine*vdd})
Rrange rangesrc range 200
Vcmp_en cmp_en 0 0

* AVALANCHE
Vfire firesrc 0 pulse(0 {vdd} {fire_at} 100p 100p 1n 1)
Rfire firesrc fire 1k

* CODE 0
Vrefh0 refh0src 0 pwl(0 0 {rise} {vrefh})
Rrefh0 refh0src refh0 10
Vrefl0 refl0src 0 pwl(0 0 {rise} {vrefl})
Rrefl0 refl0src refl0 10
Vtarget0 target0src 0 pwl(0 0 {rise} {target})
Rtarget0 target0src target0 1k
xlow0 low0 vdd 0 sg13g2_tielo
xdac0 vddh vdd 0 refh0 refl0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 cmp0 target0 out0 range cmp_en venbia
Vbias0 bias0 0 {24.5+overvoltage+(2-fine)*vrefl}
xsipm0 out0 bias0 fire sipm

* CODE 128
Vrefh128 refh128src 0 pwl(0 0 {rise} {vrefh})
Rrefh128 refh128src refh128 10
Vrefl128 refl128src 0 pwl(0 0 {rise} {vrefl})
Rrefl128 refl128src refl128 10
Vtarget128 target128src 0 pwl(0 0 {rise} {target})
Rtarget128 target128src target128 1k
xlow128 low128 vdd 0 sg13g2_tielo
xhigh128 high128 vdd 0 sg13g2_tiehi
xdac128 vddh vdd 0 refh128 refl128 low128 low128 low128 low128 low128 low128 low128 high128 low128 low128 cmp128 target128 out128 range cmp_en venbia
Vbias128 bias128 0 {24.5+overvoltage+(1-fine/2)*(vrefl+vrefh)}
xsipm128 out128 bias128 fire sipm

* CODE 255
Vrefh255 refh255src 0 pwl(0 0 {rise} {vrefh})
Rrefh255 refh255src refh255 10
Vrefl255 refl255src 0 pwl(0 0 {rise} {vrefl})
Rrefl255 refl255src refl255 10
Vtarget255 target255src 0 pwl(0 0 {rise} {target})
Rtarget255 target255src target255 1k
xlow255 low255 vdd 0 sg13g2_tielo
xhigh255 high255 vdd 0 sg13g2_tiehi
xdac255 vddh vdd 0 refh255 refl255 high255 high255 high255 high255 high255 high255 high255 high255 low255 low255 cmp255 target255 out255 range cmp_en venbia
Vbias255 bias255 0 {24.5+overvoltage+(2-fine)*vrefh}
xsipm255 out255 bias255 fire sipm

* The run starts from the true state at t = 0, every macro node at zero and the
* SiPM cathodes at their bias. An operating point with the supplies at zero has
* no solution at -40 C, where the MOS channels at zero bias leave some nodes
* without a DC path.
.ic v(xsipm0.cathode)={24.5+overvoltage+(2-fine)*vrefl} v(xsipm128.cathode)={24.5+overvoltage+(1-fine/2)*(vrefl+vrefh)}
+ v(xsipm255.cathode)={24.5+overvoltage+(2-fine)*vrefh}
* A 50 ns step ceiling in place of the 5 ns print step takes a third of the
* run time, and moved the settling time by 5 ns and the charge by 0.5 % at
* most (doc/failures.md, Run time of the settling bench).
.tran 5n {fire_at+window} 0 50n uic

.control
set num_threads=1
foreach pass 0 1
  if $pass eq 0
    set prefix = ""
    set record = settling.txt
  else
    set prefix = "fine_"
    set record = settling_fine.txt
  end
  alterparam fine=$pass
  reset
  save out0 out128 out255 fire v.xsipm0.vcharge#branch v.xsipm128.vcharge#branch v.xsipm255.vcharge#branch
  run
  wrdata $record out0 out128 out255

  * FINAL VALUES
  * meas in .control takes no parameters, so the window end (fire_at plus
  * window, 30 us) is written out here.
  meas tran final0 avg v(out0) from=29.5u to=29.9u
  meas tran final128 avg v(out128) from=29.5u to=29.9u
  meas tran final255 avg v(out255) from=29.5u to=29.9u
  echo "pass $pass: levels $&final0 $&final128 $&final255 V"

  * CHARGE DELIVERED
  * Counted from the avalanche on, since the cells charge with the bias ramp.
  * Each pulse is printed, so that the charge is held from both sides at
  * every code.
  meas tran charge0 integ v.xsipm0.vcharge#branch from=19.9u to=29.9u
  meas tran charge128 integ v.xsipm128.vcharge#branch from=19.9u to=29.9u
  meas tran charge255 integ v.xsipm255.vcharge#branch from=19.9u to=29.9u
  let charge_pc = 1e12*charge0
  echo "{$prefix}charge_pc = $&charge_pc"
  let charge_pc = 1e12*charge128
  echo "{$prefix}charge_pc = $&charge_pc"
  let charge_pc = 1e12*charge255
  echo "{$prefix}charge_pc = $&charge_pc"

  * LAST EXIT FROM THE 1 MV BAND
  let error0 = abs(v(out0)-final0)
  let error128 = abs(v(out128)-final128)
  let error255 = abs(v(out255)-final255)
  meas tran leave0 when error0=1m cross=last
  meas tran leave128 when error128=1m cross=last
  meas tran leave255 when error255=1m cross=last
  meas tran fired when v(fire)=0.6 rise=1

  let settle_us = (leave0-fired)/1u
  if leave128 > leave0
    let settle_us = (leave128-fired)/1u
  end
  if leave255 > leave128 & leave255 > leave0
    let settle_us = (leave255-fired)/1u
  end
  echo "{$prefix}settle_us = $&settle_us"
  destroy all
end
.endc

.end
