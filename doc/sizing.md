# Sizing the tone generator

The `size` subcommand chooses every size of the 20 MHz to 2 MHz generator on one kit: the unit allocation, the unit source, the switch pairs, the retiming flops, the VGS-referenced bias and the RC ladder. It sizes against the design targets of the cinch-tone architecture (section "Design targets"), which are tighter than the specification, and writes `design/<kit>.toml`, which the schematic writer and the layout scripts read. This guide tells you how to run it, how it chooses, what it chose on SKY130 and IHP SG13G2, and which constraints bind.

## Running it

You run one kit at a time, with `PDK_ROOT` pointing at the kits:

```
PDK_ROOT=/opt/pdk cinch-tone size --kit sky130
PDK_ROOT=/opt/pdk cinch-tone size --kit sg13g2
```

Each run reads the Pelgrom coefficients (`cinch_tone/kits/<kit>.toml`), the corner table (`cinch_tone/kits/<kit>_corners.toml`), which also holds the body capacitance of the kit's resistor, the flop's edge spread (`cinch_tone/kits/<kit>_flop.toml`) and the specification limits (`signoff/tonegen_<kit>.limits.toml`). It simulates the switch candidates, the bias loop's devices and the operating point of the adder with its bias in ngspice at the four corners, prints its progress and its result tables, and writes `design/<kit>.toml`. The first line of that file names the command that wrote it. The ngspice run folders go to `build/sizing/<kit>/`, one folder a corner, each run on one thread. All random draws use seed 1, so a rerun writes the same file.

| option | does |
|---|---|
| `--output FILE` | writes the design file elsewhere |
| `--work FOLDER` | puts the ngspice run folders elsewhere |
| `--area-mm2 VALUE` | replaces the area target of 0.025 mm2, for what-if runs; the file then records the option in its first line |
| `--allocation A/B/B/A` | sizes this split alone instead of searching, and writes `build/sizing/<kit>/design_A_B_B_A.toml` unless you give `--output` |

The output file and the run folder are checked before any sizing starts. A folder given as `--output`, or a path under a plain file, is refused with a one-line message, and nothing is written.

When no split meets the targets, the run ends with a plain message that names the binding constraint and writes nothing. This is the message of `cinch-tone size --kit sky130 --area-mm2 0.005`, run under the set-up of run Z7:

```
size: error: no Fibonacci split meets the design targets; the binding constraint is area: the area estimate is 0.0208 mm2, above the limit of 0.005 mm2 (split 5/8/8/5)
```

After a run, you write the sizes into the committed schematics and rebuild. Without `--output` the writer leaves its input alone and writes into `build/<kit>/xschem/`.

```
for cell in xschem/sky130/*.sch; do cinch-tone write design/sky130.toml $cell --output $cell; done
cinch-tone write design/sg13g2.toml xschem/sg13g2/steering_adder.sch --output xschem/sg13g2/steering_adder.sch
python -m cinch_tone.cells.ported
make all
```

The last but one command draws the other SG13G2 cells again from the SKY130 schematics, with the SG13G2 sizes.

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
| C3 | `cinch-tone corners --kit sky130` | | |
| C4 | `cinch-tone corners --kit sg13g2` | | |
| S2 (Pelgrom guide) | `cinch-tone pelgrom --kit sky130 --pairs 1000 --seed 1` | given in the Pelgrom guide | |
| F3 | `python -m cinch_tone.characterise.flop_timing --kit sky130 --write` | | |
| Z7 | `cinch-tone size --kit sky130`, with runs C3, S2 of the Pelgrom guide and F3 | 12.1 s | 8.2 s |
| Z8 | `cinch-tone size --kit sg13g2`, with runs C4, G1 of the Pelgrom guide and F2 | 16.1 s | 13.3 s |
| W3 | `cinch-tone size --kit sky130 --allocation 8/13/13/8`, as run Z7 | 11.9 s | 9.5 s |
| SH1 | operating points of the SG13G2 bias cell with its adder load at tt, tt_low, ss_hot and ff_cold, for 35 level shifters (W 0.15 to 20 um, L 0.13 to 40 um) and 7 replica switches, from a scratch script that called `bias_bench.operating_point` of the characterisation package and is not kept in the project | 11 s for 20 shifters | |
| Z9 | `cinch-tone size --kit sg13g2`, with the drawn SG13G2 bias cell, its shifter of four 0.5/4 um fingers on four sink units and the driver skew of five | 10.7 s | |
| Z10 | `cinch-tone size --kit sky130`, which wrote run Z7's file again with `reference_margin_v` added | 8.3 s | |
| W4 | `cinch-tone size --kit sky130 --allocation 8/13/13/8`, which wrote run W3's file again with `reference_margin_v` added | 14.0 s | |
| Z11 | `cinch-tone size --kit sky130`, with the bias cell's CAMP, start-up lift MSTART4 and 30 um Miller capacitor | | 3.5 s |
| Z12 | `cinch-tone size --kit sg13g2`, the same with its 35 um Miller capacitor and 150 um zero resistor | | 4.4 s |
| W5 | `cinch-tone size --kit sky130 --allocation 8/13/13/8 --output tests/cases/sky130_8_13_13_8.toml`, as run Z11 | | 3.3 s |
| SL1 | the SG13G2 bias loop's margins on the tonegen schematic at tt, ss_hot, ff_cold and at -40 °C and 1.32 V with tt and ss, by the method of `benches/bias_loop.py`, and the settling of the bias cell at ss_hot after a 0.2 us ramp, for 26 sets of CAMP squares (18 to 30 um), CMILLER (25 to 45 um), zero resistor (100 to 250 um) and MSTART4 width (4 to 16 um), from a scratch script that is not kept in the project | about 8 s a set | |

