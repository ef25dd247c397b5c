# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Macro operating point with kit buffers on the code pins

The operating point of the whole macro failed (gmin stepping, source stepping and the
transient operating point all gave up) when the code pins were driven by `sg13g2_buf_2`
cells. The same macro converged at once with the pins driven through 200 Ohm. Later cell
changes (comparator rework, bias decoupling) made even that operating point fail.
The endpoints, linearity, channel, idle, startup and shifters benches therefore ramp
the supplies from zero in a transient. The noise and loop benches, which need an
operating point for .noise and .ac, set a 10 GOhm shunt on every node; with it the
loop bench converges at typical and fast but not at slow, so the slow phase margin
is listed as pending (87.9 deg in an earlier run without the shunt).

## Code sweep by DC continuation

A DC sweep of all 256 codes lost convergence at the first code step, because a level
shifter latch has to flip between two sweep points. The linearity bench now counts
through the codes in a transient, 2 us per code, and reads each level just before the
next code.

## Shifter driver node over its capacitance budget

The gate-logic node that drives the HB stage carried 50 fF, over the 40 fF allowed for
internal nodes. The HB driver was reduced to 10/4 um and the three series PMOS to 5 um,
which brings it to 39.5 fF for 0.04 ns more delay at slow.

## References up before VDDH

With VDDH at 0 V and the references up, about 19 mA flows from VREFH through the
transmission-gate PMOS wells into VDDH. The shifters can't prevent this, because the
path is the PMOS bulk diode. The benches ramp the references with VDDH, and the
datasheet must require that VDDH is up before the references are applied.

## Shifters bench reporting zero failures with no data

An early shifters bench printed `failures = 0` when its operating point failed and
its vectors were empty. It now starts from 999 failures and 1 s of delay, and only a
run that reaches its last window overwrites them.

## Shifters bench run time

A 1 us supply ramp took 630 of 1450 time points at slow, so the ramp is 0.2 us. With
the switch supply and the extracted ladder a run took 15 CPU-s with KLU (46 s with
Sparse, whose fill-in grew with the shared driver rails), and the four edges took 674
of 1453 time points. The bench now toggles twice (rise and fall) from 2.5 us, once the
rails are up at slow, for about 12.5 CPU-s a run. The 400 runs are still the largest
share of the sign-off.

With second-order gear a nominal slow run took 3780 Newton iterations (981 time
points, 287 of them rejected), and device evaluation took 9.0 of its 11.6 s. About 275
iterations went into an operating point at t = 0 that fails at xsup.gp, where no
device conducts with every supply at zero, before the transient fallback. The deck
now starts from the all-zero state with `uic`, which is that operating point exactly,
and integrates with trap: 2591 iterations (686 time points) and the same figures.
Over 40 mismatch samples (20 at each end of VDDH) the delays of the two methods
differed by 1.1 ps at most. All 400 runs of the rows then gave 0 failures, 1.92 to
2.00 ns at 3.0 V and 1.83 to 1.90 ns at 3.6 V, in 69 CPU-minutes on a loaded 8-core
machine (`signoff sim ... shifters --corner slow --samples 200 --at vdd=1.08 --at
vddh=3.0,3.6 -j 3`, 2026-12-23 22:28 to 22:52), against 86 in the sign-off before.
A looser trtol (10) would save another 12 % of the iterations, but it spreads the
points at the edges and in the power-up, where the overlap check reads every point,
so it is not used.

## Buffer open-loop gain short of 80 dB

The first buffer gave 73.3 dB at code 0 and 75.2 dB at code 255 (typ). The 50 kOhm
divider loads the output stage to a gain of 40 to 50, and the l = 2 um NMOS mirror
held the first stage near 115. A w = 60 um, l = 6 um mirror brings it to 80.2, 83.8
and 83.2 dB at codes 0, 128 and 255 (typ), and 86 dB at 2.69 V on 3.0 V (slow).

## No operating point for several macros at slow

With two or three macros in one deck, the slow-corner operating point failed with
singular ladder nodes. The loop bench sets a nodeset on each OUT. The settling bench
starts from ramped supplies and lets the bias start itself.

## Timestep too small at code edges

The channel bench stopped with "timestep too small" in a shifter latch node 4 ns after
a clock edge, in the second search, and the linearity count stopped the same way at
a code edge. Trapezoidal integration and a shunt conductance did not help. A maximum
step of 10 ns in the channel bench and 50 ns in the linearity bench, with decoupled
supply pins, lets both runs finish.

## Comparator offset from kickback

The first comparator showed +1.4 to +3.4 mV of systematic offset. The latch kicked
TAP by about 10 mV, and because TAP (12.5 kOhm) and TARGET (1 kOhm and the pad) have
unequal source impedances, the kick became differential just as the latch decided.
A 5.4 pF MIM capacitor on each preamp output, a smaller latch input pair, a slower
inverted clock and weak reset devices bring the nominal offset to -0.006 mV.

## Preamp gain of 4.8

With w = 120 um, l = 3.2 um the hv PMOS pair sat in moderate inversion and the gain
was 4.8. A w = 480 um, l = 1 um pair gives about 12.

## Preamp pair in triode at the fast corner

At the fast corner and TARGET = 0.20 V the bias current and rppd spread raised the
load drop about 1.5 times, which put the outputs at 0.73 V against a pair source at
0.76 V. Gain fell to 0.48. Tying the pair's well to VDDH raises VSG by the body
effect, puts the tail at 1.49 V, and restores a gain of 12.1.

## Timestep too small in mismatch runs

The comparator bench stopped with "timestep too small" at a strobe edge in one of 20
mismatch samples, on a different node for each change of the deck. A 1 pF MIM
capacitor on each rail of the bias loop was added, since the loop had no dominant
pole of its own, but it did not remove the stops. The comparator bench now limits
its step to 10 ns.

