# Venbia

Venbia is an IHP SG13G2 hard macro that sets the anode of one silicon photomultiplier
(SiPM) in a multichannel readout chip, so that each pixel's overvoltage can be levelled
across the array. An 8-bit R-2R ladder and a gain-2 buffer on the 3.3 V supply drive
the anode from 0.40 to 2.69 V in 8.98 mV steps. An on-chip successive-approximation
search trims the code against a target voltage that the tester applies to a pad. The
code comes from the 1.2 V core, and current-limited level shifters with
break-before-make switch drive carry it into the 3.3 V domain.

A second, fine range (RANGE high) sets the buffer's gain to 1, so that the anode runs
from 0.200 to 1.3455 V in 4.49 mV steps. The comparator is switched off outside the
search (CMP_EN low), which takes its 50 uA out of the idle current.

```
 CODE[7:0], HALF (VDD)                    VREFH 1.35 V   VREFL 0.20 V
        |                                      |              |
 [9 level shifters] --H, HB, L (VDDH)--> [R-2R ladder, 9 sections, hv TG switches]
        ^  ^                                   | VLAD = 0.20 .. 1.35 V
        |  +-- VSW, VSWB [switch supply: rails held off until VDD and VDDH are valid]
        | VLIM                          [Miller buffer, PMOS in, G = 2 or 1] --+--> OUT (SiPM anode)
        |                                      ^ FB                         |
        |                               [range selector] <-- TAP = OUT/2 ---+ [rppd divider]
 RANGE --> [shifter] --FINE, FINEB-->  (TAP or OUT)  + second Miller branch |
        |                                      | FB                         |
 TARGET pad ----------------------------> [PMOS preamp (VDDH)] -> [lv latch (VDD)] -> CMP
 CMP_EN --> [shifter] --EN, ENB--> preamp tail and mirror on or off
 clk 250 kHz, start, range -> [venbia_trim, SystemVerilog, VDD] -> CODE, HALF, CMP_CLK, RANGE, CMP_EN
 [beta-multiplier bias with start-up, VDDH] -> buffer, preamp, shifter limiters
```

## Results

