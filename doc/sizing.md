# Sizing the tone generator

The `size` subcommand chooses every size of the 20 MHz to 2 MHz generator on one kit: the unit allocation, the unit source, the switch pairs, the retiming flops, the VGS-referenced bias and the RC ladder. It sizes against the design targets of the cinch-tone architecture (section "Design targets"), which are tighter than the specification, and writes `design/<kit>.toml`, which the schematic writer and the layout scripts read. This guide tells you how to run it, how it chooses, what it chose on SKY130 and IHP SG13G2, and which constraints bind.

## Running it

You run one kit at a time, with `PDK_ROOT` pointing at the kits:

```
PDK_ROOT=/opt/pdk cinch-tone size --kit sky130
PDK_ROOT=/opt/pdk cinch-tone size --kit sg13g2
```

Each run reads the Pelgrom coefficients (`cinch_tone/kits/<kit>.toml`), the corner table (`cinch_tone/kits/<kit>_corners.toml`) and the specification limits (`signoff/tonegen_<kit>.limits.toml`), simulates the switch candidates in ngspice at the four corners, prints its progress and its result tables, and writes `design/<kit>.toml`. The first line of that file names the command that wrote it. The ngspice run folders go to `build/sizing/<kit>/`, one folder a corner, each run on one thread. All random draws use seed 1, so a rerun writes the same file.

| option | does |
|---|---|
| `--output FILE` | writes the design file elsewhere |
| `--work FOLDER` | puts the ngspice run folders elsewhere |
| `--area-mm2 VALUE` | replaces the area target of 0.025 mm2, for what-if runs; the file then records the option in its first line |
| `--allocation A/B/B/A` | sizes this split alone instead of searching, and writes `build/sizing/<kit>/design_A_B_B_A.toml` unless you give `--output` |

The output file and the run folder are checked before any sizing starts. A folder given as `--output`, or a path under a plain file, is refused with a one-line message, and nothing is written.

When no split meets the targets, the run ends with a plain message that names the binding constraint and writes nothing, for example with `--area-mm2 0.005`:

```
size: error: no Fibonacci split meets the design targets; the binding constraint is area: the area estimate is 0.0187 mm2, above the limit of 0.005 mm2 (split 5/8/8/5)
```

After a run, you write the sizes into the committed schematics and rebuild. Without `--output` the writer leaves its input alone and writes into `build/<kit>/xschem/`.

```
python3 -m cinch_tone.schematic design/sky130.toml xschem/sky130/steering_adder.sch --output xschem/sky130/steering_adder.sch
python3 -m cinch_tone.schematic design/sg13g2.toml xschem/sg13g2/steering_adder.sch --output xschem/sg13g2/steering_adder.sch
make all
```

| run | command | wall time | time inside the tool |
|---|---|---|---|
| Z1 | `cinch-tone size --kit sky130` | 6.0 s | 2.8 s |
| Z2 | `cinch-tone size --kit sg13g2` | 6.7 s | 3.2 s |
| Z3 | `cinch-tone size --kit sky130`, with the adder outline of `cinch_tone.adder_layout` | 7.3 s | 3.3 s |
| Z4 | `cinch-tone size --kit sg13g2`, with the same outline | 7.4 s | 3.5 s |
| W1 | `cinch-tone size --kit sky130 --allocation 8/13/13/8` | 7.2 s | 3.3 s |

Runs Z3 and Z4 wrote every size and prediction of runs Z1 and Z2 again, and only the area moved (see Area).
| S1 | `signoff run signoff/tonegen_sky130.toml --only drc,lvs,pex` | 8.9 s | |
| S2 | `signoff run signoff/tonegen_sg13g2.toml --only drc,lvs,pex` | 14.3 s | |

## How it chooses

The tool tries the Fibonacci splits 5/8/8/5, 8/13/13/8, 13/21/21/13 and 21/34/34/21 from the `weights` module in that order and keeps the first that meets every target. For each split it takes these steps.

