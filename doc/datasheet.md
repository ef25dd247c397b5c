# Venbia datasheet

Venbia sets the anode of one silicon photomultiplier (SiPM) in a multichannel readout
chip, so that every pixel of the array can be given the same overvoltage. It is a hard
macro in IHP SG13G2. An 8-bit R-2R ladder between two reference pads and a gain-2
buffer on the 3.3 V supply drive the anode from 0.40 to 2.69 V in 8.98 mV steps. An
on-chip successive-approximation search sets the code against a target voltage that
the tester applies to a pad, and a production procedure turns each channel's measured
breakdown voltage into that target. The code comes from the 1.2 V core, and
current-limited level shifters with break-before-make switch drive carry it into the
3.3 V domain. A fine range with half the step (RANGE high, gain 1, 0.200 to
1.3455 V) serves SiPMs that need finer levelling, and the comparator is switched off
outside the search (CMP_EN low).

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

## Transfer

The ladder gives VLAD = VREFL + (VREFH - VREFL)(2 CODE + HALF)/512. In the standard
range (RANGE low) the buffer doubles it through its divider. In the fine range (RANGE
high) the range selector feeds OUT itself back to the buffer's inverting input, so
OUT follows VLAD with a gain of 1:

| Quantity | Standard range | Fine range |
|---|---|---|
| OUT at code 0 | 0.400 V | 0.200 V |
| OUT at code 255 | 2.691 V | 1.3455 V |
| Step (1 LSB) at OUT | 8.984 mV | 4.492 mV |
| Node the comparator reads (FB) | TAP = OUT/2 | OUT |
| TARGET for an anode voltage V_A | V_A/2 | V_A |
| HALF | a ninth section worth half an LSB, low in normal use | the same |

The divider stays on OUT in both ranges. A second Miller capacitor with its own
nulling resistor is switched in with RANGE, so that the loop's crossover and phase
margin in the fine range stay close to the standard range's although the feedback
factor doubles. While the branch is out its resistor end is held at a bias level near
the first stage's output, so switching it in moves no charge.

The range selector is two hv transmission gates. The TAP gate is on whenever the
switch supply holds or the RANGE shifter is unpowered, so the loop is closed in the
standard range through every power-up. It makes before it breaks in both directions,
so FB never floats during a range change.

## Ports

| Port | Domain | Level | Use |
|---|---|---|---|
| VDDH | supply | 3.0 to 3.6 V | ladder switches, buffer, comparator preamp, shifters, bias |
| VDD | supply | 1.08 to 1.32 V | shifter inputs, comparator latch, trim logic |
| VSS | supply | 0 V | ground |
| VREFH, VREFL | pad | 1.35 V, 0.20 V | ladder references, 10 Ohm source or less |
| CODE[7:0], HALF | VDD | logic | code and the half-LSB section |
| CMP_CLK | VDD | logic | comparator strobe, the latch evaluates while it is high |
| CMP | VDD | logic | high when FB is above TARGET, held between strobes and while CMP_EN is low |
| TARGET | pad | 0.20 to 1.3455 V | tester target for FB, through the pad's own resistance |
| RANGE | VDD | logic | low for the standard range (gain 2), high for the fine range (gain 1) |
| CMP_EN | VDD | logic | comparator preamplifier on while high |
| OUT | VDDH | 0.40 to 2.69 V, or 0.200 to 1.3455 V | SiPM anode |

The trim logic `venbia_trim` sits beside the macro on VDD:

| Port | Direction | Use |
|---|---|---|
| clk | in | 250 kHz tester clock |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge (synchronised) begins a search, and a new start restarts it |
| cmp | in | the macro's CMP |
| range | in | wanted range from a core register, high for the fine range |
| code[7:0], half | out | the macro's CODE and HALF |
| cmp_clk | out | the macro's CMP_CLK, high for the second half of each odd period |
| busy, done | out | status, done stays high while the code is held |
| out_of_range | out | raised with done when CMP was high at K = 0 or K ended at 511 |
| range_out | out | the macro's RANGE, `range` as latched at the last start or restart |
| cmp_en | out | the macro's CMP_EN, high while busy |

## Operating conditions

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| VDDH | 3.0 V | 3.3 V | 3.6 V |
| VDD | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 27 C | 85 C |
| Trim clock | | 250 kHz | |
| Load on OUT | | 1.3 mm SiPM, 100 pF at the anode, readout of 50 Ohm and 16 pF | |

The sign-off corners are typ (tt, 27 C, VDD 1.2 V, VDDH 3.3 V), slow (ss, -40 C,
1.08 V, 3.0 V, resistors, capacitors and bipolars at wcs) and fast (ff, 85 C, 1.32 V,
3.6 V, bcs). The crossings between them are listed further down.

## Power-up

- VDDH must be up before the reference pads are driven. With VDDH at 0 V the pads
  forward-bias the wells of the transmission-gate PMOS switches.
- The supplies may come up in either order, with ramps from 10 us to 1 ms. The switch
  supply keeps every ladder switch open until both supplies are valid. With the code
  pins at their full level before VDD rises, neither reference pad sources more than
  100 uA meanwhile (26 uA worst, row `power_up_reference_current`). A code pin driven
  from VDD logic rises with VDD. At slow, with VDDH up 1 ms before VDD rises over 1 ms,
  the rails then release before that bit's shifter has resolved, and the leg's
  change-over on live rails draws a short spike from both pads that fails the 100 uA
  figure.