Runs Z3 and Z4 wrote every size and prediction of runs Z1 and Z2 again, and only the area moved. Runs Z1 to Z6, W1, W2 and F1 ran before the kit set-up of the next section, so their SKY130 decks ran without the kit's start-up file, and their ladder left out the bodies of the resistors. Runs C3, C4, S2 of the Pelgrom guide, F3, Z7, Z8 and W3 ran under the new set-up. The SG13G2 runs F2 and G1 of the Pelgrom guide still hold, because that kit's set-up did not change. Runs Z8 and W3 also hold every unit to the minimum length of step 4 in "How it chooses". Run Z7 ran before that minimum, but its unit is longer, and its command run again under the minimum writes `design/sky130.toml` unchanged. The times of runs Z8 and W3 come from running their commands again on one core, which wrote `design/sg13g2.toml` and `tests/cases/sky130_8_13_13_8.toml` unchanged. Run Z7, run again in the same way, took 12.1 s, of which 9.7 s inside the tool. Runs Z9, Z10 and W4 ran on a machine shared with other runs, so their times are high. Runs Z11 and Z12 wrote every size and prediction of runs Z7 and Z9 again, and only the bias cell's new parts and the area moved; run W5 did the same to run W4's file. Runs Z7 (SKY130, which run Z10 confirmed) and Z9 (SG13G2) made the sizes and predictions that the tables below give. Where a table still shows an older run, it says so.

## Kit set-up

Every ngspice deck that the tool writes takes its title, model sections and temperature from `cinch_tone.kits.setup` and runs on one thread. Its run folder holds a copy of the kit's own ngspice start-up file as `.spiceinit`, so the tool simulates each device with the settings that the sign-off and the kit's own set-up use. The tool finds the file under `PDK_ROOT` and stops with a plain message when it is missing. Under `ngbehavior=hsa`, a device whose W or L lies exactly on a model bin edge takes the other bin, and a res_high_po with an `m`, as xschem writes it, carries half the body capacitance that it carries without that mode. `tests/test_kit_setup.py` holds the tool's decks to the same decks run with the kit's own file.

| kit | start-up file in the kit | what it sets |
|---|---|---|
| SKY130 | `libs.tech/ngspice/spinit` | `ngbehavior=hsa` and `ng_nomodcheck` |
| IHP SG13G2 | `libs.tech/ngspice/.spiceinit` | loads the kit's OSDI models (PSP 103, r3_cmc, mosvar) and sets no compatibility mode |

## How it chooses

The tool tries the Fibonacci splits 5/8/8/5, 8/13/13/8, 13/21/21/13 and 21/34/34/21 from the `weights` module in that order and keeps the first that meets every target. For each split it takes these steps.

1. **Ladder.** C2 is the 1 pF load plus the extracted allowance, with no capacitor of its own. C1 is made of the differential capacitor C1d alone, which counts twice in the half circuit, on the kit's MIM in squares of at most 30 um. C1d is the smallest that keeps C2/C1 at 0.1 or less at the corner of lowest capacitance. The two time constants are then chosen on the ladder without resistor bodies so that HD9 at the low-RC corner lands at -47.05 dBc, and among those splits the tool takes the one with the least drop of the load nodes per volt of output. Every resistor is drawn at the width of the corner table (2.85 um on SKY130, 2 um on SG13G2) in segments of at most 50 um, each with its own heads, so that the table's sheet and end resistance hold at each corner. Every later step and every prediction then use the ladder as the kit draws it, with the body capacitance of each segment, half at each of its ends, chained segment by segment. The corner table gives that capacitance as a part per um of length and a part for each segment, 0.302 fF/um and 0.628 fF at SKY130 tt (run C3), and 0.23 fF/um and 0.298 fF at every SG13G2 corner (run C4). The bodies take a little more off HD9, so at the low-RC corner it lands below the aim of -47.05 dBc (see Binding constraints).
2. **Mismatch.** The tool draws 1000 samples of unit, edge and load errors with the yield model and bisects the largest unit sigma(dI/I) for which HD3, HD5 and HD7 of 99% of samples stay at -60 dBc or lower at the output of the low-RC corner's ladder, the largest even harmonic at -65 dBc or lower, and THD <= -48 dB with SFDR >= 45 dBc at the low-supply point in a share whose 95% Clopper-Pearson interval starts at 99% or more. The ladder takes 11 to 13 dB more off 3f0 than off f0, and least at the low-RC corner, which is why HD3 is judged there.
3. **Bias.** For each row of the corner table (W 1, 2, 4 and 8 um at L 4 um) and each mirror ratio 1/k, the tool centres the amplitude so that the lowest and highest corner lie equally far inside 0.2 and 0.6 Vpp in dB, solving I = VGS(I) / R_bias at each corner with the corner's own VGS, resistor and ladder. A bias qualifies when the switches and the bias loop keep 50 mV of headroom at every corner; among those, it takes the widest amplitude margin. Only the W 8 um row is tried, because the drawn loop has been simulated only there. The loop holds the VGS of the bias NMOS across R_bias through an NMOS amplifier (W 3 L 8 um) and a 1:1 PMOS mirror (W 32 L 1 um). Its margin at each corner is the least of the bias NMOS, the amplifier and the two mirror outputs, each read from ngspice sweeps of the mirror PMOS and the amplifier as diodes with the kit model and every body effect. The loop is compensated by the Miller capacitor CMILLER with the zero resistor RZERO between the amplifier's gate A and the bias resistor's top X, and by CAMP, two MiM squares from A to VSS that keep the loop gain from levelling out near 0 dB above the Miller zero. These and the start-up devices are parts of the cell in `cinch_tone/cells/bias_cell.py`, which the tool copies into the design file without sizing them (runs B3 and B4 below give their margins).
4. **Unit source.** It takes the unit of least adder area, with L from 3.75 um and W from 1 to 6 um in steps of 0.05 um, whose sigma(dI/I) meets the limit of step 2, with gm/I from an EKV-style law fitted to the corner table. The minimum length of 3.75 um holds on both kits and comes from `cinch_tone.cells.adder_layout.unit_l_min`, which rounds it up to the 0.05 um grid. In a shorter unit the drain metal comes within one metal1 space of the pad of the gate via on the adder's bias lane, which fails the kit's DRC, so the layout script refuses such a unit.
5. **Flop.** It reads the edge spread of the smallest flop from the flop's own Monte Carlo, sizes the unit with three times that figure in the budget of step 2, and compares it with the edge sigma that the targets tolerate (see Yield).
6. **Switch.** It sizes the largest group's pair. It keeps W 2 um L 0.5 um when that pair has 50 mV of margin past the edge of saturation at every corner, and otherwise takes the widest margin among W 2, 3 and 4 um and L 0.5 and 1 um. Every other pair is narrower in proportion to its unit count, on a 0.01 um grid, so that every switch carries the same current density and every tail sits at the same voltage (1.25 um for the 5-unit groups of 5/8/8/5, 1.23 um for the 8-unit groups of 8/13/13/8).
7. **Operating point.** ngspice solves the adder with its bias at each corner, with groups 1 and 2 steered to OP and 3 and 4 to ON into the R1 loads. It runs the drawn bias cell on both kits. Each group's current, relative to its sized value, is written as `group_mv_pct`, and the corner predictions, the supply current and the yield carry it. The unit is sized again against the symmetric part of these errors until they settle, which took two passes on both kits (runs Z7 and Z9). The same operating point gives each loop device's margin past saturation, VDS less 2 I/gm but never less than 4 kT/q. The least margin of the reference branch (MP3, MREP, MREF, MSHIFT, MSINK) is written as `reference_margin_v`, and the report names every loop device below 50 mV at tt_low, ss_hot and ff_cold. No target gates on it, because on SG13G2 the replica misses it at ff_cold (see Headroom).
8. **Yield.** It confirms the design with `cinch_tone.sizing.yield_model.monte_carlo` on the same draws.