## Shifter overlap and reference-pad burst during power-up

In about 5 % of the slow-corner mismatch samples at VDDH = 3.0 V, shifter 0 turned on
both switches of its leg for about 0.4 ns while the supplies ramped, and the startup
bench drew up to 2.8 mA from a reference pad. Most of that peak was not a short from
VREFH to VREFL. When VDD came up after VDDH, eight legs that had floated near 1.2 V
connected to VREFL at once and dumped their charge (VREFL 3.07 mA, VREFH 44 uA), so
holding the switches open and then releasing them would only have moved the burst.
The switch drivers now take their supply from two rails made by `switch_supply`,
which holds every switch open until VDD and VDDH are valid and then ramps the rails
in about 1 us, so the legs connect slowly. With the code pins held from the start, the
peak is 14 to 26 uA at every corner, most of it the static ladder current.

Two detector faults were met on the way. The VDDH diode chain (w = 1 um, l = 2 um)
gave only 0.49 V at slow and 3.0 V, and the hysteresis device (l = 4 um, about 6 uA)
held SENSE at 2.0 V with VDD at 1.08 V, so the rails never came up. Wider diodes with
a longer load, and an l = 40 um hysteresis device, fixed both.

## Reference-pad spike from a code pin on VDD logic

Hand decks made from the slow deck of `signoff sim signoff/venbia.toml startup --corner
slow` on 200d736 (ss, -40 C, VDDH 3.0 V, VDD 1.08 V, code 128) drove CODE7 from an
sg13g2_buf_2 on VDD with its input tied to VDD. With VDD rising over 1 ms from 1 ms
after VDDH was up, the switch rails crossed 0.5 V at VDD 0.8620 V, the CODE7 shifter
resolved 2.2 us later at VDD 0.8643 V, and its leg changed over on full rails: VREFH
sourced 484 uA and VREFL 426 uA, each above 100 uA for about 0.3 ns. With VDD rising
as VDDH arrived, the rails released at the same VDD, the shifter resolved 0.7 us after
them, inside the rails' 1 us ramp, and the peak was 22.6 uA. The cause is the supply
sense's VDD trip: it is a scaled copy of a shifter input, so it sits at the VDD where
a latch whose input rises with VDD resolves, with no margin, and a latch that resolves
after the rails' ramp switches its leg on live rails. Why the latch resolves later
when VDDH has stood alone was not traced. There is no circuit fix yet: the datasheet
states the 100 uA bound for held pins and this case as failing, and the case stays
open on `signoff/pending` (power_up_vdd_code_pins).

## Floating stack nodes and the operating point

The operating point of the whole macro failed without a shunt at the typical corner
(gmin stepping, source stepping and the transient fallback all gave up), while the
same macro with ideal levels in place of the shifters converged. A 10 fS shunt on
every node was enough, and comparing the operating points with 1 pS and 10 fS shunts
showed the nodes whose voltage the shunt set: gh1 and gh2, inside the series PMOS
stack of every shifter's break-before-make gate. With a high and L high both stack
devices are off, and the kit's PSP models stamp no gmin across their junctions, so
the node has no DC path at all. A small NMOS from each stack node to VSS, driven by
the gate of the PMOS above it, now holds the node in every state without static
current. The loop and noise benches run without a shunt at typ and fast.

At the slow corner, with `switch_supply` in place, the operating point of the loop and
noise benches still failed, with KLU and with Sparse, and with pseudo-transient
continuation (`optran`) too, although no node floats there. From the end state of a
ramped transient given as .nodeset lines it converged at once, so the trouble is
Newton's path from zero, not the answer. Both benches now give guesses for the bias,
switch supply, buffer, comparator and shifter nodes, written from the code, and the
loop bench runs one macro at a time (codes 0 and 255) like the noise bench. KLU cannot
add the matrix entries that .nodeset needs, so both decks select Sparse.

## Timestep too small

The stops seen in the first channel had three causes.