Every figure below comes from the sign-off run inside `.ci/run` on a clean clone of
commit 4d7792b (2026-12-24, 18:18 to 18:46), which ended SIGNOFF PASS on both configurations with every
planted fault caught, unless a note names another run. The netlist column says what
was simulated: the macro's schematic with estimated wire loads and the ladder's
extracted layout (capacitance only), the ladder alone as extracted, the Verilog-A
model fitted at the same corner, or the logic. The standard range (RANGE low) comes
first.

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| Zero error, code 0 | within 20 mV | 0.12 mV | 0.05 mV | 0.17 mV | schematic, extracted ladder | met |
| Full-scale error, code 255 | within 20 mV | 0.44 mV | 0.41 mV | 0.40 mV | schematic, extracted ladder | met |
| DNL, 20 mismatch samples (4) | 0.5 LSB (stretch 0.25) | 0.046 to 0.178 LSB |  |  | schematic, extracted ladder | met |
| Smallest step, 20 samples (4) | above 0 | 0.822 to 0.954 LSB |  |  | schematic, extracted ladder | met |
| Divider ratio, 20 samples (4, project row) | 2 within 0.06 % | 1.99936 to 2.00076 |  |  | schematic, extracted ladder | met |
| Ladder alone, DNL of all 256 codes, 20 samples (project row) | 0.5 LSB | 0.046 to 0.207 LSB | 0.042 to 0.201 LSB | 0.052 to 0.217 LSB | extracted ladder | met |
| Ladder alone, smallest step of all 256 codes, 20 samples (project row) | above 0 | 0.793 to 0.955 LSB | 0.799 to 0.958 LSB | 0.783 to 0.948 LSB | extracted ladder | met |
| 256-code transfer, ladder sweep through the fitted buffer, DNL (project row) | 0.5 LSB | 0.092 LSB | 0.086 LSB | 0.102 LSB | model | met |
| Same, smallest step (project row) | above 0 | 0.908 LSB | 0.914 LSB | 0.898 LSB | model | met |
| Shifter failures, 200 samples at 3.0 and 3.6 V (5) | 0 |  | 0 to 0 |  | schematic, extracted ladder | met |
| Shifter delay, 200 samples at 3.0 and 3.6 V (5) | 5 ns |  | 1.83 to 2.04 ns |  | schematic, extracted ladder | met |
| Settling after the 8 pC pulse | 2 us (1 us stretch) | 0.59 us | 0.67 us | 0.51 us | schematic, extracted ladder | met |
| Charge of the pulse, three codes (project row) | 8 pC within 5 % | 8.01 to 8.06 pC | 8.00 to 8.04 pC | 8.01 to 8.05 pC | schematic, extracted ladder | met |
| Buffer phase margin (1) | 55 deg | 77.8 deg | 79.4 deg | 75.0 deg | schematic, extracted ladder | met |
| Bias start-up (2) | 10 us | 0.00 to 0.08 us | 0.00 to 0.10 us | 0.00 to 0.06 us | schematic, extracted ladder | met |
| Peak reference-pad current at power-up (2, project row) | 0.1 mA | 0.014 to 0.025 mA | 0.018 to 0.023 mA | 0.016 to 0.026 mA | schematic, extracted ladder | met |
| OUT error at the end of each start-up case (2, project row) | 1 LSB | 0.036 LSB | 0.054 LSB | 0.030 LSB | schematic, extracted ladder | met |
| Switch supply release, VDD rising with VDDH up (project row) | 1.0 V | 0.811 V | 0.875 V | 0.751 V | schematic | met |
| Same, 20 samples at slow (project row) | 1.0 V |  | 0.854 to 0.893 V |  | schematic | met |
| Switch supply release, VDDH rising with VDD up (project row) | 2.8 V | 2.17 V | 2.56 V | 1.76 V | schematic | met |
| Trim error, typical corner | within 1 LSB | 0.29 LSB |  |  | schematic, extracted ladder, logic in Icarus | met |
| Trim error, every corner | within 1 LSB | 0.29 LSB | 0.27 LSB | 0.30 LSB | schematic, extracted ladder, logic in Icarus | met |
| Mid-scale trim, 5 samples (4, project row) | within 1 LSB | 0.34 to 0.55 LSB |  |  | schematic, extracted ladder, logic in Icarus | met |
| Trim near code 250, 5 samples (4, project row) | within 1 LSB | -0.11 to 0.26 LSB |  |  | schematic, extracted ladder, logic in Icarus | met |
| Trim code on the model less the code on the macro, channels 1 and 2 of the production trim (4, project row) | 1 | 0 to 0 |  |  | model and schematic, same mismatch sample | met |
| Comparator offset, 20 samples (4) | within 2 mV | -0.37 to 0.51 mV |  |  | schematic | met |
| Output noise, 10 kHz to 100 MHz (1, .noise estimate) | 250 uV | 91 to 95 uV | 78 to 82 uV | 104 to 108 uV | schematic, extracted ladder | met |
| Idle current at the code of the largest reference current, comparator off (5) | 500 uA | 436.3 uA |  |  | schematic, extracted ladder | met |
| Model agreement, 32 codes | within 2 mV | 0.094 mV | 0.082 mV | 0.146 mV | model against schematic | met |
| Logic bench (6) | 0 | 0 |  |  | logic in Icarus | met |
| Reset test (6) | 0 | 0 |  |  | logic in Icarus | met |
| Logic setup slack at the flow's slow corner, 5 % derate (7) | 0 ns | 996.87 ns |  |  | routed logic | met |
| Logic hold slack at the flow's fast corner, 5 % derate (7) | 0 ns | 0.102 ns |  |  | routed logic | met |
| Logic routing violations (7) | 0 | 0 |  |  | routed logic | met |
| Ladder alone, carry step 127 to 128 (`signoff/ladder.toml`) | 0.5 to 1.5 LSB | 0.908 LSB | 0.914 LSB | 0.898 LSB | extracted ladder | met |
| Ladder alone, carry settling to 0.05 LSB | 500 ns | 94 ns | 101 ns | 86 ns | extracted ladder | met |

