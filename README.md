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
        ^                                      | VLAD = 0.20 .. 1.35 V
        | VLIM                          [Miller buffer, PMOS in, G = 2] ---+--> OUT (SiPM anode)
        |                                      ^                           |
        |                                      +-- TAP = OUT/2 -- [rppd divider]
 TARGET pad ----------------------------> [PMOS preamp (VDDH)] -> [lv latch (VDD)] -> CMP
 clk 250 kHz, start -> [venbia_trim, SystemVerilog, VDD] -> CODE, HALF, CMP_CLK
 [beta-multiplier bias with start-up, VDDH] -> buffer, preamp, shifter limiters
```

## Results

All figures are from the schematic (transistors with estimated wire loads), from one
`signoff run signoff/venbia.toml` on commit cebf0b5 (2026-12-22). Nothing is drawn or
extracted yet. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Zero error, code 0 | within 20 mV | 0.12 mV | 0.08 mV | 0.16 mV | met |
| Full-scale error, code 255 | within 20 mV | 0.43 mV | 0.45 mV | 0.40 mV | met |
| DNL, 20 mismatch samples | 0.5 LSB | 0.067 to 0.191 LSB in 13 samples | | | pending, 7 runs stop early |
| Smallest step, 20 samples | above 0 | 0.809 to 0.933 LSB in 13 samples | | | pending, 7 runs stop early |
| Shifter failures, 200 samples | 0 | | 8 of 199 at 3.0 V, 0 of 200 at 3.6 V | | pending |
| Shifter delay, 200 samples | 5 ns | | 1.84 ns (3.0 V), 1.73 ns (3.6 V) | | pending, 1 run stops early |
| Settling after the 8 pC pulse | 2 us (1 us stretch) | 0.71 us | 0.82 us | 0.59 us | met |
| Buffer phase margin | 55 deg | 76.9 deg | no operating point | 74.5 deg | pending |
| Bias start-up | 10 us | 0 us | 0 us | 0 us | met |
| Trim error, typical corner | within 1 LSB | 0.24 LSB | | | met |
| Trim error, every corner | within 1 LSB | 0.24 LSB | -0.26 LSB | run stops early | pending |
| Comparator offset, 20 samples | within 2 mV | -1.06 to +0.84 mV | -0.006 mV (nominal) | -0.006 mV (nominal) | met |
| Output noise, 10 kHz to 100 MHz (.noise estimate) | 250 uV | 98 uV | 84 uV | 110 uV | met |
| Idle current | 500 uA | 402 uA | | | met |
| Mid-scale trim, 5 samples (project row) | within 1 LSB | -0.54 to +0.58 LSB in 4 samples | | | pending, 1 run stops early |
| Logic bench, reset test | 0, 0 | 0, 0 | | | met |
| Model agreement, logic slack and routing | | | | | not built |

Startup counts from the end of the VDDH ramp, and the bias is within 10 % of its final
current before the ramp ends in all four supply sequences. The peak reference-pad
current during power-up is 2.8 mA (slow, 10 us ramps, VDDH first).

The trim search ends within 0.3 LSB of the target at typical for the four targets of
the channel bench (code 100 + 0.3 LSB: -0.23, code 180 + 0.7 LSB: +0.24, code 60 - 0.02
LSB: +0.11, code 140 + 0.02 LSB: -0.05).

## Use

Everything runs on a machine with the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45,
Icarus Verilog and `signoff` on the path.

```
make sim                          # the whole channel at typical in ngspice
make sim CORNER=slow TEMP=-40     # another corner
make test                         # what CI runs
```

`make test` runs the Python tests, prints `signoff/pending` and runs
`signoff run signoff/venbia.toml` whole. `signoff` is the sign-off tool this project
needs. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the pending list.

Other targets:

| Target | What it does |
|---|---|
| `make size` | Sweeps the kit's rppd, hv NMOS and switch devices into tables under `build/size` and writes `spice/sizes.spice` |
| `make rtl` | Compiles `rtl/venbia_trim.sv` for the d_cosim runs |
| `make logic` | Runs the search bench (`failures`) and the reset test (`unknown_outputs`) in Icarus |
| `make mc-shifter SEEDS=200 VDD=1.08` | Level-shifter Monte Carlo at the slow corner, both ends of VDDH |
| `make layout`, `make trim` | Not built yet (see `signoff/pending`) |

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
