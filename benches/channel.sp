Venbia channel, trim searches in Icarus against four targets

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/trim_logic.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/channel_rig.sp

* Targets at the tap, against the nominal transfer 0.20 V + (code + offset) x 4.4922 mV.
.param lsb_tap=4.4921875m
.param target1={0.2+(100+0.3)*lsb_tap}
.param target2={0.2+(180+0.7)*lsb_tap}
.param target3={0.2+(60-0.02)*lsb_tap}
.param target4={0.2+(140+0.02)*lsb_tap}

* TARGETS
* Each search starts 5 us after its target is applied.
Vtarget target_src 0 pwl(0 {target1} 115u {target1} 115.1u {target2} 215u {target2} 215.1u {target3}
+ 315u {target3} 315.1u {target4})
Xchannel target_src out done busy out_of_range tap half channel_rig

.save v(out) v(target_src) v(done) v(busy) v(out_of_range)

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
tran 20n 420u 0 500n
let lsb = 2*4.4921875e-3
meas tran target1 find v(target_src) at=114u
meas tran target2 find v(target_src) at=214u
meas tran target3 find v(target_src) at=314u
meas tran target4 find v(target_src) at=414u
meas tran out1 find v(out) at=114u
meas tran out2 find v(out) at=214u
meas tran out3 find v(out) at=314u
meas tran out4 find v(out) at=414u
meas tran done1 find v(done) at=114u
meas tran done4 find v(done) at=414u
let error1 = (out1-2*target1)/lsb
let error2 = (out2-2*target2)/lsb
let error3 = (out3-2*target3)/lsb
let error4 = (out4-2*target4)/lsb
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
echo "code 100 +0.30 LSB: $&error1 LSB, code 180 +0.70 LSB: $&error2 LSB"
echo "code 60 -0.02 LSB: $&error3 LSB, code 140 +0.02 LSB: $&error4 LSB"
echo "done after searches 1 and 4: $&done1 V, $&done4 V"
echo "error_lsb = $&worst"
.endc
.end
