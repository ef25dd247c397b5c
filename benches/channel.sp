Venbia channel, trim searches in Icarus against four targets in the standard range and two in the fine range

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/trim_logic.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/channel_rig.sp

* Targets against the nominal ladder level 0.20 V + (code + offset) x 4.4922 mV,
* which is TAP in the standard range and OUT in the fine range.
.param lsb_tap=4.4921875m
.param target1={0.2+(100+0.3)*lsb_tap}
.param target2={0.2+(180+0.7)*lsb_tap}
.param target3={0.2+(60-0.02)*lsb_tap}
.param target4={0.2+(140+0.02)*lsb_tap}
.param target5={0.2+(40-0.02)*lsb_tap}
.param target6={0.2+(200+0.02)*lsb_tap}

* TARGETS, STARTS AND RANGE
* Each search starts 5 us after its target is applied. The last search of each
* range is followed by about 25 us without a search, in which CMP_EN has fallen,
* the comparator's tail fades, and OUT and the readout current are watched.
* The range changes at 436 us,
* after the fourth search, which clears done, and the fifth start begins a
* fine-range search.
Vtarget target_src 0 pwl(0 {target1} 115u {target1} 115.1u {target2} 215u {target2} 215.1u {target3}
+ 315u {target3} 315.1u {target4} 441u {target4} 441.1u {target5} 541u {target5} 541.1u {target6})
Vstart start 0 pwl(0 0 20u 0 20.002u {vdd} 28u {vdd} 28.002u 0
+ 120u 0 120.002u {vdd} 128u {vdd} 128.002u 0
+ 220u 0 220.002u {vdd} 228u {vdd} 228.002u 0
+ 320u 0 320.002u {vdd} 328u {vdd} 328.002u 0
+ 446u 0 446.002u {vdd} 454u {vdd} 454.002u 0
+ 546u 0 546.002u {vdd} 554u {vdd} 554.002u 0)
Vrange range_src 0 pwl(0 0 436u 0 436.002u {vdd})
Xchannel target_src start range_src out done busy out_of_range sel half cmp_en channel_rig

.save v(out) v(target_src) v(done) v(busy) v(out_of_range) v(cmp_en) v(xchannel.xsipm.readout)

* SOLVER
* Trapezoidal integration, and a step ceiling of 500 ns in place of the
* print step: with the 20 ns ceiling that a bare tran sets, the quiet parts
* of every clock period took as many points as its edges. Both together
* halve the run time and leave every result within 1e-4 LSB
* (doc/failures.md, Run time of the trim searches).
.option method=trap

* Each search ends about 90 us after its start, and the output and target are
* read 4 us later, before the next target is applied.
.control
set num_threads=1

* STEP CONTROL BY PHASE
* ngspice lowers trtol from 7 to 1 in a deck that holds XSPICE devices. The
* supply ramp and the reset keep trtol 1 up to the first start at 20 us,
* because a linearity sample stopped in the same ramp with trtol 7. The
* searches then run with xtrtol 20, which overrides that value. This took the
* runs at typ, slow and fast from 693, 688 and 641 CPU-s to 314, 371 and
* 300, with every error and departure within 5e-5 LSB and every charge within
* 0.0005 pC.
* A run that stops in the first phase is not resumed, because resume would
* start it again from zero and hide the stop.
stop when time > 20u
tran 20n 660u 0 500n
let reached = time[length(time) - 1]
if reached ge 20u
  delete all
  set xtrtol=20
  resume
end
let lsb = 2*4.4921875e-3
let fine_lsb = 4.4921875e-3
meas tran target1 find v(target_src) at=114u
meas tran target2 find v(target_src) at=214u
meas tran target3 find v(target_src) at=314u
meas tran target4 find v(target_src) at=414u
meas tran target5 find v(target_src) at=540u
meas tran target6 find v(target_src) at=640u
meas tran out1 find v(out) at=114u
meas tran out2 find v(out) at=214u
meas tran out3 find v(out) at=314u
meas tran out4 find v(out) at=414u
meas tran out5 find v(out) at=540u
meas tran out6 find v(out) at=640u
meas tran done1 find v(done) at=114u
meas tran done4 find v(done) at=414u
meas tran done5 find v(done) at=540u
meas tran done6 find v(done) at=640u
let error1 = (out1-2*target1)/lsb
let error2 = (out2-2*target2)/lsb
let error3 = (out3-2*target3)/lsb
let error4 = (out4-2*target4)/lsb
let error5 = (out5-target5)/fine_lsb
let error6 = (out6-target6)/fine_lsb
let worst = error1
if abs(error2) > abs(worst)
  let worst = error2
end
if abs(error3) > abs(worst)
  let worst = error3
end
if abs(error4) > abs(worst)
  let worst = error4
end
let fine_worst = error5
if abs(error6) > abs(fine_worst)
  let fine_worst = error6
end
echo "code 100 +0.30 LSB: $&error1 LSB, code 180 +0.70 LSB: $&error2 LSB"
echo "code 60 -0.02 LSB: $&error3 LSB, code 140 +0.02 LSB: $&error4 LSB"
echo "fine range, code 40 -0.02 LSB: $&error5 LSB, code 200 +0.02 LSB: $&error6 LSB"
echo "done after searches 1, 4, 5 and 6: $&done1 V, $&done4 V, $&done5 V, $&done6 V"
echo "error_lsb = $&worst"
echo "fine_error_lsb = $&fine_worst"

* END OF A SEARCH
* From the fall of CMP_EN after the fourth and the sixth search to the end of
* each quiet window: OUT's largest departure from its level at the end of the
* window, in LSB of that range, and the largest charge that has passed the
* readout's 50 Ohm since the fall, either way. The code step from the last
* trial to the rounded code comes at the same clock edge and is counted.
* A fall that is not found leaves the failing 999.
let departure = 999
let end_charge = 999
let readout = v(xchannel.xsipm.readout)/50
let charge = integ(readout)
let fall4 = 0
let fall6 = 0
meas tran fall4 when v(cmp_en)=0.6 fall=1 from=400u to=420u
meas tran fall6 when v(cmp_en)=0.6 fall=1 from=620u to=645u
if (fall4 gt 400e-6) and (fall6 gt 620e-6)
  meas tran level4 avg v(out) from=432u to=434u
  meas tran level6 avg v(out) from=657u to=659u
  meas tran charge4 find charge at=$&fall4
  meas tran charge6 find charge at=$&fall6
  let window4 = (time ge fall4) and (time le 434e-6)
  let window6 = (time ge fall6) and (time le 659e-6)
  let departure4 = vecmax(window4*abs(v(out) - level4))/lsb
  let departure6 = vecmax(window6*abs(v(out) - level6))/fine_lsb
  let charge4_pc = 1e12*vecmax(window4*abs(charge - charge4))
  let charge6_pc = 1e12*vecmax(window6*abs(charge - charge6))
  echo "after CMP_EN falls at $&fall4 s: OUT departs $&departure4 LSB, readout charge $&charge4_pc pC"
  echo "after CMP_EN falls at $&fall6 s: OUT departs $&departure6 LSB, readout charge $&charge6_pc pC"
  let departure = departure4
  if departure6 gt departure
    let departure = departure6
  end
  let end_charge = charge4_pc
  if charge6_pc gt end_charge
    let end_charge = charge6_pc
  end
end
echo "end_departure_lsb = $&departure"
echo "end_charge_pc = $&end_charge"
.endc
.end
