Venbia trim at mid-scale, target just above the channel's own K = 255 tap

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/trim_logic.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/channel_rig.sp
.param target_mid={0.2+127.5*4.4921875m}

* A first search near the nominal tap finds this part's own tap at K = 255,
* read on the tenth strobe, where HALF is the trial bit. The second search
* aims 0.02 LSB above it, ends at K = 255 and rounds up to code 128, so its
* result carries half an LSB plus the ladder's own mid-scale step error.
Vtarget target_src 0 {target_mid}
Xchannel target_src out done busy out_of_range channel_rig

.save v(out) v(target_src) v(done) v(xchannel.xdut.tap) v(xchannel.cmp_clk) v(xchannel.half) v(xchannel.c0) v(xchannel.c7)

.control
set num_threads=1
tran 20n 116u 0 10n
meas tran tap255 find v(xchannel.xdut.tap) when v(xchannel.cmp_clk)=0.6 rise=10
meas tran half_bit find v(xchannel.half) when v(xchannel.cmp_clk)=0.6 rise=10
meas tran low_bit find v(xchannel.c0) when v(xchannel.cmp_clk)=0.6 rise=10
meas tran high_bit find v(xchannel.c7) when v(xchannel.cmp_clk)=0.6 rise=10
echo "last trial: HALF $&half_bit V, CODE0 $&low_bit V, CODE7 $&high_bit V"
let aim = tap255 + 0.02*4.4921875e-3
alterparam target_mid = $&aim
reset
tran 20n 116u 0 10n
let lsb = 2*4.4921875e-3
meas tran target find v(target_src) at=114u
meas tran final find v(out) at=114u
meas tran held find v(done) at=114u
let error = (final-2*target)/lsb
echo "done at the end of the search: $&held V"
echo "error_lsb = $&error"
.endc
.end