- The 100 nF pin capacitor of the bench supplies. Once the step shrank at a fast
  edge, C/h on the supply node swamped every device current by more than Newton's
  current tolerance can resolve, so the step kept shrinking ("trouble with node
  vddh"). The pins now carry 1 nF of on-chip decoupling.
- The Sparse 1.3 solver. Matrix factorisation took 150 of 195 s of a slow-corner
  channel run, and a different pivot order let some runs through and stopped others.
  Every transient now uses KLU (the slow channel takes 423 s instead of over 34 min),
  and the noise deck selects Sparse again, because KLU does not run .noise.
- The d_cosim output bridges at 100 ps edges into the kit buffers. At 500 ps the fast
  channel run finishes; the kit buffers still make the edges at the macro pins.

Two classes remain. The comparator and linearity benches use trapezoidal integration:
the comparator stopped at an SR-latch flip with gear whatever the solver, and with
trap and KLU in another sample, so it also selects Sparse. Trap agrees with gear
within 0.043 mV on the other comparator samples and within 1e-5 LSB on the
linearity samples.

The other class is the slow supply ramp. With 2 us steps in its 1 ms ramps the
startup bench stopped at slow at 0.437 ms (VDDH = 1.31 V, VDD still at 0), whatever
the solver, iteration limit or tolerance, and with trapezoidal integration too. With
VDD at 0 and no bias current yet, the latch nodes A and B of every shifter have no
driver and sit near 0.65 V, set by leakage. In the last 5 us before the stop the gate
node gh of all nine shifters rose from 0.09 to 0.55 V together, as the PMOS stack
behind A passed its threshold. Five attempts are recorded:

1. A 0.6 pF capacitor on the start-up node moved the stop to the VDD ramp. It was not
   kept.
2. Hold keepers, which VSW and VSWB turn on only while the rails are held, were added
   to each shifter. They held both latch nodes and both limiter nodes high, L low and
   HB high, with a second stack keeper on gh2 and gl2. The VDDH-first case then ran
   through the bias start, but both 1 ms cases stopped when switch_supply released
   (VDD = 0.86 V, or VDDH = 2.5 V). The eight devices also made every shifter run 10
   to 25 % slower, which put the sign-off over its CPU budget, so they were not kept.
   With keepers on A and B alone, the stop moved to VDD = 0.77 V. There B falls
   slowly under XNB, and the gate logic behind it passes mid-rail.
3. Weak always-on keepers on VSW and VSWB (0.3 by 20 um) did not move the stop at the
   release.
4. A 0.1 Ohm series resistance on the 1 nF supply decoupling did not move the stop,
   so vddh is only the node that ngspice names.
5. First-order gear (backward Euler) runs every case through with 2 us steps at slow,
   typical and fast, without keepers.

Every stop came where nodes with little drive pass slowly through mid-rail while
switch_supply holds the rails of the switch drivers. The reference-pad current stays
near its static value there, so the circuit is not changed for it. The 1 ms
cases now use first-order gear with steps of 1/500 of the rise, like the 10 us
cases, which keep second order. In the VDDH-first 1 ms case at slow, the peak
reference-pad current was 22.6 uA with first-order gear and 2 us steps, and 22.7 uA
with second-order gear and 200 ns steps. With first-order gear in the 10 us cases
as well, the zero-current start at slow read 0.083 us against 0.110 us. That is why
those cases keep second order.

The transient benches that start from zero supplies get their first point from
ngspice's transient fallback, because an operating point with every supply at zero
has no solution at -40 C, where MOS channels at zero bias leave some nodes without a
DC path (the switch supply's header gate first). The settling bench starts from that
true state with `uic` instead.

## Start-up node below ground during the VDDH ramp

In a typical linearity sample the start-up node SU of the bias fell to -0.28 V while
VDDH rose from 0.6 to 1 V, with gear and with trap. No node coupled to SU falls then
(VBP follows VDDH, VBN stays near 0). The cause is the pull-up XPS (w = 0.3 um,
l = 40 um, gate at VSS): as VDDH passes its threshold its long channel inverts, and
the quasi-static PSP charge model takes the drain's share of that charge from SU.
With 100 fF added on SU in the same run the dip was -0.011 V; a fixed charge fits
both dips, about 1.1 fC taken from the 4 fF that SU holds on its own. The dip only keeps the injector
off until VDDH reaches about 1 V, after which XPS charges SU and the bias starts (at
VDDH = 1.12 V in that run), so the circuit is not changed.

## SiPM bias filter not settled when the cells fire

The settling bench ramped the SiPM bias with the macro supplies and fired at 20 us,
but the 1 kOhm and 10 nF cathode filter needs about 60 us, so the cells sat below
breakdown and delivered 0.4 to 1 pC instead of 8 pC. The bias is now up from the
start, and the bench prints the delivered charge (8.05 pC at typ).

## Start-up bench that could not fail

The startup figure compared the bias current with 0.9 of its own final value and
clamped a negative time to zero, so a bias that never started read 0 us. A case now
fails unless the final current lies in 5 to 20 uA (the beta multiplier's spread over
rppd wcs and bcs and mobility at -40 and 85 C is 0.58 to 1.57 times 10 uA), a case
starts from the zero-current state with the supplies up, and a missing crossing or a
run that stops early is a failure. An operating point with `.ic` on VBN and VBP
failed for the whole macro, and the transient fallback ignored the `.ic`, so two
bench transistors hold VBN at VSS and VBP at VDDH and let go at 15 us.

## Comparator offset sigma of 0.57 mV

Groups of ten samples with mismatch on one group of devices at a time gave 0.39 mV
from the preamp pair, 0.29 mV from the latch input pair, 0.25 mV from the rest of the
latch and 0.07 mV from the loads. The kit's 3 nm length mismatch is not scaled by
area, and at l = 1 um it alone gave about 0.25 mV. A 960 um by 2 um pair and 4 um2
latch devices give 0.33 mV. The tap load rose from 1.12 to 3.75 pF, so the divider's
cancelling capacitor went from 1.9 to 4.6 pF.

## Linearity by operating point

The plan takes the 256 codes by operating point. A DC sweep loses the shifter latches
at the first code step, and separate operating points failed at some codes (code 19
at typical). A transient count at 1 us a code read mid-scale about 0.01 LSB low,
because it was not settled. The linearity bench now holds the codes on both sides of
each carry (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255), 2 us each and
4 us after a jump of 7 LSB or more, and builds every step from the carries. A probe
holding codes for 30 us gave settling to 0.001 LSB in 0.70 us (one LSB) to 2.21 us
(127 LSB) at typ. The post fails a run whose level moves by more than 0.001 LSB over
the last quarter of a dwell. VDD comes up before VDDH in this bench, because with both
ramped together the slow run stopped while the nine latches settled together.

The full record (`make linearity-full`) first counted all 256 codes in a transient.
It stopped with "timestep too small" at vddh at a code edge: at 70 us with 100 ps
edges and at 118 us with 10 ns edges (slow). A DC sweep of a code source needs gmin
stepping at every latch flip (5 s a code at typ) and stopped at code 22 at slow. The
record now takes each code from its own operating point, from guesses written from
the code, and tries a code again from guesses for OUT 20 and 50 mV away when Newton
fails. At typ and fast Newton converged from the first guesses at every code of both
samples, and the carry codes give the same DNL and smallest step (gap 0.00000 LSB).
Single steps differ from the superposition of the carries by up to 0.084 LSB, because
the switch on-resistance differs between the VREFH and VREFL states.

At slow five attempts have not given the record:

1. The transient count stops at a code edge, as above.
2. The DC sweep stops at code 22.
3. By operating point, Newton from the guesses fails at codes 26 to 31 and again at
   code 64, and ngspice then tries gmin stepping, source stepping and the transient
   fallback in turn, which takes minutes a code; codes 0 to 29 of one sample took
   30 minutes, so the run was stopped.
4. The transient count with first-order gear, which carried the start-up ramps
   through, reaches code 255 without a stop (nominal devices, 2 us a code, 50
   minutes). Its levels still move by 0.0018 LSB over the last quarter of the dwell,
   beyond the 0.001 LSB guard, as the carry bench's do at slow (0.0013 and 0.0019
   LSB), so the post rejects it.
5. The same count with longer dwells, to settle, stopped with "timestep too small"
   at a code edge: at 288 us with 4 us a code (nominal), and at 327 and 257 us with
   5 us a code (two mismatch samples).

Attempts 4 and 5 ran the count deck that `benches/linearity_full.sp` held in commit
df9063f, with `method=gear maxord=1` and the dwell changed, outside CI.

ngspice prints an error for each failed try of an operating point, so `signoff sim`
reports such a run as failed and runs no post.

The slow record now comes from the ladder alone. Its operating points converge at
every corner (512 words in about 10 s at slow), and the transfer of all 256 codes
follows through the buffer fitted at the same corner (`model_transfer`). At slow it
gives a DNL of 0.086 LSB and a smallest step of 0.914 LSB on nominal devices, and the
smallest step agrees with the ladder's own carry step from 127 to 128 (0.914 LSB).
A transistor count of the whole macro over all 256 codes at slow is still not
obtained.

## Macro operating points for the model comparison

From the guesses of `linearity_full.sp` with `itl1=1000`, Newton failed at code 26
at slow, and still failed with OUT guessed at its settled transient value (0.634 V)
and gmin and source stepping off. ngspice named singular ladder and bias nodes, and
the transient fallback returned nan after about 150 s a code. The model bench counts
its 32 codes in one transient with 2 us dwells, and reads each level before the next
code.

With first-order gear that count took 456 CPU-s at slow and 467 at typ, 26,600 time
points, about 400 of each code edge's 700 within 1 ns of the edge. Code edges of 10 ns
instead of 100 ps made it slower (542 s). Second-order gear runs the same count in 77
s at typ and fast and 86 s at slow, with levels within 1 uV of first order and a
drift of at most 72 uV over the last quarter of a dwell (slow).

At slow the count's first point, with every supply at zero, fell back to ngspice's
transient operating point ("singular matrix" at xsup.gn), and the log check rejected
the run. The count starts from the true state with `uic`, and `.ic` holds the SiPM
cathode at its 28 V bias.

## Singular-matrix warnings in the buffer runs

The buffer runs of fast sample 2 printed "singular matrix: check node
n.xbuf.xrz.nr1#i2" before gmin stepping completed, and the first log check failed
the run. Only a transient fallback, a stopped transient, an abort or an ngspice error
line now fails a run.

## Sign of the forced output current

The first buffer fit read the forced current from the force source's side, so it fell
as OUT rose and the divider resistance came out negative. The deck now reads the
current that OUT delivers.

## Switch supply bench over slow mismatch samples

Started from zero supplies, the switch supply bench lost 3 to 9 of 20 slow samples to
"timestep too small" at VDD. The stops came while VDDH rose in 0.2 us, and while the
nine shifter latches resolved on the slow VDD ramp (VDD 0.5 to 0.7 V). Which samples
stopped changed with every small change to the deck, so none of these was a fix: 1 nF
on VDD, 0.5 Ohm in place of 100 Ohm, a 1 us VDDH rise, `rshunt=1e12`, `gmin=1e-10`,
looser `vntol` and `abstol`, trapezoidal integration, and first-order gear at reltol
1e-3 (9 of 20 still stopped). First-order gear at 1e-4 ran the five samples tried, at
four times the run time. The bench now starts from the operating point with both
supplies up, so the latches never resolve on a ramp. VDD ramps down for the hold
threshold and up for the release, and the VDDH ramp follows with VDD up. All 20
samples run, the slow nominal release is unchanged (0.875 V), and a run costs about
15 CPU-s.

## Ladder layout

The first DRC run found metal off the 5 nm grid, because floating-point coordinates
were written as they came; every rectangle is now snapped to 5 nm. The channel tracks
then broke M3.b where two nets shared a track, because the packing did not count the
stub half-widths; it now keeps the stub width plus 0.8 um between spans. The ladder
bench's settling figure first came out at -1802 ns, because `>` inside a control
`let` redirects to a file; it uses `gt`.

## Fault not caught after a stopped case

With the start-up injector open, the startup bench printed 999 at typ and fast, but at
slow a later 1 ms case stopped with "timestep too small", so the row had an error in
place of a failure and the fault counted as not caught. The bench now stops after the
first failed case, because the row already fails and the later cases need a bias that
starts.

## Reset recovery at the falling-edge strobe register

The first constraints let `rst_n`, `start` and `cmp` arrive as late as half a period.
The recovery check of `rst_n` at the strobe register, which is clocked on the falling
edge, then failed by 0.58 ns at slow, because a half-period budget ends exactly at
that edge. `rst_n` and `start` come from core registers on the rising edge, so they
now get a quarter of the period. `cmp` comes from the comparator latch, which is
strobed at the falling edge, so it gets three quarters. Recovery slack is now about
999 ns.

## Flow timing at one corner

`report_worst_slack -corner` stops with STA-0562 in this OpenSTA. The flow's report
takes the worst slack from `report_checks -path_delay max` at slow and `-path_delay
min` at fast, and the reader checks that every path is marked with that corner.

## Flow files in the kit's folder

Under `make -C $FLOW_HOME` the final report's OpenRCX step wrote `venbia_trim.totCap`
into the current folder, which is read-only for the project. The flow now runs as
`make -C build/flow -f $FLOW_HOME/Makefile`.

## Run time of the trim searches

With the model, the flow and the new rows the whole `.ci/run` took 199.9 CPU-minutes
on 8 cores (commit b0f39f2, 2026-12-23 23:19 to 23:45), at the 200-minute budget. The
channel and trim benches took 60 of them in 13 runs. A bare `tran 20n 420u` caps the
step at the 20 ns print step, so the quiet part of every 4 us clock period took as
many points as its edges: trim_high sample 1 at typ had 12,217 time points over
116 us. Each of the 13 runs was repeated outside CI (2026-12-23 23:52 to 00:13, 8
runs at a time):

| Setting | channel, 3 corners | trim_mid, 5 samples | trim_high, 5 samples | Results |
|---|---|---|---|---|
| gear, 20 ns ceiling (the sign-off run) | 550 CPU-s a run | 269 | 127 | as signed off |
| trap, 20 ns ceiling | 392 to 412 | 183 to 200 | 110 to 123 | identical |
| gear, 500 ns ceiling | 375 to 399 | 183 to 203 | 98 to 112 | within 7e-5 LSB |
| trap, 500 ns ceiling | 265 to 280 | 121 to 132 | 69 to 72 | within 2.3e-5 LSB |

The three benches now integrate with trap under a 500 ns ceiling. The step is still
set by the truncation error at reltol 1e-4, and every code, clock and supply edge is a
breakpoint.

## Settling charge judged at one code

The settling bench printed only the smallest of its three charges, so a row with an
upper bound would have judged that pulse alone. It now prints the charge of each of
the three pulses (codes 0, 128 and 255) under `charge_pc`.

## Kit cells in a command bench

A command bench's netlist holds only the cells that it lists, so the idle deck that
`tools/idle.py` writes has no kit buffer to hold CMP_CLK low, as the old idle deck
had. The strobe pin is held low through 200 Ohm instead, like the code pins of the
static benches. A kit cell can be listed in a command bench's `cell` like a block of
the macro, and the trim benches list `sg13g2_buf_2` for their strobe and logic pins.

## Mismatch sample of a fitted channel

The production trim fits the model to one mismatch sample and then compares its search
with the macro's search on the same sample. The kit draws each device's mismatch when
the netlist is expanded, in the order of the instances, so the same seed gives another
sample in any deck that places other kit devices ahead of the macro. At seed 3 and
code 128, one rppd and one hv NMOS placed ahead of the macro moved TAP from 0.775306
to 0.775076 V in an operating point, while the same two devices placed after it left
every node unchanged. The fit deck and the macro's search deck (`tools/channel_fit.py`,
`tools/trim.py`) therefore open with the same macro instance, `venbia_open` with FB on
TAP, and place the kit cells of the strobe and the logic after it. The ladder network,
the buffer's offset and ratio and the comparator's offset are all read from that
instance, and the ladder-alone sweep and the comparator bench are not used for a
sample.