1. **Ladder.** C2 is the 1 pF load plus the extracted allowance, with no capacitor of its own. C1 is made of the differential capacitor C1d alone, which counts twice in the half circuit, on the kit's MIM in squares of at most 30 um. C1d is the smallest that keeps C2/C1 at 0.1 or less at the corner of lowest capacitance. The two time constants are then chosen so that HD9 at the low-RC corner lands at -47.05 dBc, and among those splits the tool takes the one with the least drop of the load nodes per volt of output. Every resistor is drawn at the width of the corner table (2.85 um on SKY130, 2 um on SG13G2) in segments of at most 50 um, each with its own heads, so that the table's sheet and end resistance hold at each corner.
2. **Mismatch.** The tool draws 1000 samples of unit, edge and load errors with the yield model and bisects the largest unit sigma(dI/I) for which HD3, HD5 and HD7 of 99% of samples stay at -60 dBc or lower at the output of the low-RC corner's ladder, the largest even harmonic at -65 dBc or lower, and THD <= -48 dB with SFDR >= 45 dBc at the low-supply point in a share whose 95% Clopper-Pearson interval starts at 99% or more. The ladder takes 11 to 13 dB more off 3f0 than off f0, and least at the low-RC corner, which is why HD3 is judged there.
3. **Bias.** For each row of the corner table (W 1, 2, 4 and 8 um at L 4 um) and each mirror ratio 1/k, the tool centres the amplitude so that the lowest and highest corner lie equally far inside 0.2 and 0.6 Vpp in dB, solving I = VGS(I) / R_bias at each corner with the corner's own VGS, resistor and ladder. A bias qualifies when the switches and the bias loop keep 50 mV of headroom at every corner; among those, it takes the widest amplitude margin. The loop stacks the bias NMOS, a follower NMOS of W 16 um L 4 um and a PMOS held at 0.2 V, under the supply.
4. **Unit source.** It takes the unit of least adder area, with L from 3.6 um and W from 1 to 6 um in steps of 0.05 um, whose sigma(dI/I) meets the limit of step 2, with gm/I from an EKV-style law fitted to the corner table.
5. **Flop.** It estimates the edge spread of the smallest flop and compares it with the edge sigma that the targets tolerate (see below).
6. **Switch.** It keeps the switch at W 2 um L 0.5 um when it has 50 mV of margin past the edge of saturation at every corner, and otherwise takes the switch of widest margin among W 2, 3 and 4 um and L 0.5 and 1 um.
7. **Yield.** It confirms the design with `cinch_tone.yield_model.monte_carlo` on the same draws.

The switch margin is the lowest load node, less the switch source voltage, less the switch saturation voltage 2/(gm/I). The lowest load node is VDD less half the total current through R1, less half the peak differential swing of the load nodes, which the tool synthesises from harmonics 0 to 25. The switch source voltage comes from ngspice at each corner, with the kit model, the gate at VDD and the bulk at ground, at the current of the largest group; gm/I comes from the same switch with its bulk tied to its source. The supply cancels from this margin, so the switch is as tight at ff_cold as at the low supply.

## Chosen sizes

Made by runs Z1 and Z2.