The switch margin is the lowest load node, less the switch source voltage, less the switch saturation voltage 2/(gm/I). The lowest load node is VDD less half the total current through R1, less half the peak differential swing of the load nodes, which the tool synthesises from harmonics 0 to 25. The switch source voltage comes from ngspice at each corner, with the kit model, the gate at VDD and the bulk at ground, at the current density of the largest group, which every pair shares; gm/I comes from the same switch with its bulk tied to its source. The supply cancels from this margin, so the switch is as tight at ff_cold as at the low supply.

## Chosen sizes

Made by runs Z7 and Z9.

| part | SKY130 | IHP SG13G2 |
|---|---|---|
| allocation | 5/8/8/5, 26 units | 8/13/13/8, 42 units |
| unit source, W/L, nf | 1 / 4.8 um, 1 | 1 / 3.95 um, 1 |
| unit current at tt, sized | 1.9355 uA | 1.2064 uA |
| group currents at the tt operating point | -3.028, -3.018, -3.018, -3.028% | -5.551, -5.456, -5.456, -5.551% |
| unit gm/I at tt | 6.765 1/V | 11.55 1/V |
| unit sigma(dI/I), limit | 1.284%, 1.295% | 2.293%, 2.306% |
| switch pairs W/L | 1.25, 2, 2, 1.25 / 0.5 um | 1.23, 2, 2, 1.23 / 0.5 um |
| bias NMOS W/L | 8 / 4 um | 8 / 4 um |
| bias current at tt | 7.742 uA (0.97 uA/um) | 4.825 uA (0.60 uA/um) |
| VGS at tt | 0.712 V | 0.297 V |
| density where VGS at ss_hot equals VGS at tt | above 1.25 uA/um | 0.74 uA/um |
| mirror ratio, reference units | 1/4, 4 units | 1/4, 4 units |
| loop amplifier, PMOS mirror | W 3 L 8 um, W 32 L 1 um | the same |
| replica switch, level shifter, its sink | W 1 L 0.5 um, 4 x W 20 L 0.15 um, 1 unit | W 0.62 L 0.5 um, 4 x W 0.5 L 4 um, 4 units |
| R_bias | 91.95 kohm, W 2.85 um, 16 x 49.2 um | 61.62 kohm, W 2 um, 10 x 47.41 um |
| R1 | 6.592 kohm, W 2.85 um, 2 x 27.68 um | 6.205 kohm, W 2 um, 1 x 47.75 um |
| body capacitance of one R1 segment at tt | 8.987 fF | 11.28 fF |
| load sigma(dR/R) | 0.270% | 0.250% |
| R2 | 52.71 kohm, W 2.85 um, 10 x 45.02 um | 48.77 kohm, W 2 um, 8 x 46.9 um |
| body capacitance of one R2 segment at tt | 14.224 fF | 11.085 fF |
| C1d | 6.094 pF, 4 squares of 27.45 um | 5.987 pF, 5 squares of 28.2 um |
| C1s, C2s, C2d | 0 pF | 0 pF |
| load CL on each output | 1 pF | 1 pF |
| extracted allowance, C1 and C2 | 0.25 pF, 0.10 pF | 0.25 pF, 0.10 pF |
| flop NMOS, PMOS W/L | 0.42/0.15 um, 0.84/0.15 um | 0.15/0.13 um, 0.3/0.13 um |
| switch driver output NMOS, PMOS W | 0.42, 1.68 um | 0.33, 1.65 um |

