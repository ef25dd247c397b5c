# Venbia

Venbia is an IHP SG13G2 hard macro that sets the anode of one silicon photomultiplier
(SiPM) in a multichannel readout chip, so that each pixel's overvoltage can be levelled
across the array. An 8-bit R-2R ladder and a gain-2 buffer on the 3.3 V supply drive
the anode from 0.40 to 2.69 V in 8.98 mV steps. An on-chip successive-approximation
search trims the code against a target voltage that the tester applies to a pad. The
code comes from the 1.2 V core, and nine current-limited level shifters with
break-before-make switch drive carry it into the 3.3 V domain.

```
 CODE[7:0], HALF (VDD)                    VREFH 1.35 V   VREFL 0.20 V
        |                                      |              |
 [9 level shifters] --H, HB, L (VDDH)--> [R-2R ladder, 9 sections, hv TG switches]
        ^  ^                                   | VLAD = 0.20 .. 1.35 V
        |  +-- VSW, VSWB [switch supply: rails held off until VDD and VDDH are valid]
        | VLIM                          [Miller buffer, PMOS in, G = 2] ---+--> OUT (SiPM anode)
        |                                      ^                           |
        |                                      +-- TAP = OUT/2 -- [rppd divider]
 TARGET pad ----------------------------> [PMOS preamp (VDDH)] -> [lv latch (VDD)] -> CMP
 clk 250 kHz, start -> [venbia_trim, SystemVerilog, VDD] -> CODE, HALF, CMP_CLK
 [beta-multiplier bias with start-up, VDDH] -> buffer, preamp, shifter limiters
```

## Results

The ladder figures come from its extracted layout (capacitance only), the model rows
from the Verilog-A model fitted at each corner, and everything else from the schematic
with estimated wire loads. Unless a note says otherwise, the figures are from the
sign-off run inside `.ci/run` on a clean clone of commit 4d24070 (2026-12-24, 00:16 to
00:38), which ended SIGNOFF PASS on both configurations with every planted fault
caught. The whole `.ci/run` took 163 CPU-minutes (161.6 user and 1.6 system, from
`/usr/bin/time`) and 21 minutes on 8 cores. The share of each bench is listed below
the table.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Zero error, code 0 | within 20 mV | 0.12 mV | 0.07 mV | 0.16 mV | met |
| Full-scale error, code 255 | within 20 mV | 0.43 mV | 0.45 mV | 0.40 mV | met |
| DNL, 20 mismatch samples (5) | 0.5 LSB (stretch 0.25) | 0.050 to 0.202 LSB | | | met |
| Smallest step, 20 samples (5) | above 0 | 0.798 to 0.950 LSB | | | met |
| Divider ratio, 20 samples (5, project row) | 2 within 0.06 % | 1.99930 to 2.00040 | | | met |
| Ladder alone, DNL of all 256 codes, 20 samples (project row) | 0.5 LSB | 0.046 to 0.207 LSB | 0.042 to 0.201 LSB | 0.052 to 0.217 LSB | met |
| Ladder alone, smallest step of all 256 codes, 20 samples (project row) | above 0 | 0.793 to 0.955 LSB | 0.799 to 0.958 LSB | 0.783 to 0.948 LSB | met |
| 256-code transfer, ladder sweep through the fitted buffer, DNL (model, project row) | 0.5 LSB | 0.092 LSB | 0.086 LSB | 0.102 LSB | met |
| Same, smallest step (model, project row) | above 0 | 0.908 LSB | 0.914 LSB | 0.898 LSB | met |
| Shifter failures, 200 samples (6) | 0 | | 0 at 3.0 V and at 3.6 V | | met |
| Shifter delay, 200 samples (6) | 5 ns | | 1.92 to 2.00 ns (3.0 V), 1.83 to 1.90 ns (3.6 V) | | met |
| Settling after the 8 pC pulse (1) | 2 us (1 us stretch) | 0.60 us | 0.68 us | 0.53 us | met |
| Charge of the pulse, three codes (project row) | 8 pC within 5 % | 8.05 to 8.10 pC | 8.05 to 8.10 pC | 8.06 to 8.10 pC | met |
| Buffer phase margin (2) | 55 deg | 78.2 deg | 79.8 deg | 75.5 deg | met |
| Bias start-up (3) | 10 us | 0.08 us | 0.11 us | 0.06 us | met |
| Peak reference-pad current at power-up (3, project row) | 100 uA | 25 uA | 23 uA | 26 uA | met |
| OUT error at the end of each start-up case (3, project row) | 1 LSB | 0.036 LSB | 0.054 LSB | 0.029 LSB | met |
| Switch supply release, VDD rising with VDDH up (project row) | 1.0 V | 0.811 V | 0.875 V | 0.751 V | met |
| Same, 20 samples at slow (project row) | 1.0 V | | 0.854 to 0.893 V | | met |
| Switch supply release, VDDH rising with VDD up (project row) | 2.8 V | 2.17 V | 2.56 V | 1.76 V | met |
| Trim error, typical corner | within 1 LSB | 0.24 LSB | | | met |
| Trim error, every corner | within 1 LSB | 0.24 LSB | -0.26 LSB | 0.25 LSB | met |
| Mid-scale trim, 5 samples (5, project row) | within 1 LSB | -0.49 to +0.49 LSB | | | met |
| Trim near code 250, 5 samples (5, project row) | within 1 LSB | -0.44 to +0.57 LSB | | | met |
| Comparator offset, 20 samples (4, 5) | within 2 mV | -0.45 to +0.69 mV | -0.002 mV (7) | +0.002 mV (7) | met |
| Output noise, 10 kHz to 100 MHz (2, .noise estimate) | 250 uV | 94 uV | 81 uV | 135 uV | met |
| Idle current at the code of the largest reference current (6) | 500 uA | 488 uA (code 85) | 384 uA (code 171) (8) | 630 uA (code 85) (8) | met at typ |
| Model agreement, 32 codes | within 2 mV | 0.084 mV | 0.062 mV | 0.139 mV | met |
| Logic bench, reset test (9) | 0, 0 | 0, 0 | | | met |
| Logic setup slack at the flow's slow corner, 5 % derate (10) | 0 ns | 997.69 ns | | | met |
| Logic hold slack at the flow's fast corner, 5 % derate (10) | 0 ns | 0.093 ns | | | met |
| Logic routing violations (10) | 0 | 0 | | | met |
| Ladder alone, carry step 127 to 128 (`signoff/ladder.toml`) | 0.5 to 1.5 LSB | 0.908 LSB | 0.914 LSB | 0.898 LSB | met |
| Ladder alone, carry settling to 0.05 LSB | 500 ns | 94 ns | 101 ns | 86 ns | met |