| part | SKY130 | IHP SG13G2 |
|---|---|---|
| allocation | 5/8/8/5, 26 units | 5/8/8/5, 26 units |
| unit source, W/L, nf | 1 / 4.7 um, 1 | 1.05 / 6.05 um, 1 |
| unit current at tt | 1.894 uA | 1.945 uA |
| unit gm/I at tt | 6.93 1/V | 8.47 1/V |
| unit sigma(dI/I), limit | 1.321%, 1.330% | 1.332%, 1.334% |
| switch W/L | 2 / 0.5 um | 2 / 0.5 um |
| bias NMOS W/L | 8 / 4 um | 8 / 4 um |
| bias current at tt | 7.576 uA (0.95 uA/um) | 3.891 uA (0.49 uA/um) |
| VGS at tt | 0.710 V | 0.283 V |
| density where VGS at ss_hot equals VGS at tt | above 1.25 uA/um | 0.74 uA/um |
| mirror ratio, reference diode | 1/4, 4 units | 1/2, 2 units |
| R_bias | 93.71 kohm, W 2.85 um, 17 x 47.14 um | 72.62 kohm, W 2 um, 12 x 46.56 um |
| R1 | 6.592 kohm, W 2.85 um, 2 x 27.68 um | 6.205 kohm, W 2 um, 1 x 47.75 um |
| load sigma(dR/R) | 0.270% | 0.250% |
| R2 | 52.71 kohm, W 2.85 um, 10 x 45.02 um | 48.77 kohm, W 2 um, 8 x 46.9 um |
| C1d | 6.094 pF, 4 squares of 27.45 um | 5.987 pF, 5 squares of 28.2 um |
| C1s, C2s, C2d | 0 pF | 0 pF |
| load CL on each output | 1 pF | 1 pF |
| extracted allowance, C1 and C2 | 0.25 pF, 0.10 pF | 0.25 pF, 0.10 pF |
| C1 and C2 in the half circuit at tt | 12.44 pF, 1.10 pF | 12.22 pF, 1.10 pF |
| flop NMOS, PMOS W/L | 0.42/0.15 um, 0.84/0.15 um | 0.15/0.13 um, 0.3/0.13 um |

The extracted allowance is a low estimate: the wiring of the adder alone extracts to 195 fF on SKY130 and 211 fF on SG13G2 over all of its nets (runs S1 and S2), and the resistor bodies and the MIM bottom plates add to the load nodes. More capacitance than allowed lowers HD9 and the amplitude a little, so the low estimate leans to the safe side for HD9 and headroom.

Both kits bias below the crossover density on purpose. Above it, VGS rises at ss_hot and offsets part of the extra filter loss there, but on SKY130 the bias loop then needs more than 1.62 V, and on SG13G2 the higher amplitude at ss_hot takes the switch margin below 50 mV. The amplitude spread that you pay for it stays well inside 3.5 dB.

## Predictions at each corner

Made by run Z1 (SKY130). The low-RC corner is ff_cold.

| corner | VDD V | temp C | HD9 dBc | THD dB | amplitude Vpp | supply mA |
|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | -49.52 | -49.46 | 0.3593 | 0.108 |
| tt_low | 1.62 | 27 | -49.52 | -49.46 | 0.3593 | 0.104 |
| ss_hot | 1.62 | 125 | -51.52 | -51.45 | 0.2651 | 0.089 |
| ff_cold | 1.98 | -40 | -47.07 | -47.01 | 0.4526 | 0.129 |
| design target | | | <= -47 at ff_cold | | within 3.5 dB of tt | <= 0.4 at ff_cold |
| specification | | | | <= -45 | 0.2 to 0.6 | <= 1 |

Made by run Z2 (IHP SG13G2). The low-RC corner is ff_cold.

| corner | VDD V | temp C | HD9 dBc | THD dB | amplitude Vpp | supply mA |
|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | -48.76 | -48.71 | 0.3706 | 0.086 |
| tt_low | 1.08 | 27 | -48.76 | -48.71 | 0.3706 | 0.084 |
| ss_hot | 1.08 | 125 | -50.23 | -50.16 | 0.2860 | 0.071 |
| ff_cold | 1.32 | -40 | -47.06 | -47.01 | 0.4198 | 0.096 |
| design target | | | <= -47 at ff_cold | | within 3.5 dB of tt | <= 0.4 at ff_cold |
| specification | | | | <= -45 | 0.2 to 0.6 | <= 1 |

The amplitude lies 2.45 dB inside both limits on SKY130 and 3.10 dB on SG13G2. The supply current counts the adder, three bias branches, and the counter, flops and drivers as 1 pF switched at 20 MHz.