- The switch rails release when VDD rises past 0.75 to 0.89 V with VDDH up, and when
  VDDH rises past 1.76 to 2.56 V with VDD up, at the three corners (rows
  `switch_vdd_release` and `switch_vddh_release`; 0.72 to 0.89 V and 1.75 to 2.57 V at
  the crossings). Below those levels every ladder switch is open.
- The bias starts by itself within 0.11 us of the supplies, also from its zero-current
  state, and OUT reaches its code within 1 LSB at the end of every start-up case.
- The trim logic must be reset (rst_n low) until VDD is valid, and a search is started
  only after reset is released. The code pins must hold a valid logic level whenever
  VDD is up, because every shifter follows its input.

## Trim search

A search takes twenty clock periods (80 us at 250 kHz) after the start is
synchronised. Periods 0 and 1 compare the empty word K = 0, so a target below the
range is seen. Each of the next nine pairs of periods sets one trial bit of the
nine-bit word K (CODE and HALF), lets OUT settle, strobes the comparator in the
second half of the odd period and keeps the bit if CMP is low at the next rising
edge. The last edge loads CODE = (K + 1) >> 1, saturated at 255, with HALF low, and
raises done. The rounding costs at most half an LSB. `out_of_range` is raised with
done when the target lies below code 0 or above code 255.

The search runs the same way in both ranges, because the comparator always reads the
fed-back node FB. `range` is latched at every start and restart. A change of `range`
during a search restarts the search in the new range on the next clock edge, and a
change after it clears done while the held code and RANGE stay as they were, so a
code is never taken for the other range. A new start is needed to trim in the new
range.

CMP_EN follows busy. The preamplifier is therefore on for 6 us before the first
strobe, and off while a code is held, when the SR latch keeps CMP. The comparator's
tail and mirror turn off slowly, so that the 9.5 pF gates of its input pair do not
pull charge out of FB, which in the standard range would reach OUT through the
capacitor across the upper divider half.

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

`make trim CHANNELS=16` trims every channel of a file on the model. For each channel
the anode must sit at V_A = V_BIAS - V_BR - V_OV, where V_BIAS is the common cathode
bias, V_BR the channel's measured breakdown voltage and V_OV the wanted overvoltage,
and the search drives TAP to TARGET = V_A / 2.

The procedure runs in four steps:

1. The file is read and checked before anything runs. A missing file, a missing or
   non-numeric value, a channel count that differs from CHANNELS, or a TARGET outside
   0.20 to 1.3455 V stops it with a clear error and exit code 2, and nothing is
   written.
2. The model of each channel is fitted to its own mismatch sample of the transistor
   macro at typ (`trim_fit` bench, channel N is sample N). A count through 20 words
   gives the ladder network by Kirchhoff's current law and the buffer's offset and
   ratio. TARGET is then stepped about TAP at code 128 in 0.1 mV steps with one
   strobe a step, which gives the comparator's offset. The buffer's poles and limits
   come from its block runs.
3. The search of `rtl/venbia_trim.sv` runs in ngspice through d_cosim against each
   channel's model, with the same tester timing as on the macro.
4. Each channel passes when the search is done and OUT lies within 1 LSB of V_A. A
   code saturated at 0 or 255 (`out_of_range`) is accepted only when V_A lies within
   half an LSB of 0.40 V or 2.69 V, and the channel fails with that reason otherwise.
   The table goes to `build/work/trim/trim.md` and the exit code is 1 if any channel
   fails.

The file is TOML (`tests/cases/trim_channels.toml`):

```
cathode_bias_v = 28.0
overvoltage_v = 2.0

[breakdown_v]
1 = 24.620
2 = 23.870
```

The 16 channels of that file, trimmed on a clean clone of 15d4a4e (2026-12-24,
03:26 to 03:39):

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

Every OUT in that table is the model's. Channels 1 and 2 are also trimmed on the
transistor macro, with the same mismatch sample and target, by the `trim_agreement`
bench in every sign-off run, and the row `trim_model_code` holds the difference of the
two codes to one at most. In the sign-off run of 4d7792b both channels found the same
code on both (109 and 193), and OUT ended -0.319 and +0.295 LSB from V_A on the macro
against -0.368 and +0.242 LSB on the model. Channel 2 ends on 193 there and on 192 in the
table above, which comes from the older `make trim` on 15d4a4e. The macro has gained
the fine range and the comparator enable since, and `make trim` was not run again. The
mismatch sample of the fitted model is the macro's own, because the kit draws each
device's mismatch in the order of the netlist and every deck of the fit and of the
macro's search opens with the same macro instance (doc/failures.md, Mismatch sample of
a fitted channel).

## Plots

The plots come from `tools/plots.py`, which either starts its own runs under
`build/plots` (`make plots`) or, with `--reuse --runs FOLDER`, draws from run folders
that are already there. Every plot below except the layout was drawn with `--reuse`
from the run folders of the sign-off of 4d7792b above, so it shows exactly the runs
of the results table. The settling plot shows the standard range, the first of the
settling deck's two passes. The shifter runs were linked under the folder names that
a run with `--at vdd=1.08` gives, which the plot script expects. The ladder layout is
drawn by `make picture`.

![Transfer and DNL](plots/transfer.png)

![Settling after the 8 pC pulse](plots/settling.png)

![Buffer loop gain and phase](plots/loop.png)

![Buffer loop gain and phase, fine range](plots/loop_fine.png)

![Level-shifter delay](plots/shifter_delay.png)

![One trim search](plots/trim_search.png)

![Ladder layout](ladder_layout.png)
