Venbia trim at mid-scale, target just above the channel's own K = 255 tap

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/trim_logic.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/channel_rig.sp
.param lsb_tap=4.4921875m

* A first search aims at the nominal K = 255 tap. HALF is high only in its last
* trial, where K = 255, so a bench track-and-hold keeps this part's own tap
* from that trial. The second search, from 120 us, aims 0.02 LSB above it,
* ends at K = 255 and rounds up to code 128. Its result carries half an LSB
* plus the ladder's own mid-scale step error.
Btarget target_src 0 v = time < 115u ? 0.2+127.5*lsb_tap : v(held)+0.02*lsb_tap
Xchannel target_src out done busy out_of_range tap half channel_rig

* BENCH TRACK-AND-HOLD
Ecopy copy 0 tap 0 1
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

.save v(out) v(target_src) v(done) v(held) v(tap) v(half)

.control
set num_threads=1
tran 20n 216u 0 500n
let lsb = 2*4.4921875e-3
meas tran tap255 find v(held) at=114u
meas tran target find v(target_src) at=214u
meas tran final find v(out) at=214u
meas tran held_done find v(done) at=214u
echo "tap at K = 255: $&tap255 V, second target $&target V, done $&held_done V"
let error = (final-2*target)/lsb
echo "error_lsb = $&error"
.endc
.end