## Headroom

Made by runs Z1 and Z2. Each margin is in volts past the edge of saturation, and the design keeps each at 50 mV or more.

| corner | SKY130 lowest node V | SKY130 switch | SKY130 unit | SKY130 bias loop | SG13G2 lowest node V | SG13G2 switch | SG13G2 unit | SG13G2 bias loop |
|---|---|---|---|---|---|---|---|---|
| tt | 1.526 | 0.485 | 0.561 | 0.237 | 0.930 | 0.062 | 0.456 | 0.478 |
| tt_low | 1.346 | 0.461 | 0.405 | 0.057 | 0.810 | 0.051 | 0.346 | 0.358 |
| ss_hot | 1.380 | 0.453 | 0.410 | 0.146 | 0.850 | 0.057 | 0.295 | 0.430 |
| ff_cold | 1.676 | 0.509 | 0.721 | 0.356 | 1.038 | 0.062 | 0.625 | 0.591 |

## Yield

Made by runs Z1 and Z2, on 1000 samples with seed 1 at the low-supply point, with the unit, flop-edge and load sigmas of the chosen sizes.

| kit | criterion | passed | yield | 95% interval | limit |
|---|---|---|---|---|---|
| SKY130 | THD <= -48 dB and SFDR >= 45 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 99% (design target) |
| SKY130 | SFDR >= 40 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 90% (specification) |
| IHP SG13G2 | THD <= -48 dB and SFDR >= 45 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 99% (design target) |
| IHP SG13G2 | SFDR >= 40 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 90% (specification) |

| kit | HD3, 99% of samples at ff_cold | HD5 | HD7 | largest even harmonic |
|---|---|---|---|---|
| SKY130 | -60.03 dBc | -74.68 dBc | -80.33 dBc | -92.65 dBc |
| IHP SG13G2 | -60.01 dBc | -74.61 dBc | -80.28 dBc | -91.01 dBc |

