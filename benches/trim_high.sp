Venbia trim near the top of the range, one search over mismatch

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/trim_logic.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/channel_rig.sp

* The target lies 0.45 LSB above code 250 of the nominal transfer, so the
* rounding alone leaves 0.45 LSB, and the divider ratio, the ladder's upper
* weights and the comparator offset add to it in each sample.
.param lsb_tap=4.4921875m
.param target={0.2+(250+0.45)*lsb_tap}

Vtarget target_src 0 {target}
* START AND RANGE
Vstart start 0 pulse(0 {vdd} 20u 2n 2n 8u 100u)
Vrange range_src 0 0

Xchannel target_src start range_src out done busy out_of_range sel half cmp_en channel_rig

.save v(out) v(target_src) v(done) v(out_of_range)

* SOLVER
* Trapezoidal integration, and a step ceiling of 500 ns in place of the
* print step: with the 20 ns ceiling that a bare tran sets, the quiet parts
* of every clock period took as many points as its edges. Both together
* halve the run time and leave every result within 1e-4 LSB
* (doc/failures.md, Run time of the trim searches).
.option method=trap

* The search starts at 20 us and ends about 90 us later.
.control
set num_threads=1

* STEP CONTROL BY PHASE
* As in the channel bench: trtol 1, which ngspice sets for a deck with XSPICE
* devices, through the supply ramp and the reset, and xtrtol 20 from the first
* start at 20 us. A run that stops in the first phase is not resumed, because
* resume would start it again from zero and hide the stop.
stop when time > 20u
tran 20n 116u 0 500n
let reached = time[length(time) - 1]
if reached ge 20u
  delete all
  set xtrtol=20
  resume
end
let lsb = 2*4.4921875e-3
meas tran target find v(target_src) at=114u
meas tran final find v(out) at=114u
meas tran held_done find v(done) at=114u
meas tran range find v(out_of_range) at=114u
echo "target $&target V, output $&final V, done $&held_done V, out of range $&range V"
let error = (final-2*target)/lsb
echo "error_lsb = $&error"
.endc
.end
