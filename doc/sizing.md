# Sizing the tone generator

The `size` subcommand chooses every size of the 20 MHz to 2 MHz generator on one kit: the unit allocation, the unit source, the switch pairs, the retiming flops, the VGS-referenced bias and the RC ladder. It sizes against the design targets of the cinch-tone architecture (section "Design targets"), which are tighter than the specification, and writes `design/<kit>.toml`, which the schematic writer and the layout scripts read. This guide tells you how to run it, how it chooses, what it chose on SKY130 and IHP SG13G2, and which constraints bind.

## Running it

You run one kit at a time, with `PDK_ROOT` pointing at the kits:

```
PDK_ROOT=/opt/pdk cinch-tone size --kit sky130
PDK_ROOT=/opt/pdk cinch-tone size --kit sg13g2
```

Each run reads the Pelgrom coefficients (`cinch_tone/kits/<kit>.toml`), the corner table (`cinch_tone/kits/<kit>_corners.toml`), the flop's edge spread (`cinch_tone/kits/<kit>_flop.toml`) and the specification limits (`signoff/tonegen_<kit>.limits.toml`). It simulates the switch candidates, the bias loop's devices and the operating point of the adder with its bias in ngspice at the four corners, prints its progress and its result tables, and writes `design/<kit>.toml`. The first line of that file names the command that wrote it. The ngspice run folders go to `build/sizing/<kit>/`, one folder a corner, each run on one thread. All random draws use seed 1, so a rerun writes the same file.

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
for cell in xschem/sky130/*.sch; do cinch-tone write design/sky130.toml $cell --output $cell; done
cinch-tone write design/sg13g2.toml xschem/sg13g2/steering_adder.sch --output xschem/sg13g2/steering_adder.sch
make all
```

The flop's edge spread is simulated apart, because its 40-sample Monte Carlo takes about four minutes on one core (260 and 259 s inside the tool in runs F1 and F2). You run it again when the flop or its driver changes:

```
python -m cinch_tone.characterise.flop_timing --kit sky130 --write
python -m cinch_tone.characterise.flop_timing --kit sg13g2 --write
```

| run | command | wall time | time inside the tool |
|---|---|---|---|
| Z1 | `cinch-tone size --kit sky130` | 6.0 s | 2.8 s |
| Z2 | `cinch-tone size --kit sg13g2` | 6.7 s | 3.2 s |
| Z3 | `cinch-tone size --kit sky130`, with the adder outline of `cinch_tone.cells.adder_layout` | 7.3 s | 3.3 s |
| Z4 | `cinch-tone size --kit sg13g2`, with the same outline | 7.4 s | 3.5 s |
| W1 | `cinch-tone size --kit sky130 --allocation 8/13/13/8` | 7.2 s | 3.3 s |
| F1 | `python -m cinch_tone.characterise.flop_timing --kit sky130 --write` | | 260 s |
| F2 | `python -m cinch_tone.characterise.flop_timing --kit sg13g2 --write` | | 259 s |
| Z5 | `cinch-tone size --kit sky130`, with scaled switch pairs, the drawn bias loop, the operating point and run F1 | | 5.0 s |
| Z6 | `cinch-tone size --kit sg13g2`, the same with run F2 | | 4.4 s |
| W2 | `cinch-tone size --kit sky130 --allocation 8/13/13/8`, as run Z5 | | 5.6 s |
| S1 | `signoff run signoff/tonegen_sky130.toml --only drc,lvs,pex`, on the adder of run Z1 | 8.9 s | |
| S2 | `signoff run signoff/tonegen_sg13g2.toml --only drc,lvs,pex`, on the adder of run Z2 | 14.3 s | |
| S3 | `signoff run signoff/tonegen_sky130.toml`, on the adder of run Z5 | 8.4 s | |
| S4 | `signoff run signoff/tonegen_sg13g2.toml`, on the adder of run Z6 | 12.7 s | |

Runs Z3 and Z4 wrote every size and prediction of runs Z1 and Z2 again, and only the area moved. Runs Z5 and Z6 made the sizes and predictions that the tables below give; where a table still shows an older run, it says so.

## How it chooses

The tool tries the Fibonacci splits 5/8/8/5, 8/13/13/8, 13/21/21/13 and 21/34/34/21 from the `weights` module in that order and keeps the first that meets every target. For each split it takes these steps.

1. **Ladder.** C2 is the 1 pF load plus the extracted allowance, with no capacitor of its own. C1 is made of the differential capacitor C1d alone, which counts twice in the half circuit, on the kit's MIM in squares of at most 30 um. C1d is the smallest that keeps C2/C1 at 0.1 or less at the corner of lowest capacitance. The two time constants are then chosen so that HD9 at the low-RC corner lands at -47.05 dBc, and among those splits the tool takes the one with the least drop of the load nodes per volt of output. Every resistor is drawn at the width of the corner table (2.85 um on SKY130, 2 um on SG13G2) in segments of at most 50 um, each with its own heads, so that the table's sheet and end resistance hold at each corner.
2. **Mismatch.** The tool draws 1000 samples of unit, edge and load errors with the yield model and bisects the largest unit sigma(dI/I) for which HD3, HD5 and HD7 of 99% of samples stay at -60 dBc or lower at the output of the low-RC corner's ladder, the largest even harmonic at -65 dBc or lower, and THD <= -48 dB with SFDR >= 45 dBc at the low-supply point in a share whose 95% Clopper-Pearson interval starts at 99% or more. The ladder takes 11 to 13 dB more off 3f0 than off f0, and least at the low-RC corner, which is why HD3 is judged there.
3. **Bias.** For each row of the corner table (W 1, 2, 4 and 8 um at L 4 um) and each mirror ratio 1/k, the tool centres the amplitude so that the lowest and highest corner lie equally far inside 0.2 and 0.6 Vpp in dB, solving I = VGS(I) / R_bias at each corner with the corner's own VGS, resistor and ladder. A bias qualifies when the switches and the bias loop keep 50 mV of headroom at every corner; among those, it takes the widest amplitude margin. Only the W 8 um row is tried, because the drawn loop has been simulated only there. The loop holds the VGS of the bias NMOS across R_bias through an NMOS amplifier (W 3 L 8 um) and a 1:1 PMOS mirror (W 32 L 1 um). Its margin at each corner is the least of the bias NMOS, the amplifier and the two mirror outputs, each read from ngspice sweeps of the mirror PMOS and the amplifier as diodes with the kit model and every body effect.
4. **Unit source.** It takes the unit of least adder area, with L from 3.6 um and W from 1 to 6 um in steps of 0.05 um, whose sigma(dI/I) meets the limit of step 2, with gm/I from an EKV-style law fitted to the corner table.
5. **Flop.** It reads the edge spread of the smallest flop from the flop's own Monte Carlo, sizes the unit with three times that figure in the budget of step 2, and compares it with the edge sigma that the targets tolerate (see Yield).
6. **Switch.** It sizes the largest group's pair. It keeps W 2 um L 0.5 um when that pair has 50 mV of margin past the edge of saturation at every corner, and otherwise takes the widest margin among W 2, 3 and 4 um and L 0.5 and 1 um. Every other pair is narrower in proportion to its unit count, on a 0.01 um grid, so that every switch carries the same current density and every tail sits at the same voltage (1.25 um for the 5-unit groups).
7. **Operating point.** ngspice solves the adder with its bias at each corner, with groups 1 and 2 steered to OP and 3 and 4 to ON into the R1 loads. On SKY130 it runs the drawn bias cell, on SG13G2 the reference branch fed an ideal loop current, because that kit's bias cell is not drawn yet. Each group's current, relative to its sized value, is written as `group_mv_pct`, and the corner predictions, the supply current and the yield carry it. The unit is sized again against the symmetric part of these errors until they settle, which took two passes on both kits (runs Z5 and Z6).
8. **Yield.** It confirms the design with `cinch_tone.sizing.yield_model.monte_carlo` on the same draws.

The switch margin is the lowest load node, less the switch source voltage, less the switch saturation voltage 2/(gm/I). The lowest load node is VDD less half the total current through R1, less half the peak differential swing of the load nodes, which the tool synthesises from harmonics 0 to 25. The switch source voltage comes from ngspice at each corner, with the kit model, the gate at VDD and the bulk at ground, at the current density of the largest group, which every pair shares; gm/I comes from the same switch with its bulk tied to its source. The supply cancels from this margin, so the switch is as tight at ff_cold as at the low supply.

## Chosen sizes

Made by runs Z5 and Z6.

| part | SKY130 | IHP SG13G2 |
|---|---|---|
| allocation | 5/8/8/5, 26 units | 5/8/8/5, 26 units |
| unit source, W/L, nf | 1 / 4.9 um, 1 | 1 / 5.8 um, 1 |
| unit current at tt, sized | 1.894 uA | 1.945 uA |
| group currents at the tt operating point | -3.03, -3.02, -3.02, -3.03% | +0.60, +0.66, +0.66, +0.60% |
| unit gm/I at tt | 6.77 1/V | 8.45 1/V |
| unit sigma(dI/I), limit | 1.264%, 1.268% | 1.391%, 1.391% |
| switch pairs W/L | 1.25, 2, 2, 1.25 / 0.5 um | 1.25, 2, 2, 1.25 / 0.5 um |
| bias NMOS W/L | 8 / 4 um | 8 / 4 um |
| bias current at tt | 7.576 uA (0.95 uA/um) | 3.891 uA (0.49 uA/um) |
| VGS at tt | 0.710 V | 0.283 V |
| density where VGS at ss_hot equals VGS at tt | above 1.25 uA/um | 0.74 uA/um |
| mirror ratio, reference units | 1/4, 4 units | 1/2, 2 units |
| loop amplifier, PMOS mirror | W 3 L 8 um, W 32 L 1 um | the same (tool model only) |
| replica switch, level shifter | W 1 L 0.5 um, 4 x W 20 L 0.15 um | W 0.5 L 0.5 um, 4 x W 20 L 0.13 um |
| R_bias | 93.71 kohm, W 2.85 um, 17 x 47.14 um | 72.62 kohm, W 2 um, 12 x 46.56 um |
| R1 | 6.592 kohm, W 2.85 um, 2 x 27.68 um | 6.205 kohm, W 2 um, 1 x 47.75 um |
| load sigma(dR/R) | 0.270% | 0.250% |
| R2 | 52.71 kohm, W 2.85 um, 10 x 45.02 um | 48.77 kohm, W 2 um, 8 x 46.9 um |
| C1d | 6.094 pF, 4 squares of 27.45 um | 5.987 pF, 5 squares of 28.2 um |
| C1s, C2s, C2d | 0 pF | 0 pF |
| load CL on each output | 1 pF | 1 pF |
| extracted allowance, C1 and C2 | 0.25 pF, 0.10 pF | 0.25 pF, 0.10 pF |
| flop NMOS, PMOS W/L | 0.42/0.15 um, 0.84/0.15 um | 0.15/0.13 um, 0.3/0.13 um |
| switch driver output NMOS, PMOS W | 0.42, 1.68 um | 0.39, 1.56 um |

The SKY130 groups run 3% below their sized current because the PMOS mirror output that feeds the reference, MP3, sits at a VSD of about 0.4 V (its drain at 1.386 V at tt in run B1) while its diode sits at its VSG. The error is common to all four groups, so it moves the amplitude and not the harmonics, and the predictions below carry it. The symmetric part, 0.01% between the 5- and 8-unit groups, is what the unit was sized against a second time.

The extracted allowance is a low estimate: the wiring of the adder alone extracts to about 0.2 pF on either kit over all of its nets (runs S1 and S2), and the resistor bodies and the MIM bottom plates add to the load nodes. More capacitance than allowed lowers HD9 and the amplitude a little, so the low estimate leans to the safe side for HD9 and headroom.

Both kits bias below the crossover density on purpose. Above it, VGS rises at ss_hot and offsets part of the extra filter loss there, but on SKY130 the bias loop then needs more headroom, and on SG13G2 the higher amplitude at ss_hot takes the switch margin below 50 mV. The amplitude spread that you pay for it stays well inside 3.5 dB.

## Predictions at each corner

Made by run Z5 (SKY130). The low-RC corner is ff_cold.

| corner | VDD V | temp C | HD9 dBc | THD dB | amplitude Vpp | supply mA |
|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | -49.52 | -49.46 | 0.3484 | 0.116 |
| tt_low | 1.62 | 27 | -49.52 | -49.46 | 0.3447 | 0.112 |
| ss_hot | 1.62 | 125 | -51.52 | -51.46 | 0.2563 | 0.095 |
| ff_cold | 1.98 | -40 | -47.07 | -47.01 | 0.4407 | 0.140 |
| design target | | | <= -47 at ff_cold | | within 3.5 dB of tt | <= 0.4 at ff_cold |
| specification | | | | <= -45 | 0.2 to 0.6 | <= 1 |

Made by run Z6 (IHP SG13G2). The low-RC corner is ff_cold.

| corner | VDD V | temp C | HD9 dBc | THD dB | amplitude Vpp | supply mA |
|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | -48.76 | -48.71 | 0.3729 | 0.092 |
| tt_low | 1.08 | 27 | -48.76 | -48.71 | 0.3715 | 0.090 |
| ss_hot | 1.08 | 125 | -50.23 | -50.17 | 0.2873 | 0.076 |
| ff_cold | 1.32 | -40 | -47.06 | -47.02 | 0.4281 | 0.104 |
| design target | | | <= -47 at ff_cold | | within 3.5 dB of tt | <= 0.4 at ff_cold |
| specification | | | | <= -45 | 0.2 to 0.6 | <= 1 |

The bias was centred on the sized unit current, 2.45 dB inside both amplitude limits on SKY130 and 3.10 dB on SG13G2, before the operating point moved the groups. The supply current is the simulated operating point of the adder and its bias (on SG13G2 the reference branch, plus three estimated loop branches), and the counter, flops and drivers as 1 pF switched at 20 MHz. That allowance is high: the whole SKY130 generator draws 0.084 mA at tt in run G1.

## Headroom

Made by runs Z5 and Z6. Each margin is in volts past the edge of saturation, and the design keeps each at 50 mV or more. The bias loop margin is the tool's model of the main loop; the reference branch is simulated in run B1.

| corner | SKY130 lowest node V | SKY130 switch | SKY130 unit | SKY130 bias loop | SG13G2 lowest node V | SG13G2 switch | SG13G2 unit | SG13G2 bias loop |
|---|---|---|---|---|---|---|---|---|
| tt | 1.526 | 0.485 | 0.554 | 0.291 | 0.930 | 0.062 | 0.455 | 0.302 |
| tt_low | 1.346 | 0.461 | 0.398 | 0.111 | 0.810 | 0.051 | 0.346 | 0.302 |
| ss_hot | 1.380 | 0.453 | 0.402 | 0.227 | 0.850 | 0.057 | 0.294 | 0.274 |
| ff_cold | 1.676 | 0.509 | 0.714 | 0.409 | 1.038 | 0.062 | 0.625 | 0.300 |

## Yield

Made by runs Z5 and Z6, on 1000 samples with seed 1 at the low-supply point, with the unit, flop-edge and load sigmas of the chosen sizes and the group errors of the tt operating point.

| kit | criterion | passed | yield | 95% interval | limit |
|---|---|---|---|---|---|
| SKY130 | THD <= -48 dB and SFDR >= 45 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 99% (design target) |
| SKY130 | SFDR >= 40 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 90% (specification) |
| IHP SG13G2 | THD <= -48 dB and SFDR >= 45 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 99% (design target) |
| IHP SG13G2 | SFDR >= 40 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 90% (specification) |

| kit | HD3, 99% of samples at ff_cold | HD5 | HD7 | HD2 |
|---|---|---|---|---|
| SKY130 | -60.16 dBc | -74.80 dBc | -80.23 dBc | -82.61 dBc |
| IHP SG13G2 | -60.08 dBc | -74.29 dBc | -80.30 dBc | -86.32 dBc |

The edge sigma is the largest of the rise, fall and rise-fall-over-root-2 spreads of 40 Monte Carlo samples of the smallest flop, each driving a switch driver and its pair, at the low supply with the kit's mismatch models (runs F1 and F2). The earlier estimate took four stages from the clock to the switch gate with the area law's mismatch of the smallest device; it is printed beside the simulated figure and lies well below it, on SKY130 because the kit's mismatch of its smallest devices is about three times what the area law gives.

| kit | edge sigma, simulated | estimate | rise, fall, rise-fall spread | edge sigma the targets tolerate | run |
|---|---|---|---|---|---|
| SKY130 | 12.05 ps | 3.79 ps | 9.10, 12.05, 11.98 ps | 37.6 ps | F1, Z5 |
| IHP SG13G2 | 7.87 ps | 4.59 ps | 7.68, 7.87, 6.42 ps | 23.6 ps | F2, Z6 |

## Area

Made by runs Z5 and Z6. The adder outline comes from `cinch_tone.cells.adder_layout`, which also feeds the layout script, and counts the p+ implant of the guard ring, which reaches 0.125 um past the tap on SKY130 and 0.03 um on SG13G2 (`tests/test_adder_layout.py`, which builds the adder with Magic). The resistors count 1.5 um of spacing and 4 um of heads a segment, the capacitors 2 um of spacing a square, the bias devices and the digital cells' 290 transistors 1.5 um around each, and routing adds a quarter of the rest.

| part | SKY130 um2 | IHP SG13G2 um2 |
|---|---|---|
| steering adder | 1576 | 1785 |
| load resistors R1 | 551 | 362 |
| series resistors R2 | 4265 | 2850 |
| capacitors C1d | 3469 | 4560 |
| bias resistor | 3782 | 2124 |
| bias devices | 936 | 908 |
| bias capacitors | 1213 | 1213 |
| counter, flops, drivers | 963 | 770 |
| routing | 4189 | 3643 |
| total | 20944 | 18216 |
| design target | 25000 | 25000 |
| specification | 50000 | 50000 |

## What-if runs

A what-if run sizes one split without the search and derives every size that depends on it again. Run W2 sized 8/13/13/8 on SKY130, and its design file is kept as `tests/cases/sky130_8_13_13_8.toml`, which the test suite rewrites and compares. The ladder does not change, because HD9 and C2/C1 do not depend on the split, but the unit current, the unit and the bias do.

| quantity | 5/8/8/5 (run Z5) | 8/13/13/8 (run W2) |
|---|---|---|
| unit source W/L | 1 / 4.9 um | 1 / 3.6 um |
| unit current at tt | 1.894 uA | 1.171 uA |
| unit sigma(dI/I), limit | 1.264%, 1.268% | 2.231%, 2.415% |
| bias current at tt, mirror ratio | 7.576 uA, 1/4 | 7.026 uA, 1/6 |
| HD3 of 99% of samples at ff_cold | -60.16 dBc | -60.75 dBc |
| amplitude at tt, ss_hot, ff_cold | 0.3484, 0.2563, 0.4407 Vpp | 0.3509, 0.2585, 0.4435 Vpp |
| supply current at ff_cold | 0.140 mA | 0.137 mA |
| bias loop margin at tt_low | 111 mV | 134 mV |
| area | 20944 um2 | 21330 um2 |

The larger split meets the targets with a smaller unit, but its adder is larger, so the search keeps 5/8/8/5.

## Binding constraints

| constraint | SKY130 | IHP SG13G2 | what it sets |
|---|---|---|---|
| HD3 of 99% of samples at the low-RC corner, -60 dBc | -60.16 dBc | -60.08 dBc | the unit size, and the choice of 5/8/8/5 as the smallest split that meets it |
| HD9 at the low-RC corner, -47 dBc | -47.07 dBc | -47.06 dBc | the ladder's time constants, aimed at -47.05 dBc |
| C2/C1 at most 0.1 | 0.0998 at ff_cold | 0.0997 at ff_cold | C1d |
| bias loop headroom, 50 mV | 111 mV at tt_low | 274 mV | on SKY130, the loop's amplifier at the low supply |
| switch headroom, 50 mV | 453 mV | 51 mV at tt_low | on SG13G2, the bias density, below the crossover |

The supply current (0.140 and 0.104 mA at ff_cold), the area (0.0209 and 0.0182 mm2), the load mismatch (0.27% and 0.25%) and the yield do not bind on either kit.

## Transistor checks

These runs check the sizes on the drawn cells, at transistor level, against the tool.

| run | command | checks |
|---|---|---|
| E1 | `make extract`, then `python3 -m pytest -s -m built tests/test_adder_extracted.py` | the extracted adder of each kit with its reference (the drawn bias cell on SKY130), ideal phases and the ideal ladder of the design file, at tt |
| B1 | `python -m cinch_tone.characterise.bias_bench design/sky130.toml` | the SKY130 bias cell at the four corners: operating point, loop gain, a 50 mV supply step, start-up and settling after 0.2 us and 1 ms supply ramps |
| C1 | `python3 -m pytest -s -m built tests/test_counter.py` | the SKY130 johnson_counter at tt from each of its 22 illegal states |
| G1 | `make netlist`, then `python3 -m pytest -s -m built tests/test_tonegen.py` at commit 31d85d5 (the tone bench of the characterisation report has since taken its place) | the SKY130 tonegen schematic at tt, with the supply ramped in 0.2 us and EN high, over five periods |

Run E1 holds HD3 within 1 dB and the amplitude within 1% of the tool on both kits.

| kit | HD3 simulated | HD3 tool | amplitude simulated | amplitude tool | HD9 simulated | HD9 tool |
|---|---|---|---|---|---|---|
| SKY130 | -68.07 dBc | -68.23 dBc | 0.3481 Vpp | 0.3484 Vpp | -49.53 dBc | -49.52 dBc |
| IHP SG13G2 | -67.40 dBc | -68.08 dBc | 0.3724 Vpp | 0.3729 Vpp | -48.76 dBc | -48.76 dBc |

Run B1 keeps every loop device 96 mV or more past the edge of saturation (MP3 at tt_low the least), and the tool's loop current lies within +0.22 to +0.40% of the simulated one at every corner. The adder's units carry the reference's current per unit within 0.18%. The main loop's phase margin is 75.6 to 84.5 degrees and the reference loop's 60.2 to 65.6 degrees at tt_low, ss_hot and ff_cold. After every ramp, with the adder static or switching at 2 MHz, the loop current stays within 0.17% of its operating point over the last 300 ns and the start-up device is off.

| start-up, 1 ms ramp, clock stopped | VDD | operating point | end of run | 98% reached |
|---|---|---|---|---|
| ss, -40 C | 1.62 V | 8.347 uA | 8.347 uA | 0.80 ms |
| tt | 1.8 V | 7.551 uA | 7.551 uA | 0.68 ms |
| ff_cold | 1.98 V | 9.434 uA | 9.434 uA | 0.65 ms |

Run C1 brings every illegal state into the count within ten clocks, each in exactly the number of clocks that the logic model gives; 10011 takes ten.

Run G1 is the first tone of the whole generator.

| quantity | run G1 | tool at tt |
|---|---|---|
| amplitude | 0.3492 Vpp | 0.3484 Vpp |
| THD | -49.49 dB | -49.46 dB |
| HD9 | -49.55 dBc | -49.52 dBc |
| supply current | 0.084 mA | 0.116 mA |

## Sign-off of the adder

The adder built from these sizes by `make all` passes DRC, LVS and extraction on both kits. The area is the cell's bounding box as the sign-off reads it.

| run | kit | drc | lvs | pex | adder area |
|---|---|---|---|---|---|
| S3 | SKY130 | no violation | 13 devices and 12 ports match | 197.8 fF of wiring | 1575.6 um2 |
| S4 | IHP SG13G2 | no violation | 13 devices and 12 ports match | 204.4 fF of wiring | 1784.7 um2 |

## Limits of the estimates

- The device law that gives the unit's gm/I and saturation voltage fits the corner table within 2.2 mV on SKY130 and 7.9 mV on SG13G2 (runs Z1 and Z2). At the unit of the Pelgrom check, W 2 um L 4 um at 2.5 uA, its gm/I lies 0.5% above that check on SKY130 and 2.7% above on SG13G2 (`python3 -m pytest -s tests/test_sizing.py -k device_law`).
- The digital switched capacitance, the extracted allowance and the area allowances are stated estimates, not simulated. The tool's loop model covers the main loop only; the reference branch, whose MP3 is the tightest device at 96 mV, is simulated in run B1 but not modelled.
- On SG13G2 the operating point feeds the reference an ideal loop current, because its bias cell is not drawn yet, so its group errors leave out the PMOS mirror's output error that SKY130 shows (-3%).
- The switch margin uses 2/(gm/I) as the edge of saturation, which is close to the EKV saturation voltage in moderate inversion. The SG13G2 model's own saturation voltage (vdss of PSP) is larger at these densities, and with it the SG13G2 switch keeps about 38 mV at tt_low instead of 51 mV; this was seen in a scratch ngspice run and is not part of the sizing step. On SG13G2 the margin is thin because the switch gate swings to VDD and the kit's low VT leaves little between VGS - Vdsat and the load-node drop.
- The bias loop is conditionally stable: a kick much larger than the loop current can latch it off, and the start-up then restarts it. The start-up pull-down is therefore kept below the loop current at every corner (run B1).