The edge estimate takes four stages from the clock to the switch gate, each of 60 ps on SKY130 and 30 ps on SG13G2 (round figures above each kit's fanout-of-four delay at the low supply), and moves each stage by its drive-current mismatch, 2/(VDD - VT) times sigma(VT) with beta, at the smallest flop device. The unit sigma is sized with three times this estimate in the budget.

| kit | edge sigma of the smallest flop | edge sigma the targets tolerate | run |
|---|---|---|---|
| SKY130 | 3.79 ps | 21.0 ps | Z1 |
| IHP SG13G2 | 4.59 ps | 16.7 ps | Z2 |

## Area

Made by runs Z3 and Z4. The adder outline comes from `cinch_tone.adder_layout`, which also feeds the layout script, and counts the p+ implant of the guard ring, which reaches 0.125 um past the tap on SKY130 and 0.03 um on SG13G2. It equals the drawn cell, 49.03 x 31.12 um on SKY130 and 59.74 x 31.26 um on SG13G2 (`tests/test_adder_layout.py`, which builds the adder with Magic). Runs Z1 and Z2 left the implant out and gave 1506 and 1862 um2 for the adder. The resistors count 1.5 um of spacing and 4 um of heads a segment, the capacitors 2 um of spacing a square, the digital cells 258 transistors with 1.5 um around each, and routing adds a quarter of the rest.

| part | SKY130 um2 | IHP SG13G2 um2 |
|---|---|---|
| steering adder | 1526 | 1867 |
| load resistors R1 | 551 | 362 |
| series resistors R2 | 4265 | 2850 |
| capacitors C1d | 3469 | 4560 |
| bias resistor | 3782 | 2124 |
| bias devices | 480 | 457 |
| counter, flops, drivers | 907 | 725 |
| routing | 3745 | 3236 |
| total | 18724 | 16182 |
| design target | 25000 | 25000 |
| specification | 50000 | 50000 |

## What-if runs

A what-if run sizes one split without the search and derives every size that depends on it again. Run W1 sized 8/13/13/8 on SKY130, and its design file is kept as `tests/cases/sky130_8_13_13_8.toml`, which the test suite rewrites and compares. The ladder does not change, because HD9 and C2/C1 do not depend on the split, but the unit current, the unit and the bias do.

| quantity | 5/8/8/5 (run Z3) | 8/13/13/8 (run W1) |
|---|---|---|
| unit source W/L | 1 / 4.7 um | 1 / 3.6 um |
| unit current at tt | 1.894 uA | 1.169 uA |
| unit sigma(dI/I), limit | 1.321%, 1.330% | 2.233%, 2.511% |
| bias NMOS W, current at tt | 8 um, 7.576 uA | 4 um, 4.678 uA |
| HD3 of 99% of samples at ff_cold | -60.03 dBc | -60.92 dBc |
| amplitude at tt, ss_hot, ff_cold | 0.3593, 0.2651, 0.4526 Vpp | 0.3589, 0.2657, 0.4515 Vpp |
| supply current at ff_cold | 0.129 mA | 0.118 mA |
| bias loop margin at tt_low | 57 mV | 61 mV |
| area | 18724 um2 | 21792 um2 |

The larger split meets the targets with a smaller unit, but its adder is larger, so the search keeps 5/8/8/5.

## Binding constraints

| constraint | SKY130 | IHP SG13G2 | what it sets |
|---|---|---|---|
| HD3 of 99% of samples at the low-RC corner, -60 dBc | -60.03 dBc | -60.01 dBc | the unit size, and the choice of 5/8/8/5 as the smallest split that meets it |
| HD9 at the low-RC corner, -47 dBc | -47.07 dBc | -47.06 dBc | the ladder's time constants, aimed at -47.05 dBc |
| C2/C1 at most 0.1 | 0.0998 at ff_cold | 0.0997 at ff_cold | C1d |
| bias loop headroom, 50 mV | 57 mV at tt_low | 358 mV | on SKY130, the bias density, below the crossover |
| switch headroom, 50 mV | 453 mV | 51 mV at tt_low | on SG13G2, the bias density, below the crossover |

The supply current (0.129 and 0.096 mA at ff_cold), the area (0.0187 and 0.0162 mm2), the load mismatch (0.27% and 0.25%) and the yield do not bind on either kit.

## Sign-off of the adder

The adder built from these sizes by `make all` passes DRC, LVS and extraction on both kits.

| run | kit | drc | lvs | pex | adder area |
|---|---|---|---|---|---|
| S1 | SKY130 | no violation | 13 devices and 12 ports match | 195 fF of wiring | 1525.8 um2 |
| S2 | IHP SG13G2 | no violation | 13 devices and 12 ports match | 211.1 fF of wiring | 1867.5 um2 |

## Limits of the estimates

- The device law that gives the unit's gm/I and saturation voltage fits the corner table within 2.2 mV on SKY130 and 7.9 mV on SG13G2 (runs Z1 and Z2). At the unit of the Pelgrom check, W 2 um L 4 um at 2.5 uA, its gm/I lies 0.5% above that check on SKY130 and 2.7% above on SG13G2 (`python3 -m pytest -s tests/test_sizing.py -k device_law`).
- The flop stage delays, the PMOS saturation voltage of the bias loop, the follower size, the digital switched capacitance, the extracted allowance and the area allowances are stated estimates, not simulated. The bias loop and the flops are not drawn yet.
- The switch margin uses 2/(gm/I) as the edge of saturation, which is close to the EKV saturation voltage in moderate inversion. On SG13G2 the margin is thin because the switch gate swings to VDD and the kit's low VT leaves little between VGS - Vdsat and the load-node drop; a switch driver whose high level sits below VDD would move margin from the unit, which has more than 290 mV, to the switch.
- Switches narrower than 2 um or shorter than 0.5 um, which would have more margin on SG13G2, break metal1 spacing at the switch gate via in the adder layout script.
