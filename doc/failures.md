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

A 1 us supply ramp took 630 of 1450 time points at slow. The ramp is now 0.2 us and
the toggles start at 3 us.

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

## Shifter overlap during the supply ramp (open)

In about 5 % of the slow-corner mismatch samples at VDDH = 3.0 V, shifter 0 turns on
both switches of its leg for about 0.4 ns while the supplies ramp, near VDDH = 1.8 V.
Both sides of the break-before-make gating start from the all-off state at the same
moment, and each still sees the other's switch gate low. About 0.13 mA flows from
VREFH. The gating needs a latch-resolved condition with skewed thresholds, so that
only one side can leave the all-off state. This is not fixed yet and the shifters
row is listed as pending.

## Linearity by operating point

The plan takes the 256 codes by operating point. A DC sweep loses the shifter latches
at the first code step, and separate operating points fail at some codes (code 19 at
typical) even with source stepping, with the transient fallback stopping at "timestep
too small". The linearity bench therefore counts through the codes in a transient,
1 us a code, and reads each code 50 ns before the next. The count settles slowly: at
0.5 us a code the mid-scale DNL read 0.066 LSB, at 1 us 0.094 LSB, and operating points
at codes 127 and 128 gave 0.104 LSB. The figure is therefore about 0.01 LSB optimistic.