(1) The bench delivered 8.05 to 8.10 pC. (2) No shunt; the loop and noise decks give
the operating point guesses (`.nodeset`) from a ramped transient. (3) Both supply
orders, 10 us and 1 ms ramps, and a start from the zero-current state, all at code 128.
The 1 ms ramps take 2 us steps with first-order gear. (4) Sigma 0.33 mV. (5) The
sign-off runs a row with mismatch samples at the typical corner only, unless the row
names its corners. (6) The specification sets the shifter rows at slow and the idle
current at typical. The idle bench sweeps the ladder alone over all 256 codes by
operating point and runs the macro at the code of the largest current from both
reference pads. At typ codes 85 and 171 differ by 0.4 nA a pad; the macro draws
373.5 uA from VDDH and 57.3 uA from each pad there. (7) Nominal devices, `signoff sim
... comparator --corner slow` and `--corner fast` on the tree of 12d1c88 (2026-12-23,
15:30 to 15:40), outside CI. (8) `signoff sim signoff/venbia.toml idle --corner slow`
and `--corner fast` on the working tree committed as f85ff08 (2026-12-23, 23:00 to
23:35), outside CI; at fast the idle current is over the typical-corner limit.
(9) Icarus, no analog corner. (10) The stock OpenROAD flow (`make flow`), timed by
OpenSTA on the routed layout with its extracted parasitics, setup with the slow
Liberty (1.08 V, 125 C) and hold with the fast one (1.32 V, -40 C). The 5 % derate is
in `flow/constraint.sdc`, and recovery and removal are included.

The comparator offset sigma of 0.33 mV, the ladder units of 891 um2 and the divider
spread above put the 3-sigma trim budget at 0.5 LSB of rounding, 0.05 LSB of
settling, and the root sum of squares of the ladder (0.23 LSB), the comparator (0.22
LSB) and the divider (0.18 LSB), which is 0.92 LSB.

The switch drivers of every shifter take their supply from `switch_supply`, which
holds every ladder switch open until VDD and VDDH are valid and then ramps the rails
in about 1 us (1.08 us typical, 1.19 us slow, 0.95 us fast).

Some printed figures are checks of a bench itself and no row holds them: the switch
supply's VDD hold level (about 33 mV below its release) and rail ramp time, the model
fit's residual at the ladder output (1.05 to 6.96 uV) and the drift of the macro's
levels over the last quarter of each dwell (3.2 to 71.7 uV, where the bench fails a
run above 200 uV), and the worst code of the model and idle benches.