The SKY130 groups run 3% below their sized current because the PMOS mirror output that feeds the reference, MP3, sits at a VSD of about 0.4 V (its drain at 1.386 V at tt in run B1, on the sizes of run Z5) while its diode sits at its VSG. The error is common to all four groups, so it moves the amplitude and not the harmonics, and the predictions below carry it. The symmetric part, 0.01% between the 5- and 8-unit groups, is what the unit was sized against a second time. The SG13G2 groups run 5.5% below their sized current at tt. In the bias bench at tt the loop current lies 2.1% under the tool's model (see Limits of the estimates), MP3 carries 3.8% less than MP2, and the units run 0.4 to 0.5% above the reference, and again the predictions carry the whole error. Because the symmetric part changed, run Z9 sized a longer unit than run Z8, 3.95 um against 3.75 um.

The SG13G2 driver's output PMOS is five times its NMOS, where SKY130 keeps four. With four, the SG13G2 pair's gates crossed at 0.952 V on a rising input at 1.2 V, under the 80% of the supply that `tests/test_flop_timing.py` asks for; with five they cross at 1.004 V at 1.2 V and 0.921 V at 1.08 V.

The extracted allowance is a low estimate. The wiring of the adder alone extracts to about 0.2 pF on either kit over all of its nets (sign-off runs S1 and S2), and the MIM bottom plates add to the load nodes. The resistor bodies are not part of the allowance, because the ladder counts them segment by segment. More capacitance than allowed lowers HD9 and the amplitude a little, so the low estimate leans to the safe side for HD9 and headroom.

Both kits bias below the crossover density on purpose. Above it, VGS rises at ss_hot and offsets part of the extra filter loss there, but on SKY130 the bias loop then needs more headroom, and on SG13G2 the higher amplitude at ss_hot takes the switch margin below 50 mV. The amplitude spread that you pay for it stays well inside 3.5 dB.

## Predictions at each corner

The design file holds two predictions for each corner. The table `[prediction.<corner>]` counts the wiring allowances of 0.25 pF at each load node and 0.10 pF at each output, and you compare it with a bench on the extracted netlist. The table `[prediction.<corner>.schematic]` leaves the allowances out, and you compare it with a bench on the schematic, which has no wiring. `python -m cinch_tone.characterise.tables` takes the table that fits the netlist of the run. The supply current is the same in both.

Made by run Z7 (SKY130), with the wiring allowances. The low-RC corner is ff_cold.

| corner | VDD V | temp C | HD9 dBc | THD dB | amplitude Vpp | supply mA |
|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | -49.77 | -49.71 | 0.3487 | 0.1179 |
| tt_low | 1.62 | 27 | -49.77 | -49.72 | 0.3449 | 0.1135 |
| ss_hot | 1.62 | 125 | -51.81 | -51.74 | 0.2545 | 0.0963 |
| ff_cold | 1.98 | -40 | -47.28 | -47.23 | 0.4439 | 0.1424 |
| design target | | | <= -47 at ff_cold | | within 3.5 dB of tt | <= 0.4 at ff_cold |
| specification | | | | <= -45 | 0.2 to 0.6 | <= 1 |

Made by run Z9 (IHP SG13G2), with the wiring allowances. The low-RC corner is ff_cold.

| corner | VDD V | temp C | HD9 dBc | THD dB | amplitude Vpp | supply mA |
|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | -48.92 | -48.91 | 0.3472 | 0.0955 |
| tt_low | 1.08 | 27 | -48.92 | -48.91 | 0.3421 | 0.0922 |
| ss_hot | 1.08 | 125 | -50.37 | -50.36 | 0.2707 | 0.0793 |
| ff_cold | 1.32 | -40 | -47.23 | -47.22 | 0.3978 | 0.1071 |
| design target | | | <= -47 at ff_cold | | within 3.5 dB of tt | <= 0.4 at ff_cold |
| specification | | | | <= -45 | 0.2 to 0.6 | <= 1 |

Made by runs Z7 and Z9, without the wiring allowances, for the schematic benches.

| kit | corner | HD3 dBc | HD5 dBc | HD7 dBc | HD9 dBc | THD dB | amplitude Vpp |
|---|---|---|---|---|---|---|---|
| SKY130 | tt | -67.99 | floor | -88.83 | -49.22 | -49.16 | 0.3645 |
| SKY130 | tt_low | -68.00 | floor | -88.84 | -49.22 | -49.16 | 0.3606 |
| SKY130 | ss_hot | -69.72 | floor | -91.00 | -51.34 | -51.28 | 0.2682 |
| SKY130 | ff_cold | -66.03 | floor | -86.25 | -46.64 | -46.59 | 0.4603 |
| IHP SG13G2 | tt | -73.81 | floor | -94.44 | -48.32 | -48.31 | 0.3617 |
| IHP SG13G2 | tt_low | -73.68 | floor | -94.31 | -48.32 | -48.31 | 0.3565 |
| IHP SG13G2 | ss_hot | -74.57 | floor | -95.53 | -49.83 | -49.81 | 0.2835 |
| IHP SG13G2 | ff_cold | -73.00 | floor | -93.19 | -46.58 | -46.57 | 0.4124 |

The ideal split cancels HD5, so the design file holds -271 dBc or lower in its place, which the characterisation tables print as floor. With less capacitance on its nodes, the ladder takes less off the tone and its harmonics, so the schematic reads 3.7 to 5.4% more amplitude and 0.47 to 0.65 dB more HD9 than the prediction with the allowances. At ff_cold the schematic's HD9 of -46.64 dBc on SKY130 and -46.58 dBc on SG13G2 lies above the design target of -47 dBc, which the tool judges with the allowances, and its THD stays inside the -45 dB of the specification.

