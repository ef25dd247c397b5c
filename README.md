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

The ladder figures come from its extracted layout (capacitance only), and everything
else from the schematic with estimated wire loads. Unless a note says otherwise, the
figures are from the sign-off run inside `.ci/run` on a clean clone of commit 12d1c88
(2026-12-23, 16:37 to 17:06, SIGNOFF OPEN), where every row met except the model and
flow rows, which are not built. The runs of that sign-off add up to 166 minutes, each
on one thread, and `make test` took 22 minutes on 8 cores. The 400 shifter runs took
84 of those minutes and the three channel runs 21. Rows that are not met stand in
`signoff/pending` with their reasons.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Zero error, code 0 | within 20 mV | 0.12 mV | 0.07 mV | 0.16 mV | met |
| Full-scale error, code 255 | within 20 mV | 0.43 mV | 0.45 mV | 0.40 mV | met |
| DNL, 20 mismatch samples (5) | 0.5 LSB (stretch 0.25) | 0.050 to 0.202 LSB | not obtained (6) | 0.130, 0.164 LSB (6) | met at typ |
| Smallest step, 20 samples (5) | above 0 | 0.798 to 0.950 LSB | not obtained (6) | 0.870, 0.836 LSB (6) | met at typ |
| Divider ratio, 20 samples (5, project row) | 2 within 0.06 % | 1.99930 to 2.00040 | not obtained (6) | 2.00025, 1.99961 (6) | met |
| Shifter failures, 200 samples (7) | 0 | | 0 at 3.0 V and at 3.6 V | | met |
| Shifter delay, 200 samples (7) | 5 ns | | 1.92 to 2.00 ns (3.0 V), 1.83 to 1.90 ns (3.6 V) | | met |
| Settling after the 8 pC pulse (1) | 2 us (1 us stretch) | 0.60 us | 0.68 us | 0.53 us | met |
| Buffer phase margin (2) | 55 deg | 78.2 deg | 79.8 deg | 75.5 deg | met |
| Bias start-up (3) | 10 us | 0.08 us | 0.11 us | 0.06 us | met |
| Peak reference-pad current at power-up (3, project row) | 100 uA | 25 uA | 23 uA | 26 uA | met |
| Trim error, typical corner | within 1 LSB | 0.24 LSB | | | met |
| Trim error, every corner | within 1 LSB | 0.24 LSB | -0.26 LSB | 0.25 LSB | met |
| Mid-scale trim, 5 samples (5, project row) | within 1 LSB | -0.49 to +0.49 LSB | | | met |
| Trim near code 250, 5 samples (5, project row) | within 1 LSB | -0.44 to +0.57 LSB | | | met |
| Comparator offset, 20 samples (4, 5) | within 2 mV | -0.45 to +0.69 mV | -0.002 mV (8) | +0.002 mV (8) | met |
| Output noise, 10 kHz to 100 MHz (2, .noise estimate) | 250 uV | 94 uV | 81 uV | 135 uV | met |
| Idle current (7) | 500 uA | 408 uA | 311 uA (8) | 542 uA (8) | met at typ |
| Logic bench, reset test (9) | 0, 0 | 0, 0 | | | met |
| Ladder alone, carry step 127 to 128 (`signoff/ladder.toml`) | 0.5 to 1.5 LSB | 0.908 LSB | 0.914 LSB | 0.898 LSB | met |
| Ladder alone, carry settling to 0.05 LSB | 500 ns | 94 ns | 101 ns | 86 ns | met |
| Model agreement, logic slack and routing | | | | | not built |

(1) The bench delivered 8.05 pC. (2) No shunt; the loop and noise decks give the
operating point guesses (`.nodeset`) from a ramped transient. (3) Both supply orders,
10 us and 1 ms ramps, and a start from the zero-current state. The 1 ms ramps take 2 us
steps with first-order gear. The runs read 0.079, 0.110 and 0.058 us, and 24.7, 22.7
and 25.9 uA. (4) Sigma 0.33 mV. (5) The sign-off runs a row with mismatch samples at
the typical corner only. (6) All 256 codes, each from its own operating point, on two
mismatch samples: `make linearity-full CORNER=fast` on the tree of 12d1c88 (2026-12-23,
15:02 to 15:20), outside CI. At slow the record is not obtained (`signoff/pending`).
(7) The specification sets the shifter rows at slow and the idle current at typical.
(8) Nominal devices, `signoff sim ... --corner slow` and `--corner fast` on the tree of
12d1c88 (2026-12-23, 15:30 to 15:40), outside CI; at fast the idle current is over the
typical-corner limit. (9) Icarus, no analog corner.

The comparator offset sigma of 0.33 mV, the ladder units of 891 um2 and the divider
spread above put the 3-sigma trim budget at 0.5 LSB of rounding, 0.05 LSB of
settling, and the root sum of squares of the ladder (0.23 LSB), the comparator (0.22
LSB) and the divider (0.18 LSB), which is 0.92 LSB.

The switch drivers of every shifter take their supply from `switch_supply`, which
holds every ladder switch open until VDD and VDDH are valid and then ramps the rails
in about 1 us. It releases at a core supply of 0.875 V at slow (0.811 V typical,
0.751 V fast).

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
25 mV grid; at 0.925 V even the nominal shifter takes 5.55 ns at VDDH = 3.0 V.

Linearity of all 256 codes (`make linearity-full`, each code from its own operating
point, two mismatch samples, schematic with the extracted ladder, outside CI, on the
tree of 12d1c88: typ 2026-12-23 15:30 to 15:52, fast 15:02 to 15:20):

| Corner | DNL, all codes | Smallest step, all codes | Same from the carry codes | Carry bench (transient) | Largest single-step gap |
|---|---|---|---|---|---|
| typ | 0.11992, 0.15342 LSB | 0.88008, 0.84658 LSB | gap 0.00000 LSB | 0.11993, 0.15343 LSB | 0.076 LSB |
| fast | 0.13009, 0.16354 LSB | 0.86991, 0.83646 LSB | gap 0.00000 LSB | 0.13009, 0.16354 LSB | 0.084 LSB |
| slow | not obtained | | | | |

The carry codes that the linearity row reads give the DNL and smallest step of all
256 codes. Single steps differ by up to 0.084 LSB from the superposition of the
carries. The level below a carry differs by 0.35 to 0.42 LSB from the sum of its bit
weights, because the switch on-resistance differs between the VREFH and VREFL states.
For the same reason the ladder alone steps 0.90 to 0.91 LSB at the mid-scale carry,
on the schematic and on the extracted layout. The plan allows the switches 0.1 LSB of
DNL, so the ladder is not corrected for it. At slow no complete record is obtained yet
(`signoff/pending`): operating points need every fallback at many codes, and a
transient count with first-order gear reaches code 255 but its levels still move by
0.0018 LSB over the last quarter of a 2 us dwell, while with 4 and 5 us dwells it
stops at a code edge.

## Use

Everything runs on a machine with the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45,
Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`) and `signoff` on the path;
`.ci/run` installs pytest and gdstk into `build/venv`.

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
| `rtl/` | Trim search and its Icarus benches |
| `benches/` | ngspice decks, one a row of the specification, and the SiPM load |
| `tools/` | Sizing script and the linearity measurement |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and design failures |
| `tests/` | Python tests, planted faults |
