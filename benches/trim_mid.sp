Venbia trim at mid-scale in both ranges, target just above the channel's own K = 255 level

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/trim_logic.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/channel_rig.sp
.param lsb_tap=4.4921875m

* A first search aims at the nominal K = 255 level of TAP. HALF is high only in
* its last trial, where K = 255, so a bench track-and-hold keeps this part's own
* level from that trial. The second search, from 120 us, aims 0.02 LSB above
* it, ends at K = 255 and rounds up to code 128. Its result carries half an LSB
* plus the ladder's own mid-scale step error. RANGE then rises, and the third
* search, from 220 us, runs in the fine range, where the comparator reads OUT.
* Its last trial, at K = 255, tracks OUT in place of TAP, so its last decision
* is taken 0.02 LSB above the fine range's own K = 255 level, and the held TAP
* level differs from it only by the loop's gain error for the trials before.
Btarget target_src 0 v = time < 115u ? 0.2+127.5*lsb_tap : v(held)+0.02*lsb_tap

* START AND RANGE
Vstart start 0 pulse(0 {vdd} 20u 2n 2n 8u 100u)
Vrange range_src 0 pwl(0 0 216u 0 216.002u {vdd})

Xchannel target_src start range_src out done busy out_of_range sel half cmp_en channel_rig

* BENCH TRACK-AND-HOLD
Ecopy copy 0 sel 0 1
Strack copy held half 0 track
Chold held 0 10p
.model track sw vt=0.6 vh=0.1 ron=1k roff=1e15

* SOLVER
* Trapezoidal integration, and a step ceiling of 500 ns in place of the
* print step: with the 20 ns ceiling that a bare tran sets, the quiet parts
* of every clock period took as many points as its edges. Both together
* halve the run time and leave every result within 1e-4 LSB
* (doc/failures.md, Run time of the trim searches).
.option method=trap

.save v(out) v(target_src) v(done) v(held) v(sel) v(half)

.control
set num_threads=1

* STEP CONTROL BY PHASE
* As in the channel bench: trtol 1, which ngspice sets for a deck with XSPICE
* devices, through the supply ramp and the reset, and xtrtol 20 from the first
* start at 20 us. A run that stops in the first phase is not resumed, because
* resume would start it again from zero and hide the stop.
stop when time > 20u
tran 20n 316u 0 500n
let reached = time[length(time) - 1]
if reached ge 20u
  delete all
  set xtrtol=20
  resume
end
let lsb = 2*4.4921875e-3
let fine_lsb = 4.4921875e-3
meas tran tap255 find v(held) at=114u
meas tran target find v(target_src) at=214u
meas tran final find v(out) at=214u
meas tran held_done find v(done) at=214u
echo "tap at K = 255: $&tap255 V, second target $&target V, done $&held_done V"
let error = (final-2*target)/lsb
echo "error_lsb = $&error"
meas tran fine_target find v(target_src) at=314u
meas tran fine_final find v(out) at=314u
meas tran fine_done find v(done) at=314u
echo "fine range: target $&fine_target V, OUT $&fine_final V, done $&fine_done V"
let fine_error = (fine_final-fine_target)/fine_lsb
echo "fine_error_lsb = $&fine_error"
.endc
.end