The bias was centred on the sized unit current, 2.38 dB inside both amplitude limits on SKY130 and 3.26 dB on SG13G2, before the operating point moved the groups. The supply current is the simulated operating point of the adder and its drawn bias cell, and the counter, flops and drivers as 1 pF switched at 20 MHz. That allowance is high, since the whole SKY130 generator drew 0.084 mA at tt in run G1, on the sizes of run Z5.

## Headroom

Made by runs Z7 (SKY130, whose reference margin run Z10 added) and Z9 (SG13G2). Each margin is in volts past the edge of saturation, and the design keeps each at 50 mV or more. The bias loop margin is the tool's model of the main loop. The reference margin is the least of the reference branch in the operating point of the drawn cell.

| corner | SKY130 lowest node V | SKY130 switch | SKY130 unit | SKY130 bias loop | SKY130 reference | SG13G2 lowest node V | SG13G2 switch | SG13G2 unit | SG13G2 bias loop | SG13G2 reference |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.520 | 0.480 | 0.552 | 0.284 | 0.283 | 0.930 | 0.062 | 0.518 | 0.321 | -0.016 |
| tt_low | 1.340 | 0.456 | 0.396 | 0.104 | 0.094 | 0.810 | 0.051 | 0.409 | 0.315 | 0.096 |
| ss_hot | 1.375 | 0.448 | 0.400 | 0.218 | 0.162 | 0.844 | 0.051 | 0.365 | 0.276 | 0.076 |
| ff_cold | 1.670 | 0.504 | 0.715 | 0.404 | 0.251 | 1.041 | 0.065 | 0.679 | 0.314 | -0.287 |

With 5/8/8/5, run Z8 found the SG13G2 switch 0.049 V past the edge at tt_low, so it went on to 8/13/13/8 (see Binding constraints).

On SG13G2 the reference branch cannot keep 50 mV at every corner with this topology, and the miss stands in `signoff/pending` as cinch:miss:headroom:sg13g2-replica. The replica MREP needs DTOP within about its threshold of VDD, and MP3 needs DTOP at least 150 mV below VDD. DTOP is VBIAS plus the shifter's VGS, and neither follows the supply, which spans 1.08 to 1.32 V, while the ff process lowers the shifter's VGS more than -40 °C raises it. Run SH1 tried three ways out:

| attempt | sizes tried | best least margin of MP3 at ss_hot and MREP at ff_cold |
|---|---|---|
| shifter W and L, one finger or four | W 0.15 to 20 um, L 0.13 to 40 um | -0.067 V (W 0.5 L 15 um) |
| replica density, at L 0.5 to 4 um | W/L 1.24 down to 0.04 | worse than the replica of the switches' density |
| replica length at the switches' density | L 1, 2 and 4 um | worse than L 0.5 um |

The chosen shifter, four fingers of W 0.5 L 4 um on four sink units, keeps MP3 and MREP 50 mV past the edge at tt_low and ss_hot, where the low supply leaves least room, and lets MREP into triode at ff_cold and, by 16 mV, at tt. MREP in triode holds the reference's drain below the tails, so the units run 1.7 to 1.8% above the reference at ff_cold in the bias bench, an amplitude error that the operating point carries. MP3, whose error would move the reference current itself, stays out of triode at every corner. A level shift that follows the supply, such as one referred to VDD, would remove the miss but changes the topology that both kits share. One finger on one sink unit gives the same headroom at a quarter of the current, but it left VBIAS soft enough that the tails' kicks raised HD3 of the extracted adder to -69.37 dBc against the tool's -74.23 dBc (run E3), so the shifter takes four.

## Yield

Made by runs Z7 and Z9, on 1000 samples with seed 1 at the low-supply point, with the unit, flop-edge and load sigmas of the chosen sizes and the group errors of the tt operating point.

| kit | criterion | passed | yield | 95% interval | limit |
|---|---|---|---|---|---|
| SKY130 | THD <= -48 dB and SFDR >= 45 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 99% (design target) |
| SKY130 | SFDR >= 40 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 90% (specification) |
| IHP SG13G2 | THD <= -48 dB and SFDR >= 45 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 99% (design target) |
| IHP SG13G2 | SFDR >= 40 dBc | 1000 of 1000 | 100% | 99.63 to 100% | 90% (specification) |

| kit | HD3, 99% of samples at ff_cold | HD5 | HD7 | HD2 |
|---|---|---|---|---|
| SKY130 | -60.23 dBc | -74.84 dBc | -80.34 dBc | -81.59 dBc |
| IHP SG13G2 | -60.11 dBc | -71.01 dBc | -80.39 dBc | -86.70 dBc |

The edge sigma is the largest of the rise, fall and rise-fall-over-root-2 spreads of 40 Monte Carlo samples of the smallest flop, each driving a switch driver and its pair, at the low supply with the kit's mismatch models (runs F3 and F2). With the kit's start-up file, run F3 puts the SKY130 spread at 13.71 ps, where run F1 found 12.05 ps without it. The earlier estimate took four stages from the clock to the switch gate with the area law's mismatch of the smallest device. It is printed beside the simulated figure and lies well below it, on SKY130 because the kit's mismatch of its smallest devices is about three times what the area law gives.

| kit | edge sigma, simulated | estimate | rise, fall, rise-fall spread | edge sigma the targets tolerate | run |
|---|---|---|---|---|---|
| SKY130 | 13.71 ps | 3.87 ps | 9.67, 13.71, 13.59 ps | 44.6 ps | F3, Z7 |
| IHP SG13G2 | 7.87 ps | 4.59 ps | 7.68, 7.87, 6.42 ps | 85.2 ps | F2, Z9 |

## Area