## Operating points of the channel fit

The first channel fit took an operating point of the whole macro at each of its
words and found the comparator's offset by bisection, each trial a 1 us transient
from an operating point. With KLU, two of the twelve trial operating points of sample
1 at typ failed gmin and source stepping and fell back to a transient operating point,
which the fit refuses. With Sparse 1.3 and trap every trial of that sample converged,
but in the first 16-channel run the fourth word's operating point of sample 5 failed
every fallback and the run stopped. The fit now takes both parts from transients that
start with the supplies at zero, like the macro count of the model bench: a count
through the 20 words, 2 us each, read at the end of each dwell, and a second run at
code 128 in which TARGET steps about TAP in 0.1 mV steps with one strobe a step. Both
give the same buffer offset and ratio as the operating points within 0.2 uV, and
offsets within one step of the bisection's, on samples 1 and 2. All 16 samples then
fitted.

## Search record overwritten by a measure

The first model search wrote a flat OUT into its record. Its measures were named after
the nodes that they read (`meas tran out find v(out)`), and in ngspice a vector of
that name then stands for `v(out)`, so the `wrdata` that followed wrote the measured
value at every time point. The record is now written before the measures, which are
named `out_v`, `done_v` and so on.

## make sim with a temperature on a clean clone

`make sim CORNER=slow TEMP=-40` stopped on a clean clone before any simulation, with
"iverilog: Error opening temporary file -40/...". Make passes a variable given on its
command line into the environment of every recipe, and iverilog takes TEMP as its
temporary folder, so the trim logic could not be compiled. In a tree where the logic
was already compiled the target worked, which hid the fault. The Makefile now keeps
TEMP out of the recipes' environment (`unexport TEMP`).