The fine range (RANGE high), the range change and the comparator enable:

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| Fine range, OUT at code 0 less 0.200 V | within 10 mV | 0.09 mV | 0.05 mV | 0.15 mV | schematic, extracted ladder | met |
| Fine range, OUT at code 255 less 1.3455 V | within 10 mV | -0.21 mV | -0.21 mV | -0.21 mV | schematic, extracted ladder | met |
| Fine range, phase margin, codes 0 and 255 | 55 deg | 78.4 deg | 79.8 deg | 76.1 deg | schematic, extracted ladder | met |
| Fine range, highest crossover | 1.5 MHz | 1.12 MHz | 0.98 MHz | 1.32 MHz | schematic, extracted ladder | met |
| Fine range, lowest crossover | 0.8 MHz | 1.03 MHz | 0.94 MHz | 1.09 MHz | schematic, extracted ladder | met |
| Fine range, settling after the 8 pC pulse | 2 us | 0.60 us | 0.66 us | 0.55 us | schematic, extracted ladder | met |
| Fine range, charge of the pulse, three codes | 8 pC within 5 % | 8.01 to 8.04 pC | 8.01 to 8.03 pC | 8.01 to 8.04 pC | schematic, extracted ladder | met |
| Fine range, output noise (.noise estimate) | 250 uV | 63 to 66 uV | 55 to 58 uV | 69 to 73 uV | schematic, extracted ladder | met |
| Fine range, trim error, targets 0.02 LSB below and above a code | within 1 LSB | 0.12 LSB | 0.10 LSB | 0.14 LSB | schematic, extracted ladder, logic in Icarus | met |
| Fine range, mid-scale trim, 5 samples | within 1 LSB | 0.34 to 0.48 LSB |  |  | schematic, extracted ladder, logic in Icarus | met |
| Range change at code 255, overshoot beyond the new level | 9 mV | 0.57 mV | 0.31 mV | 1.38 mV | schematic, extracted ladder | met |
| Range change at code 255, settling within 1 mV | 5 us | 1.06 us | 1.43 us | 1.05 us | schematic, extracted ladder | met |
| End of a search, OUT's departure after CMP_EN falls, both ranges | 1 LSB | 0.49 LSB | 0.50 LSB | 0.49 LSB | schematic, extracted ladder, logic in Icarus | met |
| End of a search, readout charge after CMP_EN falls, both ranges | 0.16 pC | 0.071 pC | 0.072 pC | 0.071 pC | schematic, extracted ladder, logic in Icarus | met |
| Start-up, lowest OUT once VDDH and the references are up | 0.38 V | 0.388 V | 0.385 V | 0.390 V | schematic, extracted ladder | met |
| Start-up, highest OUT once VDDH and the references are up | 2.71 V | 1.550 V | 1.550 V | 1.552 V | schematic, extracted ladder | met |
| Idle current, comparator off, standard range | 450 uA | 436.3 uA |  |  | schematic, extracted ladder | met |
| Idle current, comparator off, fine range | 450 uA | 437.4 uA |  |  | schematic, extracted ladder | met |
| Idle current, comparator off, 10 samples | 500 uA | 411.1 to 468.1 uA |  |  | schematic, extracted ladder | met |

(1) No shunt. The loop deck gives the operating point guesses (`.nodeset`) from a
ramped transient, and the noise deck takes them from a settled transient of each case
(`wrnodev`). (2) Both supply orders, 10 us and 1 ms ramps, and a start from the
zero-current state, all at code 128. The 1 ms ramps take 2 us steps with first-order
gear. The code pins are held at their full level from the start of each case. The
OUT window of the fine-range table counts the four supply-ramp cases only, because in
the zero-current case the bench's clamps hold every bias current at zero after the
supplies are up. (4) The sign-off
runs a row with mismatch samples at the typical corner only, unless the row names its
corners. (5) The specification sets the shifter rows at slow and the idle current at
typical. The idle bench sweeps the ladder alone over all 256 codes by operating point
and runs the macro at the code of the largest current from both reference pads, with
CMP_EN low as the logic holds it while idle. (6) Icarus, no analog corner. (7) The
stock OpenROAD flow (`make flow`), timed by OpenSTA on the routed layout with its
extracted parasitics, setup with the slow Liberty (1.08 V, 125 C) and hold with the
fast one (1.32 V, -40 C). The 5 % derate is in `flow/constraint.sdc`, and recovery and
removal are included. The two carry rows of the ladder alone come from `signoff/ladder.toml`
in the same run.

The end-of-search departure and charge are almost all the last code step: the edge
that drops CMP_EN also loads the rounded code, half an LSB from the last trial. The
comparator's own turn-off moves OUT by 1.8 mV at most (fast, standard range, code 0)
in the comparator's block runs.