Made by runs Z11 and Z12. The adder outline comes from `cinch_tone.cells.adder_layout`, which also feeds the layout script, and counts the p+ implant of the guard ring, which reaches 0.125 um past the tap on SKY130 and 0.03 um on SG13G2 (`tests/test_adder_layout.py`, which builds the adder with Magic). The SG13G2 adder now holds 42 units in 6 x 7 slots, 8 x 9 with its ring of dummies. The resistors count 1.5 um of spacing and 4 um of heads a segment, the capacitors 2 um of spacing a square (CAMP too, although the SKY130 layout lays it over the bias resistor), the bias devices and the digital cells' 290 transistors 1.5 um around each, and routing adds a quarter of the rest.

| part | SKY130 um2 | IHP SG13G2 um2 |
|---|---|---|
| steering adder | 1551 | 1618 |
| load resistors R1 | 551 | 362 |
| series resistors R2 | 4265 | 2850 |
| capacitors C1d | 3469 | 4560 |
| bias resistor | 3703 | 1799 |
| bias devices | 948 | 1042 |
| bias capacitors | 3213 | 4111 |
| counter, flops, drivers | 963 | 770 |
| routing | 4666 | 4278 |
| total | 23329 | 21392 |
| design target | 25000 | 25000 |
| specification | 50000 | 50000 |

## What-if runs

A what-if run sizes one split without the search and derives every size that depends on it again. Run W3 sized 8/13/13/8 on SKY130, and its design file is kept as `tests/cases/sky130_8_13_13_8.toml`, which the test suite rewrites and compares. The ladder does not change, because HD9 and C2/C1 do not depend on the split, but the unit current, the unit and the bias do.

| quantity | 5/8/8/5 (run Z7, area run Z11) | 8/13/13/8 (run W3, area run W5) |
|---|---|---|
| unit source W/L | 1 / 4.8 um | 1 / 3.75 um |
| unit current at tt | 1.9355 uA | 1.1964 uA |
| unit sigma(dI/I), limit | 1.284%, 1.295% | 2.133%, 2.453% |
| bias current at tt, mirror ratio | 7.742 uA, 1/4 | 7.178 uA, 1/6 |
| HD3 of 99% of samples at ff_cold | -60.23 dBc | -61.21 dBc |
| amplitude at tt, ss_hot, ff_cold | 0.3487, 0.2545, 0.4439 Vpp | 0.3509, 0.2564, 0.4465 Vpp |
| supply current at ff_cold | 0.1424 mA | 0.1390 mA |
| bias loop margin at tt_low | 104 mV | 127 mV |
| area | 23329 um2 | 23753 um2 |

The larger split also meets every target, with a shorter unit and more margin in the bias loop, but its adder is larger. The search keeps the first split that meets every target, which on SKY130 is 5/8/8/5.

## Binding constraints

Made by runs Z7 and Z9.

| constraint | SKY130 | IHP SG13G2 | what it sets |
|---|---|---|---|
| HD3 of 99% of samples at the low-RC corner, -60 dBc | -60.23 dBc | -60.11 dBc | the unit size on both kits, and on SKY130 the choice of 5/8/8/5 as the smallest split that meets it |
| minimum unit length of step 4 | not reached, L 4.8 um | not reached, L 3.95 um with sigma(dI/I) of 2.293% against a limit of 2.306% | nothing since run Z9 |
| HD9 at the low-RC corner, -47 dBc | -47.28 dBc | -47.23 dBc | the ladder's time constants, aimed at -47.05 dBc without the resistor bodies |
| C2/C1 at most 0.1 | 0.0998 at ff_cold | 0.0997 at ff_cold | C1d |
| bias loop headroom, 50 mV | 104 mV at tt_low | 276 mV at ss_hot | on SKY130, the loop's amplifier at the low supply |
| switch headroom, 50 mV | 448 mV at ss_hot | 49 mV at tt_low with 5/8/8/5, 50.5 mV at ss_hot with 8/13/13/8 | on SG13G2, the split 8/13/13/8 and the bias density, below the crossover |

On SG13G2 the switch headroom now sets the split. With the resistor bodies in the ladder, run Z8 centres 5/8/8/5 at a unit current of 1.9678 uA at tt, above the 1.945 uA of run Z6, and the switch then keeps 49 mV at tt_low, 1 mV short of the target. In run Z9, with the drawn bias cell, 5/8/8/5 also misses the amplitude spread, because its groups run 8% below their sized current at tt and ss_hot then lies 3.69 dB from tt against 3.5 dB. The tool therefore takes 8/13/13/8, whose switch keeps 50.5 mV at ss_hot and 51.3 mV at tt_low. In run Z8 its smallest drawable unit, W 1 um at the minimum length, met the HD3 target with 0.39 dB to spare. With the group errors of the drawn cell the unit sigma that the targets allow fell from 2.506% to 2.306%, so in run Z9 the HD3 target sets the SG13G2 unit at 3.95 um. On SKY130 the HD3 target and the bias loop at the low supply bind as before.

The supply current (0.1424 and 0.1071 mA at ff_cold), the area (0.0208 and 0.0176 mm2), the load mismatch (0.27% and 0.25%) and the yield do not bind on either kit.

## Transistor checks

These runs check the sizes on the drawn cells, at transistor level, against the tool. They and the sign-off runs S3 and S4 below ran on the sizes of runs Z5 and Z6 and have not been rerun on the sizes of runs Z7 and Z8 in this document, so the tool's figures in their tables are those of runs Z5 and Z6.