## Noise operating point at a crossing

At the crossing of slow transistors (-40 C, VDD 1.08 V, VDDH 3.0 V) with bcs resistors
and capacitors, the noise deck finds no operating point at code 128. Dynamic gmin,
true gmin and source stepping fail, and the transient fallback stops with "timestep
too small". Codes 0 and 255 converge at once there (81.2 and 87.8 uV), and code 128
converges at the slow corner itself. The deck's guesses (`.nodeset`) come from the
end of a ramp at the slow corner with wcs resistors, and bcs rppd raises the bias
current by about (286/234)^2 = 1.5. The circuit itself settles at code 128 at this
crossing: the settling, start-up and trim_mid benches all end on that code. These
tries all failed in the same way, each on a copy of the crossing's code-128 deck:

| Try | Change |
|---|---|
| 1 | `itl1=1000 gminsteps=100 srcsteps=100` |
| 2 | `reltol=1e-3` |
| 3 | `itl1=500 gminsteps=20 srcsteps=20 noopiter` (it also lost code 0) |
| 4 | bias guesses moved for the larger current (VBN 1.0 V, VBP, IBUF, ICMP and VLIM 50 to 100 mV lower) |
| 5 | no guesses for the comparator |
| 6 | no guesses for the bias |

The estimate was then obtained from a settled transient. The noise deck now powers
each of its six cases (three codes in two ranges) up from zero in a transient (`uic`,
supplies and references ramped over 5 us, 9 us in all, KLU), writes the final node
voltages with `wrnodev`, and runs `.noise` on a second deck: its own file without the
control block, with the case's code and range and those voltages as `.nodeset` lines.
Every operating point then converges by plain Newton, at the three sign-off corners
and at all four crossings. By then the hand-written guesses also failed at code 128 at
the slow corner itself, after the buffer and comparator gained their fine-range and
enable devices. Where the old guesses still converge (typ and fast) both decks give
the same figures within 0.0001 uV. The tries on the way:

- Sparse 1.3 made the transient four times slower than KLU.
- KLU stopped at once with "out of memory" on a deck that still carried `.nodeset`
  lines, so the transient deck carries none and only the second deck, on Sparse,
  does.
- Without `uic`, the transient's own operating point at zero supplies went through
  every fallback (singular matrix at `xsup.gn`), and two cases then stopped with
  "timestep too small" at VDDH.
- `listing deck` gave a copy that does not parse again (".if {rfmode==0}"), so the
  second deck is cut from the deck's own file with sed.
- Unquoted `>` in ngspice's `shell` line is taken by ngspice's own redirection, and
  `$case.ic` expanded to nothing; the line is quoted whole and names are written as
  `{$name}.ic`.
- A multi-file `source` needs `$HOME/tmp`, which an empty HOME lacks, and a sourced
  circuit cannot be altered, so each case's second deck is one file with its code and
  range written in.
- A 5 us ramp with reltol 1e-3 on Sparse stopped at 1 us, and backward Euler took
  58 s against 16 s.

## First runs of the trim and plot scripts

Four faults of the new scripts stopped their first runs, each with an error and never
with a figure:

- The model search echoed each measure under its own name after ngspice had already
  printed it, so every figure stood twice in the log and the reader refused it. The
  echo lines were removed.
- The first fit's reader expected one column fewer than its record held, because the
  word column was left out of the column names. The transient fit that replaced it
  reads each record with its whole column count.
- The search records were written with one scale column, and the plot reader expects
  a scale beside every vector as the other benches write them. The trim decks now
  write that layout.
- `wrdata loop_$value.txt` in the loop bench wrote a file named `loop_`. With the
  variable in braces, `loop_{$value}.txt`, it writes `loop_0.txt` and `loop_255.txt`.

The agreement bench also printed a code difference when a search had not finished,
which could have met the row with no code held. It now fails the run instead.

## Run time of the settling bench

The settling deck ran with the 5 ns print step as its step ceiling, so every one of
its 30 us took at least 6000 points, most of them on a quiet output. With the fine
range the deck runs twice, which would have doubled its 9.2 CPU-minutes. A 20 ns
ceiling took 87 s in place of about 210 s for one pass at typ, and moved the settling
time from 0.5963 to 0.5966 us and the charge of the code-255 pulse from 8.100 to
8.057 pC. A 10 ns ceiling took 123 s and read 0.5985 us and 8.054 pC, so the charge
does not converge monotonically with the ceiling. The first clean-clone sign-off with
the fine range still spent 13.1 CPU-minutes in this bench, and a 50 ns ceiling took
the slow run from 324 to 257 s, with the settling time moving from 0.6745 to
0.6700 us, the fine one from 0.6590 to 0.6561 us and every charge by under 0.001 pC.
The deck keeps the 50 ns ceiling.

## OUT while the switch supply holds, with the bias clamped

The new start-up figure reads OUT from the moment VDDH and both references are up.
In the zero-current case the bench's clamps hold the bias at zero after the supplies
are up, so no block carries current and OUT sits near VSS (8 mV at typ) until the
release. No circuit can hold OUT there, so that case is not counted in the figure;
the four supply-ramp cases are.

## Run time of the shifters bench

The 400 shifter runs took 73 of the 210 CPU-minutes of a clean-clone `.ci/run`. One
run at slow, 3.0 V, took 554 time points, 185 rejected steps and 2830 Newton
iterations. 40 % of them were spent in the supply ramp (0.1 to 0.3 us) and 43 % in the
two edges, and only 2 % in the wait from 1.0 to 2.5 us, so moving `start` earlier
would not have helped. Newton iterations per point hardly changed with vntol or
reltol, so only fewer points could help.

- A looser step control (trtol 40 or 100, trap or gear, or chgtol 1e-13) stopped
  with "timestep too small" at `xbias.vbp` (once at `vbn`) between 0.14 and 0.18 us,
  where the start-up node SU dips to -0.5 V with VDDH at 0.5 to 1.3 V.
- On the edges, trtol 70 or 100 lengthened the delays by 0.011 to 0.013 ns; trtol 50
  adds 1 to 8 ps, always longer.
- Gear took more points than trap at every trtol.

The deck now keeps trtol at 7 until 0.2 us, in the middle of the ramp, and runs the
rest at trtol 50 (`stop when`, `run`, `option trtol=50`, `resume`). A run costs 0.56
to 0.62 of what it did, with failures 0 and every delay within 0.0073 ns of the old
deck on the same samples. A forced stop in the first phase first made `resume` start
a fresh transient from zero at the looser tolerance, which printed failures 0. The
deck now resumes only when the first phase reached 0.2 us, and a forced stop reports
27 failures and 999 ns.

## Loop operating point in both ranges