Some printed figures are checks of a bench itself and no row holds them: the loop's
crossover and low-frequency gain in each range (the crossover of the fine range is
held), the comparator's current while on, and the worst code of the idle bench. The
comparator's off current (0.0031 uA at most), wake-up time (2.84 to 3.02 us) and hold
check (0 failures) over its 20 samples at typ in the run above are held by the rows
`comparator_off_current`, `comparator_wake` and `comparator_hold`.

The same tables, with the plots, the power-up rules and the trim procedure, are in
doc/datasheet.md.

## Run time

The whole `.ci/run` of that clone took 196.8 CPU-minutes (11692.4 s user and 112.7 s
system, from `/usr/bin/time`) and 27.7 minutes on 8 cores, against the budget of 200.
A second clean-clone `.ci/run`, of 46a9949 (2026-12-24, 19:15 to 19:46), which changes
no deck, circuit or limit, printed the same figures, ended SIGNOFF PASS on both
configurations and took 222.9 CPU-minutes (13247.5 s user and 124.8 s system) and 31.2
minutes. The benches took up to 37 % longer than in the first run (the shifters 11 %),
with the same decks, so the difference is the machine's speed, and the budget is not held with the margin that
such runs need (`ci_cpu_budget` on `signoff/pending`). The sign-off runs of the first
run, each on one thread on the loaded 8-core machine, add up as below (minutes from
the time stamps of each run's deck and log), with the second run beside them:

| Bench | Runs | Minutes (4d7792b) | Longest run | Minutes (46a9949) |
|---|---|---|---|---|
| shifters | 400 | 61.5 | 0.3 | 68.3 |
| linearity | 20 | 20.8 | 1.2 | 24.5 |
| channel | 3 | 14.6 | 5.0 | 15.8 |
| startup | 3 | 13.5 | 5.5 | 14.4 |
| trim_mid | 5 | 11.9 | 2.5 | 15.0 |
| settling | 3 | 10.3 | 4.5 | 11.1 |
| trim_agreement | 2 | 9.0 | 4.6 | 10.1 |
| comparator | 20 | 7.4 | 0.4 | 7.6 |
| ladder_dnl | 60 | 6.9 | 0.1 | 7.4 |
| switch_supply | 23 | 6.4 | 0.3 | 7.1 |
| model | 3 | 6.3 | 2.2 | 8.1 |
| endpoints | 3 | 5.7 | 2.2 | 6.7 |
| trim_high | 5 | 5.3 | 1.1 | 6.4 |
| noise | 3 | 5.2 | 2.1 | 7.1 |
| idle | 11 | 5.0 | 0.5 | 5.7 |
| flow | 1 | 1.8 | 1.8 | 2.2 |
| loop | 3 | 0.6 | 0.2 | 0.7 |
| model_transfer | 3 | 0.6 | 0.2 | 0.6 |
| logic | 1 | 0.0 | 0.0 | 0.0 |
| Sum | | 192.6 | | 218.8 |

Against the run of 29ef931, the linearity count now runs at trtol 7 with trtol 1 only
while the bias starts (29.9 to 20.8 minutes), and the trim searches resume with
xtrtol 20 after the supply ramp and the reset, since ngspice lowers trtol to 1 in any
deck with XSPICE devices (channel, trim_mid, trim_high and trim_agreement together
67.6 to 40.8 minutes). Every figure of those benches is unchanged within 1.6e-4 LSB
and 0.0005 pC (doc/failures.md, Options of a resumed tran command, and Truncation
tolerance under XSPICE). No step control of the shifters deck that was tried both
finishes every mismatch draw and costs less, and the deck stops on seed 234 at
VDDH = 3.6 V, outside the 200 seeds of its rows (`shifters_any_draw` on
`signoff/pending`).

Level shifters at slow and -40 C, 200 mismatch samples at each end of VDDH
(`make mc-shifter SEEDS=200 VDD=...`, schematic shifters with the extracted ladder,
outside CI, on the tree of 12d1c88: 1.08 V 2026-12-23 15:02 to 15:32, 0.95 V 15:28 to 16:10;
0.925 V by `signoff sim ... shifters --corner slow --samples 0`, 15:28):

| Core supply | Failures | Delay at 3.0 V | Delay at 3.6 V |
|---|---|---|---|
| 1.08 V | 0 | 1.92 to 2.00 ns | 1.83 to 1.90 ns |
| 0.95 V | 0 | 3.19 to 4.54 ns | 3.18 to 4.21 ns |
| 0.925 V, nominal devices only | 0 | 5.55 ns | 4.97 ns |

The 1.08 V row was repeated as `make mc-shifter SEEDS=200 VDD=1.08 JOBS=4` on a clean
clone of 15d4a4e (2026-12-24, 03:08 to 03:26, 72 CPU-minutes) with the same figures.

The lowest core supply at which all 200 samples toggle within 5 ns is 0.95 V on a
25 mV grid; at 0.925 V even the nominal shifter takes 5.55 ns at VDDH = 3.0 V. The
shifters bench now integrates with trap from the all-zero state; at 1.08 V its 400 runs
give the same figures as before (1.92 to 2.00 ns and 1.83 to 1.90 ns, 0 failures).

Linearity of all 256 codes on transistors (`make linearity-full`, each code from its
own operating point, two mismatch samples, schematic with the extracted ladder, outside
CI, on the tree of 12d1c88: typ 2026-12-23 15:30 to 15:52, fast 15:02 to 15:20):

| Corner | DNL, all codes | Smallest step, all codes | Same from the carry codes | Carry bench (transient) | Largest single-step gap |
|---|---|---|---|---|---|
| typ | 0.11992, 0.15342 LSB | 0.88008, 0.84658 LSB | gap 0.00000 LSB | 0.11993, 0.15343 LSB | 0.076 LSB |
| fast | 0.13009, 0.16354 LSB | 0.86991, 0.83646 LSB | gap 0.00000 LSB | 0.13009, 0.16354 LSB | 0.084 LSB |

The carry codes that the linearity row reads give the DNL and smallest step of all
256 codes. Single steps differ by up to 0.084 LSB from the superposition of the
carries. The level below a carry differs by 0.35 to 0.42 LSB from the sum of its bit
weights, because the switch on-resistance differs between the VREFH and VREFL states.
For the same reason the ladder alone steps 0.90 to 0.91 LSB at the mid-scale carry,
on the schematic and on the extracted layout. The plan allows the switches 0.1 LSB of
DNL, so the ladder is not corrected for it.

At slow the macro's own operating points need every fallback at many codes, so the
256-code record at slow comes from the ladder alone: all 512 words by operating point
through the buffer fitted at the same corner (`model_transfer`, nominal devices), with
a DNL of 0.086 LSB and a smallest step of 0.914 LSB in the sign-off run above. A
transistor count of the whole macro over all 256 codes at slow is not obtained
(doc/failures.md, Linearity by operating point).

## Corner crossings

The crossings run each block's shortest bench once, outside CI, at four corners that
the specification's ranges allow beyond the three of the sign-off. They come from one
run of `tools/crossings.sh` on the tree of a1900a9 with the record lines that the plots
later added to three benches, which change no figure (2026-12-24, 02:23 to 02:59).
The circuits and limits are the same in every later commit. Benches with mismatch rows
ran two samples, and the others nominal devices. The switch supply and the comparator
are schematics; every other bench simulates the schematic with the extracted ladder.

| Crossing | Process, temperature | VDD, VDDH | Resistors and capacitors |
|---|---|---|---|
| slow_high | ss, -40 C | 1.32 V, 3.6 V | wcs |
| fast_low | ff, 85 C | 1.08 V, 3.0 V | bcs |
| slow_fast_passives | ss, -40 C | 1.08 V, 3.0 V | bcs |
| fast_slow_passives | ff, 85 C | 1.32 V, 3.6 V | wcs |

| Bench, figure | Limit | slow_high | fast_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|
| switch_supply, VDD release | 1.0 V | 0.882 V | 0.744 V | 0.894 V | 0.722 V |
| switch_supply, VDDH release | 2.8 V | 2.564 V | 1.759 V | 2.573 V | 1.748 V |
| shifters, failures (2 samples) | 0 | 0 | 0 | 0 | 0 |
| shifters, delay (2 samples) | 5 ns | 1.47 ns | 1.72 ns | 2.01 ns | 1.40 ns |
| endpoints, code 0 and code 255 | within 20 mV | 0.07, 0.47 mV | 0.16, 0.36 mV | 0.07, 0.35 mV | 0.16, 0.49 mV |
| loop, phase margin | 55 deg | 81.3 deg | 74.7 deg | 72.9 deg | 82.6 deg |
| settling | 2 us | 0.67 us | 0.54 us | 0.51 us | 0.70 us |
| settling, pulse charge | 7.6 to 8.4 pC | 8.06 to 8.10 pC | 8.05 to 8.10 pC | 8.05 to 8.10 pC | 8.05 to 8.10 pC |
| startup, bias start-up | 10 us | 0.21 us | 0.11 us | 0.01 us | 0.16 us |
| startup, peak reference-pad current, code pins held from the start | 100 uA | 30 uA | 22 uA | 28 uA | 22 uA |
| startup, OUT error | 1 LSB | 0.027 LSB | 0.050 LSB | 0.064 LSB | 0.023 LSB |
| comparator, offset (2 samples) | within 2 mV | 0.38, 0.22 mV | 0.31, 0.15 mV | 0.16, 0.09 mV | 0.79, 0.21 mV |
| noise, codes 0, 128, 255 | 250 uV | 75, 79, 81 uV | 198, 107, 107 uV | 81 uV, not obtained, 88 uV | 92, 97, 99 uV |
| trim_mid, error (2 samples) | within 1 LSB | +0.52, -0.49 LSB | +0.46, -0.49 LSB | +0.48, +0.45 LSB | +0.50, -0.49 LSB |

Every figure that was obtained meets its row. At slow_fast_passives the noise deck finds no operating
point at code 128: its operating-point guesses come from a slow-corner ramp with wcs
resistors, and with bcs rppd the bias current is about 1.5 times higher. The circuit
settles at code 128 there (settling, start-up and trim_mid all end on that code), so
the estimate is missing rather than over its limit. It stays on `signoff/pending` as
`crossing_noise_slow_fast_passives`. The VDDH release at slow transistors (2.56 and
2.57 V) has the least margin, 8 % under its 2.8 V row. At fast_low the noise at code
0 rises to 198 uV against 135 uV at the fast corner, and the beta multiplier's devices
contribute twice as much as there. It is the largest shift of the set and still under
250 uV.

## Production trim

`make trim CHANNELS=16` trims the 16 channels of `tests/cases/trim_channels.toml` on
the model. Each channel's anode must sit at V_A = V_BIAS - V_BR - V_OV (the common
cathode bias, the channel's breakdown voltage and the wanted overvoltage), and the
search drives TAP to TARGET = V_A / 2. The file is checked first: a missing or
non-numeric value, a channel count that differs from CHANNELS, or a TARGET outside
0.20 to 1.3455 V stops the procedure with a clear error, exit code 2 and nothing
written. The model of channel N is then fitted to mismatch sample N of the transistor
macro at typ (`trim_fit` bench), and the search of `rtl/venbia_trim.sv` runs in Icarus
against it. A channel passes when OUT ends within 1 LSB of V_A. A code saturated at 0
or 255 passes only when V_A lies within half an LSB of 0.40 or 2.69 V. The datasheet
describes the fit and the file format.

On a clean clone of 15d4a4e (2026-12-24, 03:26 to 03:39, 49 CPU-minutes at JOBS=4)
every channel passed:

| channel | V_BR (V) | anode (V) | TARGET (V) | code | OUT (V) | error (LSB) | V_OV (V) | result |
|---|---|---|---|---|---|---|---|---|
| 1 | 24.620 | 1.3800 | 0.69000 | 109 | 1.3763 | -0.41 | 2.0037 | pass |
| 2 | 23.870 | 2.1300 | 1.06500 | 192 | 2.1268 | -0.36 | 2.0032 | pass |
| 3 | 25.140 | 0.8600 | 0.43000 | 51 | 0.8600 | -0.00 | 2.0000 | pass |
| 4 | 24.305 | 1.6950 | 0.84750 | 144 | 1.6914 | -0.40 | 2.0036 | pass |
| 5 | 23.655 | 2.3450 | 1.17250 | 217 | 2.3455 | +0.05 | 1.9995 | pass |
| 6 | 24.960 | 1.0400 | 0.52000 | 71 | 1.0351 | -0.54 | 2.0049 | pass |
| 7 | 25.597 | 0.4030 | 0.20150 | 0 | 0.4002 | -0.31 | 2.0028 | pass |
| 8 | 24.450 | 1.5500 | 0.77500 | 128 | 1.5500 | -0.00 | 2.0000 | pass |
| 9 | 23.990 | 2.0100 | 1.00500 | 179 | 2.0069 | -0.35 | 2.0031 | pass |
| 10 | 25.320 | 0.6800 | 0.34000 | 31 | 0.6797 | -0.03 | 2.0003 | pass |
| 11 | 24.775 | 1.2250 | 0.61250 | 92 | 1.2227 | -0.25 | 2.0023 | pass |
| 12 | 23.313 | 2.6870 | 1.34350 | 255 | 2.6864 | -0.07 | 2.0006 | pass |
| 13 | 24.135 | 1.8650 | 0.93250 | 163 | 1.8637 | -0.14 | 2.0013 | pass |
| 14 | 25.455 | 0.5450 | 0.27250 | 16 | 0.5459 | +0.10 | 1.9991 | pass |
| 15 | 23.760 | 2.2400 | 1.12000 | 205 | 2.2433 | +0.36 | 1.9967 | pass |
| 16 | 24.540 | 1.4600 | 0.73000 | 117 | 1.4555 | -0.50 | 2.0045 | pass |

The `trim_agreement` bench of the sign-off trims channels 1 and 2 on the transistor
macro too, with the same mismatch sample and target, and finds the same codes (109 and
193 in the sign-off run of 4d7792b, row `trim_model_code`). On the macro OUT ends
-0.32 and +0.29 LSB from V_A, on the model -0.37 and +0.24 LSB. Channel 2's code there
differs from the 192 of the table above, which comes from the older run of `make
trim`; the macro has gained the fine range and the comparator enable since, and `make
trim` was not run again.

## Model

`model/venbia.va` is the channel in Verilog-A (OpenVAF), continuous in time. The ladder
is its network: the termination units and dummy switch, eight series units, nine legs,
and each leg's switch resistance to VREFH and to VREFL, chosen by the level of its code
pin. The buffer is its open-loop gain, two poles and a zero, input offset, slew rate,
output source and sink limits, and the divider (ratio and resistance). The comparator
is its offset, and CMP follows TAP against TARGET without the strobe.

The `model` bench fits every parameter at each corner from block runs. The ladder
alone is swept by operating point over all 512 words (CODE and HALF), and its
conductances come from Kirchhoff's current law at every node by least squares. The
buffer with the bias, the comparator on TAP and the SiPM load gives its ratio and
offset from operating points, its gain, poles and zero from the opened loop, its
limits from forced outputs and its slew rate from a full-scale step. The model is then
compared with the transistor macro at 32 codes, both ends and both sides of the carries
at 64, 128 and 192 among them, and `error_mv` is the largest difference at OUT. The
comparator offset is left at zero in the nominal fits, because the comparator bench
reads 0.002 mV at slow and fast on nominal devices. The production trim fits the
ladder, the buffer's offset and ratio and the comparator's offset to each mismatch
sample of the whole macro (`tools/channel_fit.py`).

## Use

Everything runs on a machine with the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45,
Icarus Verilog, OpenVAF, OpenROAD-flow-scripts under `FLOW_HOME`, KLayout's Python
module (`$PYTHON_EXE`) and `signoff` on the path. The first target that needs Python
makes `build/venv` and installs pytest, gdstk, numpy and matplotlib into it. The
command benches of the sign-off run the `python3` on the path, which needs numpy.

`make test` is what CI runs. It draws the ladder, runs the Python tests, prints
`signoff/pending` and runs `signoff run signoff/ladder.toml` and `signoff run
signoff/venbia.toml` whole. `signoff` is the sign-off tool this project needs. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list.

The five commands below were run in this order on a clean clone of 15d4a4e (and of
5baa0ab for `make sim`, after the fault in doc/failures.md, make sim with a
temperature on a clean clone), with an empty HOME, on 2026-12-24:

| Command | Time | What it prints |
|---|---|---|
| `make size` | 25 s (with the venv) | `bias RS 13.71 kOhm, ladder Ru 20.0 kOhm, switch Ron at 10 um 130 and 310 Ohm at slow, limiter 83 uA at slow`, and `spice/sizes.spice` comes out unchanged |
| `make sim CORNER=slow TEMP=-40` | 6 min, one run | the four searches' targets and outputs, `done1=1.08, done4=1.08, error_lsb=-0.26132`, and both trim rows met at slow, -40 C |
| `make mc-shifter SEEDS=200 VDD=1.08` | 18 min at JOBS=4, 72 CPU-minutes | `failures=0, delay_ns=1.9219..1.9952` at VDDH 3.0 V and `delay_ns=1.8298..1.9008` at 3.6 V, and both rows met over 400 values |
| `make layout` | 3 s | `build/layout/ladder.gds: 169.2 x 321.2 um` and `wrote build/extracted/ladder.spice` |
| `make trim CHANNELS=16` | 13 min at JOBS=4, 49 CPU-minutes | the fit summary of the 16 samples and the table above, then `channels = 16` and `failed_channels = 0` |
| `make trim CHANNELS=17` | under 1 s | `trim: tests/cases/trim_channels.toml holds 16 channels, and 17 were asked for`, and make stops with error 2 |

Other targets:

| Target | What it does |
|---|---|
| `make rtl` | Compiles `rtl/venbia_trim.sv` for the d_cosim runs |
| `make logic` | Runs the search bench (`failures`) and the reset test (`unknown_outputs`) in Icarus |
| `make picture` | Redraws `doc/ladder_layout.png` |
| `make linearity-full CORNER=typ` | All 256 codes, each from its own operating point, and the carry bench, on the same two mismatch samples, outside CI |
| `make model CORNER=typ` | Fits the Verilog-A model at one corner from the ladder sweep and the buffer runs, compares it with the macro at 32 codes, and prints the 256-code transfer through the fitted buffer |
| `make flow` | Places and routes `venbia_trim` with the stock OpenROAD flow in `build/flow` and prints its slack and routing figures |
| `make plots` | Runs its own simulations under `build/plots` and draws `doc/plots/*.png` (about 85 CPU-minutes, most of it the 400 shifter runs) |
| `tools/crossings.sh [FOLDER]` | Runs the shortest bench of each block at the four corner crossings and lists every figure; it exits 1 when a run stops or prints no figure |

`JOBS=N` sets the parallel runs of `mc-shifter` and `trim`, and `TRIM_CASES=FILE`
names another trim file.

## Ports

| Port | Domain | Use |
|---|---|---|
| VDDH, VDD, VSS | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |
| VREFH, VREFL | pad | 1.35 V and 0.20 V references |
| CODE[7:0], HALF | VDD | code and the half-LSB section, low in normal use |
| CMP_CLK | VDD | comparator strobe, the latch evaluates while it is high |
| CMP | VDD | high when FB (TAP, or OUT in the fine range) is above TARGET, held between strobes |
| TARGET | pad | tester target, 0.20 to 1.3455 V |
| RANGE | VDD | low for the standard range (gain 2), high for the fine range (gain 1) |
| CMP_EN | VDD | comparator on while high |
| OUT | VDDH | SiPM anode |

VDDH must be up before the references are applied. With VDDH at 0 V the reference
pads forward-bias the wells of the transmission-gate PMOS switches.

The trim logic `venbia_trim` has the ports clk (250 kHz), rst_n, start, cmp, range,
code, half, cmp_clk, busy, done, out_of_range, range_out and cmp_en. A search takes
twenty clock periods after the start is synchronised. It compares K = 0 first, then
tries the nine bits of K, two periods each, and holds CODE = (K + 1) >> 1 with HALF
low. `out_of_range` is raised with done when CMP was high at K = 0 or K ended at 511.
`range` is latched into `range_out` (the RANGE pin) at every start and restart. A
change of `range` during a search restarts it in the new range, and a change after it
clears done while the code and its range are held. `cmp_en` (the CMP_EN pin) follows
busy, so the preamplifier is on 6 us before the first strobe.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, `venbia.spice` joins them, `sizes.spice` is generated |
| `model/` | Verilog-A model of the channel (OpenVAF) |
| `rtl/` | Trim search and its Icarus benches |
| `flow/` | Configuration, constraints and run script of the stock OpenROAD flow for the trim logic |
| `benches/` | ngspice decks, one a row of the specification, and the SiPM load |
| `tools/` | Sizing, layout, ladder sweep, model fit, channel fit and production trim, idle current, the linearity and flow-report measurements, the datasheet plots and the crossing runs |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet and its plots, design review table and design failures |
| `tests/` | Python tests, their inputs (`cases/`) and the planted faults |