| run | command | checks |
|---|---|---|
| E1 | `make extract`, then `python3 -m pytest -s -m built tests/test_adder_extracted.py` | the extracted adder of each kit with its reference (the drawn bias cell on SKY130), ideal phases and the ideal ladder of the design file, at tt |
| E2 | as E1, on the sizes of runs Z7 and Z8 and the adder layout with tail lanes on alternate metals | the same |
| E3 | as E1, on the sizes of runs Z7 and Z9, with the drawn bias cell on both kits | the same |
| B2 | `python -m cinch_tone.characterise.bias_bench design/sg13g2.toml` on the sizes of run Z9 | the SG13G2 bias cell, as run B1 |
| C2 | `python3 -m pytest -s -m built tests/test_counter.py` | the johnson_counter of both kits at tt from each of its 22 illegal states |
| B1 | `python -m cinch_tone.characterise.bias_bench design/sky130.toml` | the SKY130 bias cell at the four corners: operating point, loop gain, a 50 mV supply step, start-up and settling after 0.2 us and 1 ms supply ramps |
| C1 | `python3 -m pytest -s -m built tests/test_counter.py` | the SKY130 johnson_counter at tt from each of its 22 illegal states |
| B3 | `python -m cinch_tone.characterise.bias_bench design/sky130.toml` on the sizes of run Z11 | as run B1, with the loop opened at the gate by double injection and the gain margin beside the phase margin |
| B4 | `python -m cinch_tone.characterise.bias_bench design/sg13g2.toml` on the sizes of run Z12 | the SG13G2 bias cell, as run B3 |
| G1 | `make netlist`, then `python3 -m pytest -s -m built tests/test_tonegen.py` at commit 31d85d5 (the tone bench of the characterisation report has since taken its place) | the SKY130 tonegen schematic at tt, with the supply ramped in 0.2 us and EN high, over five periods |

Run E1 holds HD3 within 1 dB and the amplitude within 1% of the tool on both kits.

| kit | HD3 simulated | HD3 tool | amplitude simulated | amplitude tool | HD9 simulated | HD9 tool |
|---|---|---|---|---|---|---|
| SKY130 | -68.07 dBc | -68.23 dBc | 0.3481 Vpp | 0.3484 Vpp | -49.53 dBc | -49.52 dBc |
| IHP SG13G2 | -67.40 dBc | -68.08 dBc | 0.3724 Vpp | 0.3729 Vpp | -48.76 dBc | -48.76 dBc |

Run E2 holds the same limits on the current sizes. On SG13G2 the extracted adder read HD3 -76.05 dBc against the tool's -74.22 dBc before its tails were moved onto alternate metals: tails that ran side by side on metal2 and metal3 coupled by about 21 fF to each other and, unequally, by 6 to 19 fF to VBIAS. Grounded shields between the lanes did not help, because in the narrow gaps they added more capacitance to each tail than they took away from its neighbour.

| kit | HD3 simulated | HD3 tool | amplitude simulated | amplitude tool |
|---|---|---|---|---|
| SKY130 | -68.31 dBc | -68.41 dBc | 0.3484 Vpp | 0.3487 Vpp |
| IHP SG13G2 | -74.78 dBc | -74.22 dBc | 0.3767 Vpp | 0.3773 Vpp |

Run E3 feeds the extracted adder of either kit from its drawn bias cell, on the sizes of runs Z7 and Z9, and holds the same limits. With a single 0.5/4 um shifter finger on one sink unit, the SG13G2 adder read HD3 -69.37 dBc, and with the wide SKY130-style shifter -73.90 dBc, so VBIAS must stay stiff against the tails' kicks.

| kit | HD3 simulated | HD3 tool | amplitude simulated | amplitude tool |
|---|---|---|---|---|
| SKY130 | -68.31 dBc | -68.41 dBc | 0.3484 Vpp | 0.3487 Vpp |
| IHP SG13G2 | -74.02 dBc | -74.23 dBc | 0.3466 Vpp | 0.3472 Vpp |

Run B3 keeps every loop device 94 mV or more past the edge of saturation (MP3 at tt_low the least), and the tool's loop current lies within +0.21 to +0.41% of the simulated one at every corner. The adder's units carry the reference's current per unit within 0.18%. The bench opens each loop at a gate, the main loop at MAMP's and the reference loop at MSHIFT's, and reads the return ratio by double injection with `cinch_tone.model.loop`, so the gate's own load stays on its net. After every ramp, with the adder static or switching at 2 MHz, the loop current stays within 0.41% of its operating point over the last 300 ns (ss_hot after a 0.2 us ramp the farthest) and the start-up devices are off.

| corner | main loop dc gain | unity | phase margin | gain margin | reference loop dc gain | unity | phase margin | gain margin | VBIAS step overshoot | settling |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_low | 51.3 dB | 1.81 MHz | 64.7° | 14.7 dB | 30.8 dB | 5.86 MHz | 66.4° | 37.2 dB | 2.55 mV | 0.05 us |
| ss_hot | 49.3 dB | 1.06 MHz | 62.6° | 15.0 dB | 33.8 dB | 3.67 MHz | 66.7° | 43.4 dB | 2.24 mV | 0.07 us |
| ff_cold | 54.1 dB | 3.08 MHz | 65.3° | 13.0 dB | 40.9 dB | 9.23 MHz | 61.4° | 34.2 dB | 0.32 mV | 0.03 us |

The bias cell alone carries the adder's units as its load. On the extracted top cell, with the filter and the wiring on VBIAS as well, the rows bias_gain_margin and bias_phase_margin of the sign-off hold the main loop at every corner, at -40 °C and the highest supply and in 20 mismatch samples there (see the characterisation report, Power cycle and bias loop).

| start-up, 1 ms ramp, clock stopped | VDD | operating point | end of run | 98% reached |
|---|---|---|---|---|
| ss, -40 C | 1.62 V | 8.525 uA | 8.525 uA | 0.80 ms |
| tt | 1.8 V | 7.716 uA | 7.716 uA | 0.68 ms |
| ff_cold | 1.98 V | 9.638 uA | 9.638 uA | 0.65 ms |