With the RANGE and CMP_EN shifters added, the loop deck found no operating point at
slow, at code 255 and then at code 0, in both ranges. The new shifters had no guesses,
and the tail guesses were far off (the buffer tail guessed at 1.7 V against 2.53 V at
code 255). Guesses for the new shifters, the selector and the new buffer nodes, with
tails that follow the input level, converge at every corner. A guess on a node that no
longer exists stops the deck with ".nodeset syntax error" after a warning about the
node, so the guesses must follow every rename in the blocks.

## Endpoints run with the range changes

With a 50 ns step ceiling the code-255 run of the endpoints deck stopped at 4.04 us
with "timestep too small" at vddh while the supplies rose. With a 20 ns ceiling it runs
through at every corner.

## Overshoot of the upward range change

The first cut of the range change overshot by 222 mV at typ going from 1.3455 to
2.69 V at code 255. The 200 uA class-A source slews OUT up at about 1.6 V/us, slower
than the first stage drives the Miller capacitor, so FIRST winds down to ground, and
OUT overshoots when it comes out of slewing. A 1/100 replica of the output NMOS now
trips when that device carries under about 70 uA, and an inverter kicks a pull-up on
OUT through 0.6 pF. The kick fades within about a microsecond and adds nothing at DC.
The overshoot is now 0.57 mV at typ, 0.32 mV at slow and 1.38 mV at fast.

## The planted fault against the range-change rows

The plan expected the fine range without its second Miller capacitor to overshoot by
about 26 mV below 1.3455 V after a range change, and its margin to fall near 56 deg.
With the capacitor left out of a copy of the buffer, the fine range reads 66.96,
69.07 and 63.74 deg of margin and 3.92, 1.96 and 8.55 mV of overshoot at typ, slow and
fast, inside both rows (55 deg and 9 mV). Its crossover rises to 1.70 to 1.93 MHz
against 0.94 to 1.09 MHz with the capacitor. The fault is therefore caught by a row
that holds the fine range's crossover in the buffer's 0.8 to 1.5 MHz window, which is
what the second capacitor is there to do.

## Comparator turn-off

Each try below was a whole-macro transient with the SiPM load that drops CMP_EN after
the comparator has settled, and reads OUT's departure and the charge through the
readout's 50 Ohm.

- Cutting only the bias sink left the diode on the mirror gate. The diode pulled the
  gate up at 10 uA into 2.4 pF, the tail collapsed within about 100 ns, and OUT jumped
  14.2 mV with 0.23 pC in the readout (typ, standard range, code 128). The diode now
  sits on its own node, joined to the mirror gate through a link that opens with the
  sink.
- A 0.3/300 um pull-up gated by EN pulled the mirror gate down by about 0.15 V through
  its own channel charge when EN fell. The tail surged and OUT dipped 8.6 mV.
- Switched at its VDDH end, the same long device moved the gate by 55 mV within 20 ns
  and OUT by 3 mV, because the model hands part of a long channel's charge change to
  the far terminal at once. Six 50 um segments brought that to 0.73 mV, but their
  inner nodes had no DC path while on and a run stopped with "timestep too small" at
  60.08 us, and when made always on they swung to -4 to -6.5 V while VDDH ramped at
  slow, where two fine-range runs stopped at 5.3 us. Their stored charge also held
  the tail about 5 % low for 10 us after turn-on.
- The pull-up is now one 0.3/300 um device with its gate on VSS, never switched. It
  raises the mirror gate on about 80 nA into 2 pF while the link is open, so the tail
  fades over 10 to 20 us. It lowers the tail by about 6 % while the comparator is on.
- After the change, mismatch sample 3 of the comparator bench stopped at a clock
  edge (node `clock_in`). 20 fF of wire load on that node, which the real clock line
  has, lets all 20 samples finish.

## Runs that stopped in the first clean-clone sign-off with the fine range

The first `.ci/run` of the fine range on a clean clone failed on runs that stopped,
not on a figure:

- Four of the 400 shifter runs at VDDH = 3.6 V (samples 11, 83, 138 and 159) stopped
  with "timestep too small" at `xbias.vbp` at 0.218 us, just after the deck had raised
  trtol from 7 to 50 at 0.2 us while VDDH was still rising. With trtol 15 from 0.2 to
  0.35 us all four finished, but a run of all 400 then stopped in samples 38 and 125
  at 0.416 us, again at `xbias.vbp`, once trtol was 50. With trtol 15 up to 1 us both
  finish (1.922 and 1.888 ns), at about 7 % more run time than with 0.35 us.
- Linearity sample 5 stopped with "timestep too small" at vddh at 6.6 us, in the
  supply ramp. With trtol 1 until 11 us and 7 from then on it finishes.

That run also took 208.8 CPU-minutes (12412 s user and 116 s system), over the 200
of the budget.

A trtol of 30 in the 1 ms cases of the start-up bench took the typ run's two slowest
cases from 124 to 77 s with the same figures, but the slow run then stopped with
"timestep too small" at vddh at 1.37 ms, so the start-up bench keeps trtol 7.

## Options of a resumed tran command

The linearity deck set `option trtol=7` between the `stop`/`resume` phases of a `tran`
command, and the whole count still ran at the trtol 1 of the supply ramp. A `tran`
command takes its own copy of the options when it starts, and `resume` keeps that
copy. In sample 1, resuming at trtol 1 or at 7 gave the same 1351 time points to 20 us,
and the count took 6265 points after a trtol 1 first phase against 3581 after a
trtol 7 one. A run therefore cost about 90 CPU-s in place of about 55. The deck now
holds its own `.tran` and starts it with `run`, as the shifters bench does, and an
option set between phases then reaches the resumed run. The first clean-clone
`.ci/run` after that change failed in pytest, because the test that checks the deck's
code sequence against its post script read the stop time from a `tran` line, and it
now reads the deck's `.tran` line too.