The runs of that sign-off add up to 161 minutes, each on one thread on the loaded
8-core machine (from the time stamps of each run's deck and log):

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| shifters | 400 | 68.1 | 0.3 |
| channel | 3 | 15.4 | 5.4 |
| linearity | 20 | 13.3 | 0.8 |
| trim_mid | 5 | 12.3 | 2.6 |
| startup | 3 | 9.0 | 3.5 |
| settling | 3 | 8.2 | 2.9 |
| trim_high | 5 | 6.9 | 1.5 |
| ladder_dnl | 60 | 6.8 | 0.1 |
| switch_supply | 23 | 6.1 | 0.3 |
| model | 3 | 5.4 | 1.8 |
| comparator | 20 | 3.9 | 0.2 |
| endpoints | 3 | 1.8 | 0.7 |
| flow | 1 | 1.6 | 1.6 |
| others (noise, loop, model_transfer, idle, logic) | 11 | 2.3 | 0.4 |

The planted faults rerun their rows in 30 s. Before the shifter, channel and trim
benches were made cheaper, the same `.ci/run` took 199.9 CPU-minutes (commit b0f39f2,
2026-12-23, 23:19 to 23:45; doc/failures.md, Run time of the trim searches).

Level shifters at slow and -40 C, 200 mismatch samples at each end of VDDH
(`make mc-shifter SEEDS=200 VDD=...`, schematic shifters with the extracted ladder,
outside CI, on the tree of 12d1c88: 1.08 V 2026-12-23 15:02 to 15:32, 0.95 V 15:28 to 16:10;
0.925 V by `signoff sim ... shifters --corner slow --samples 0`, 15:28):

| Core supply | Failures | Delay at 3.0 V | Delay at 3.6 V |
|---|---|---|---|
| 1.08 V | 0 | 1.92 to 2.00 ns | 1.83 to 1.90 ns |
| 0.95 V | 0 | 3.19 to 4.54 ns | 3.18 to 4.21 ns |
| 0.925 V, nominal devices only | 0 | 5.55 ns | 4.97 ns |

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
reads 0.002 mV at slow and fast on nominal devices.

## Use

Everything runs on a machine with the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45,
Icarus Verilog, OpenVAF, OpenROAD-flow-scripts under `FLOW_HOME`, KLayout's Python
module (`$PYTHON_EXE`) and `signoff` on the path. `.ci/run` installs pytest, gdstk and
numpy into `build/venv`, and numpy into the `python3` that the command benches run.

```
make sim                          # the whole channel at typical in ngspice
make sim CORNER=slow TEMP=-40     # another corner
make test                         # what CI runs
```

`make test` draws the ladder, runs the Python tests, prints `signoff/pending` and runs
`signoff run signoff/ladder.toml` and `signoff run signoff/venbia.toml` whole. `signoff` is the sign-off tool this project
needs. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the pending list.

Other targets:

| Target | What it does |
|---|---|
| `make size` | Sweeps the kit's rppd, hv NMOS and switch devices into tables under `build/size` and writes `spice/sizes.spice` |
| `make rtl` | Compiles `rtl/venbia_trim.sv` for the d_cosim runs |
| `make logic` | Runs the search bench (`failures`) and the reset test (`unknown_outputs`) in Icarus |
| `make mc-shifter SEEDS=200 VDD=1.08` | Level-shifter Monte Carlo at the slow corner (-40 C), both ends of VDDH; `JOBS=N` sets the parallel runs |
| `make layout` | Draws the ladder and its switches (`tools/ladder_layout.py`, kit PCells) into `build/layout/ladder.gds` and extracts it; `make picture` redraws `doc/ladder_layout.png` |
| `make linearity-full CORNER=typ` | All 256 codes, each from its own operating point, and the carry bench, on the same two mismatch samples, outside CI |
| `make model CORNER=typ` | Fits the Verilog-A model at one corner from the ladder sweep and the buffer runs, compares it with the macro at 32 codes, and prints the 256-code transfer through the fitted buffer |
| `make flow` | Places and routes `venbia_trim` with the stock OpenROAD flow in `build/flow` and prints its slack and routing figures |
| `make trim` | Not built yet (see `signoff/pending`) |

## Ports

| Port | Domain | Use |
|---|---|---|
| VDDH, VDD, VSS | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |
| VREFH, VREFL | pad | 1.35 V and 0.20 V references |
| CODE[7:0], HALF | VDD | code and the half-LSB section, low in normal use |
| CMP_CLK | VDD | comparator strobe, the latch evaluates while it is high |
| CMP | VDD | high when TAP is above TARGET, held between strobes |
| TARGET | pad | tester target, 0.20 to 1.35 V |
| OUT | VDDH | SiPM anode |

VDDH must be up before the references are applied. With VDDH at 0 V the reference
pads forward-bias the wells of the transmission-gate PMOS switches.

The trim logic `venbia_trim` has the ports clk (250 kHz), rst_n, start, cmp, code,
half, cmp_clk, busy, done and out_of_range. A search takes twenty clock periods
after the start is synchronised. It compares K = 0 first, then tries the nine bits of
K, two periods each, and holds CODE = (K + 1) >> 1 with HALF low. `out_of_range` is
raised with done when CMP was high at K = 0 or K ended at 511.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, `venbia.spice` joins them, `sizes.spice` is generated |
| `model/` | Verilog-A model of the channel (OpenVAF) |
| `rtl/` | Trim search and its Icarus benches |
| `flow/` | Configuration, constraints and run script of the stock OpenROAD flow for the trim logic |
| `benches/` | ngspice decks, one a row of the specification, and the SiPM load |
| `tools/` | Sizing, layout, ladder sweep, model fit, idle current and the linearity and flow-report measurements |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and design failures |
| `tests/` | Python tests, planted faults |