Run B4 runs the same bench on the SG13G2 cell of run Z12. Every loop device but the replica keeps 50 mV past the edge at tt_low, ss_hot and ff_cold, MP3 with 83 mV at ss_hot the least, and the replica misses at ff_cold (see Headroom), so the bench ends with status 1 on that device alone. The tool's loop current lies 1.6 to 3.7% above the cell's (see Limits of the estimates), and the units carry the reference's current per unit within 0.5% at tt_low and ss_hot and 1.8% at ff_cold. After every ramp the loop current stays within 0.56% of its operating point over the last 300 ns, with ss_hot after a 0.2 us ramp the farthest, and the start-up devices are off. The main loop keeps 60 degrees of phase margin or more but only 8.0 dB of gain margin at ff_cold, short of the sign-off rows' 10 dB. Larger CAMP squares raise it but slow the start at ss_hot, where the start-up node reaches only about half of the 1.08 V supply, past the settling that `tests/test_bias.py` allows (run SL1).

| corner | main loop dc gain | unity | phase margin | gain margin | reference loop dc gain | unity | phase margin | gain margin | VBIAS step overshoot | settling |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_low | 34.9 dB | 1.82 MHz | 63.7° | 10.6 dB | 26.5 dB | 4.05 MHz | 69.4° | 52.8 dB | 0.37 mV | 0.06 us |
| ss_hot | 30.3 dB | 0.82 MHz | 61.0° | 10.6 dB | 25.5 dB | 2.50 MHz | 72.9° | 54.0 dB | 0.17 mV | 0.11 us |
| ff_cold | 38.0 dB | 3.40 MHz | 61.7° | 8.0 dB | 26.4 dB | 5.84 MHz | 65.7° | 54.5 dB | 1.70 mV | 0.04 us |

| start-up, 1 ms ramp, clock stopped | VDD | operating point | end of run | 98% reached |
|---|---|---|---|---|
| ss, -40 C | 1.08 V | 5.998 uA | 5.998 uA | 0.64 ms |
| tt | 1.2 V | 4.725 uA | 4.725 uA | 0.53 ms |
| ff_cold | 1.32 V | 5.259 uA | 5.259 uA | 0.44 ms |

Run C1 brings every illegal state into the count within ten clocks, each in exactly the number of clocks that the logic model gives; 10011 takes ten. Run C2 does the same on both kits, and the SG13G2 counter at 1.2 V also takes each state in the model's number of clocks and leaves reset in order.

Run G1 is the first tone of the whole generator.

| quantity | run G1 | tool at tt |
|---|---|---|
| amplitude | 0.3492 Vpp | 0.3484 Vpp |
| THD | -49.49 dB | -49.46 dB |
| HD9 | -49.55 dBc | -49.52 dBc |
| supply current | 0.084 mA | 0.116 mA |

## Sign-off of the adder

The adder built from the sizes of runs Z5 and Z6 by `make all` passes DRC, LVS and extraction on both kits. The area is the cell's bounding box as the sign-off reads it.

| run | kit | drc | lvs | pex | adder area |
|---|---|---|---|---|---|
| S3 | SKY130 | no violation | 13 devices and 12 ports match | 197.8 fF of wiring | 1575.6 um2 |
| S4 | IHP SG13G2 | no violation | 13 devices and 12 ports match | 204.4 fF of wiring | 1784.7 um2 |

## Limits of the estimates

- The device law that gives the unit's gm/I and saturation voltage fits the corner table within 2.1 mV on SKY130 and 7.9 mV on SG13G2 (runs Z7 and Z9). At the unit of the Pelgrom check, W 2 um L 4 um at 2.5 uA, its gm/I lies 0.5% above that check on SKY130 and 2.7% above on SG13G2 (`python3 -m pytest -s tests/test_sizing.py -k device_law`).
- The digital switched capacitance, the extracted allowance and the area allowances are stated estimates, not simulated. The tool's loop model covers the main loop only. The reference branch is not modelled, but the sizing step reads its margins from the operating point of the drawn cell (step 7).
- The loop model takes the bias NMOS's VGS from a diode sweep, with its drain at its gate. In the cell its drain sits at node A, 0.46 V on SG13G2 against a VGS of 0.30 V, and the kit's short-channel output conductance then lets it carry more current at the same VGS. The model therefore puts the SG13G2 loop current 1.6 to 3.7% above the cell's (2.2% at tt_low, a listed miss of `tests/test_bias.py`), where SKY130 agrees within 0.4%. The operating point of the drawn cell carries the difference into every prediction.
- The switch margin uses 2/(gm/I) as the edge of saturation, which is close to the EKV saturation voltage in moderate inversion. The SG13G2 model's own saturation voltage (vdss of PSP) is larger at these densities. With it, the SG13G2 switch of run Z6 kept about 38 mV at tt_low instead of 51 mV in a scratch ngspice run, which is not part of the sizing step and has not been repeated on the switch of run Z8. On SG13G2 the margin is thin because the switch gate swings to VDD and the kit's low VT leaves little between VGS - Vdsat and the load-node drop.
- The start-up pull-down is kept below the loop current at every corner, because a kick much larger than the loop current latched the loop off (design review row T5), and under the kit's own start-up settings the 0.5 um pull-down still did so once at ff_cold after a 0.2 us ramp, so it is now 0.48 um wide. The amplifier's gate A then charges through MSTART4, a follower from VDD whose gate is the start-up node ST, so A rises to about a threshold under ST, near its operating point, and MSTART4 turns off with the start-up. `tests/test_bias.py::test_cell_settles_after_supply_ramps` passes every case, with the loop current at ss_hot, 1.3 us after a 0.2 us ramp, 0.41% off its operating point against the test's 1%, the thinnest of its margins (run B3).