The stop that trtol 1 had been set for was located at the same time. At trtol 7,
sample 5 stopped at 6.619 us (VDDH 1.068 V) while SU climbed back through +0.15 V, just
before the bias starts. In samples 1 to 10 SU bottoms out at -0.27 to -0.28 V at
6.32 us, and VBN passes 0.1 V at 6.79 to 6.80 us. trtol 1 from 5.8 to 7.3 us (VDDH
0.53 to 1.52 V) and 7 elsewhere carried samples 1 to 40 through, and the supply ramp
of seeds 41 to 58. Sample 5 also finished at trtol 7 throughout when its run was only
stopped and resumed at 5.8 and 7.3 us, so one sample that finishes says little, and
the window was judged on 40. Every figure of samples 1 to 20 agrees with the old deck
within 1.2e-5 LSB, and the divider ratio within 8.5e-9 (`signoff sim
signoff/venbia.toml linearity --corner typ --samples 20`, 2026-12-24 16:46 to 16:57,
21.2 CPU-minutes on the loaded machine against 29.9 in the last sign-off).

The 1 ms cases of the start-up bench spend their points in three bursts: VDDH passing
0.33 to 0.66 V (about 1140 points), the bias start at VDDH 1.0 to 1.3 V (about 1650)
and the switch-supply release (2100 to 4200), besides about 1000 points a case at the
2 us ceiling. Only a looser trtol inside those bursts could save time there, and one
of them is the bias start, where trtol 30 stopped the slow run, so that bench is
unchanged.

## Shifters bench beyond the sign-off's seeds

The shifters deck stops with "timestep too small" at `xbias.vbp` at 0.2187 us for
seed 234 at VDDH = 3.6 V, one of seeds 201 to 260 (2026-12-24 16:55 to 17:01). Its
steps had grown to 4.4 ns at trtol 15 just before the shifters' gate nodes gl and nl
flip near VDDH = 2.1 V. No step control that was tried both finishes every draw and
costs less:

- trtol 7 until VDDH passes 2.5 V, then 15: seed 234 finished, and seed 239 stopped at
  0.4297 us after a 21.6 ns step, as VSW reached 1.39 V.
- trtol 7 up to 1 us: seeds 201 to 260 all finished with 13 % more Newton iterations
  and delays within 0.01 ps, but sign-off samples 177 and 196 at 3.6 V then stopped
  at `xbias.vbp` (0.2180 and 0.4248 us) (`signoff sim ... shifters --corner slow
  --samples 200 --at vddh=3.0,3.6`, 17:16 to 17:56).
- trtol 50 with xmu 0.3 from 0.2 to 1 us: 17 % fewer iterations, and 5 of 91 runs
  stopped. trtol 30 or 100 with xmu 0.3 stopped 1 or 2 of 10, and xmu 0.3 over the
  whole run moved the delays by -35 to -38 ps.
- abstol 1e-9: 18 % fewer iterations, and 4 of 78 runs stopped. itl4 5 or 20 gave the
  same runs, so every rejected step is a truncation rejection. First-order
  integration took 2.1 to 4.2 times the iterations.

Every stop is at `xbias.vbp` (once `vbn`), right after a grown step meets a fast
event: the gl flips near VDDH = 2.1 V or the switch rails rising at 0.39 to 0.49 us.
The deck is unchanged. In one run, 30 % of the iterations go to the two edges, 50 %
to the power-up from 0.1 to 1 us and 2 % to the wait before the edges, and the netlist
expansion takes about 1.2 s, 60 % of it for the eleven shifters. About 50 fF from SU
to VDDH (cap_cmim 6 by 6 um) took the dip away, and with trtol 50 from 0.2 us 159 of 160 runs
at 3.6 V then finished, sample 128 stopping at 0.413 us, again at `xbias.vbp`; the bias
is unchanged. A bias whose power-up the solver can follow with larger steps is the
lever left, and it stays open on `signoff/pending`.

## Truncation tolerance under XSPICE

ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices ("Reducing
trtol to 1 for xspice 'A' devices" in the log), so every trim search ran at a seventh
of the usual truncation tolerance. trim_high sample 1 at typ took 130 CPU-s, 6739
accepted and 2138 rejected time points, and 5588 of its points fell in the search,
most of them in the few ns after the clock edges. `set xtrtol=7` from zero took that
run to 88 CPU-s with the same figure. The decks now keep trtol 1 through the supply
ramp and the reset, where a linearity sample once stopped at trtol 7, stop at the
first start at 20 us, and resume with `set xtrtol=20`, which `resume` reads again
("Override trtol to 20"). A run that stops before 20 us is not resumed.

On the same runs (each bench old and new, -j 1, 2026-12-24 16:12 to 17:41) the group
went from 5320 to 2897 CPU-s: channel at typ, slow and fast from 696, 690 and 644 to
315, 372 and 302, trim_mid from 1757 to 857, trim_high from 672 to 328, and
trim_agreement from 860 to 723, whose channel-fit decks are unchanged. Every error
and departure stayed within 1.6e-4 LSB, the trim_high, fine-range and agreement
figures were identical, and every end-of-search charge moved by under 0.0005 pC.
xtrtol 50 saved little more (287 CPU-s for the typ channel run) and was not kept.

A `d_osc` clock straight into `d_cosim` would remove the clock source's breakpoints,
which still cost about 19 points a quiet half-period, but it stopped at 129 us with
"time reversal ... in Icarus Shim VPI": events reach Icarus ahead of an analog step,
and a rejected step then takes time backwards. The clock stays an analog pulse.

## Settling plot after the fine range

`tools/plots.py settling` stopped with "fired printed 2 times", because the settling
deck runs a standard and a fine-range pass and prints its measures in each, while the
plot script took every figure as printed once. The plot now reads the standard range's
pass, the first of the two, and still checks every level, band crossing and settling
time against what the run printed.
