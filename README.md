# cinch-tone

cinch-tone sizes harmonic-cancelling sine generators for on-chip ADC self-test. A generator of this kind sums time-shifted 50% square waves with integer weights, so that chosen harmonics cancel, and low-pass filters the sum. The method is proven on one generator that turns a 20 MHz clock into a differential 2 MHz tone, built on SKY130 and on IHP SG13G2.

The package `cinch_tone` holds the sizing tool. The circuits are drawn by the project at transistor level, as xschem schematics and Magic Tcl layout scripts, and are signed off with the command `signoff`.

## What is built

The whole generator is drawn at transistor level in xschem on both kits, under `xschem/sky130/` with nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 only, and under `xschem/sg13g2/` with sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim only. Its top cell is `tonegen`, and both kits have the same cells, ports, labels and topology.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V on SKY130, 1.2 V on SG13G2, and ground |
| CLK | input | 20 MHz clock, rail to rail |
| EN | input | high runs the tone, low holds the counter and the retiming flops in reset |
| OUTP, OUTN | output | differential 2 MHz tone, for a load of 1 pF from each output to VSS |

The load is the output filter's last capacitor, so the specification's figures hold at 1 pF: a smaller load raises HD9 and THD, and a larger one lowers the amplitude.

| cell | holds |
|---|---|
| `flop` | a static master-slave D flip-flop with an active-low asynchronous reset |
| `johnson_counter` | five flops, the first taking D1 = not Q5 and (Q1 or not Q4), so that every illegal state returns to the count within ten clocks |
| `retimer` | four flops on the same rising edge, each driving one switch driver |
| `switch_driver` | one per phase; its D and DB cross high, so that a switch pair is never off on both sides |
| `steering_adder` | unit sources in four groups (5/8/8/5 on SKY130, 8/13/13/8 on SG13G2) and one switch pair a group, each pair as wide as its group's unit count asks |
| `output_filter` | the load resistors R1, the differential capacitor C1 and the series resistors R2 |
| `bias` | the VGS-referenced loop with its Miller compensation, a capacitor from the amplifier's gate to VSS and its start-up circuit, and the reference held at the switch tails' voltage by a replica switch |

tonegen labels the gate nets of every switch pair (D1 to D4, D1B to D4B) and both load nodes (OP, ON), so that they can be probed in an extracted netlist.

The SG13G2 schematics of flop, johnson_counter, retimer, switch_driver, output_filter and tonegen are written from the SKY130 ones by `python -m cinch_tone.cells.ported`, which swaps each device for its SG13G2 twin on the same pins and writes the sizes of `design/sg13g2.toml`. It draws the bias cell of both kits from its device table. The SG13G2 steering adder has its own schematic. After you change a SKY130 cell or resize SG13G2, run the command again and commit what it writes; `tests/test_ported.py` fails while the committed files differ from what it draws, and compares the two kits' netlists of tonegen device by device.

The steering adder is laid out on both kits. Its unit sources sit in a common-centroid array with a ring of dummies, and a p+ guard ring tied to VSS encloses every transistor of the cell. The four tails run in lanes that alternate between metal2 and metal3 over the array, onto buses that alternate between metal3 and metal4 below it, so that no tail runs beside another on one metal. Each column orders its lanes so that every group's drain straps cross the same mean length of gate, which keeps each tail's coupling to VBIAS in proportion to its unit count. VBIAS rises on metal4 in as few columns as reach every row and leaves through the top margin. The adder passes DRC, LVS and extraction in `signoff` on both kits.

The output filter is laid out on SKY130. R1P and R1N share one row of resistor segments in the order P N P N, and R2P and R2N share a second row beside it in the same order, each row with a dummy segment at either end whose heads are tied to the p+ guard ring on VSS. The segments of one chain are joined head to head on metal2, over the other chain's segment between them. C1 is split in the schematic into C1P, with its top plate on OP, and C1N, with its top plate on ON, so that each output carries the same bottom-plate capacitance. Their MiM squares sit in two rows in a checkerboard, and every row has an OP bus on one side and an ON bus on the other, so that OP and ON are routed alike. The sizes come from `design/sky130.toml` through `cinch_tone.cells.filter_layout`, which also holds the filter's pitches. The filter passes DRC, LVS and extraction in `signoff`.

The SKY130 digital cells (switch_driver, flop, johnson_counter and retimer) are laid out in rows of one height, 8.19 um at the committed sizes, so that any two of them abut. Each row has a VSS rail over p+ taps at the bottom and a VDD rail over n+ taps in the n-well at the top, so every cell passes DRC alone. Each NMOS sits on the VSS side with its PMOS partner above it in the same column. The nets between them run on metal1 tracks in the channel between the two device rows, reached by metal2 wires in slots of their own, and each port lands on a metal2 link that runs from rail to rail. The counter and the retimer place the flop's GDS as a subcell and join the flops' links with metal3 tracks, on which their ports are labelled. `cinch_tone/cells/logic_layout.py` places every device and wire from the sizes in `design/sky130.toml` and fits the row height to the cell that needs the most tracks, and `layout/logic_row.tcl` draws what it writes. All four cells pass DRC, LVS and extraction in `signoff`. The n-well guard ring around the digital cells is left to the top cell. On SG13G2 only the adder is drawn.

The SKY130 top cell is assembled by `make build/sky130/tonegen.gds`, which places the built GDS of every other cell as a subcell. The bias, the adder and the filter stand in one row. The bias's VBIAS lines up with the adder's VBIAS on metal3, so it crosses the gap between them straight, and OP and ON cross from the adder to the filter side by side with one change of metal each, so both have the same length. The counter, the retimer and the four drivers stand in three abutting rows below the bias, the retimer flipped so that each pair of rows shares a rail, inside an n-well ring tapped to VDD. The counter's outputs rise to the retimer's inputs on metal4, and the retimer's outputs reach the drivers on metal3 tracks over the driver row. The switch gates run from the drivers up to a channel of metal3 tracks under the adder. The drivers are ordered and placed so that the eight gate wires differ in length by the least. `cinch_tone/cells/top_layout.py` measures every cell's outline and pins in its GDS and writes the places and wires, and `layout/sky130/tonegen.tcl` draws them. `make layout` builds it, and `signoff/tonegen_sky130.toml` names it with the netlist `build/sky130/tonegen.spice`, so the top cell passes DRC, LVS and extraction in `signoff` and every SKY130 specification row is judged on its extracted netlist (runs L1 and L2 of `doc/characterisation.md`: every row met, 46,833 um2 in run L2).

The testbenches of tonegen are xschem schematics under `benches/`, shared by both kits, since they hold no kit device. `make benches` netlists each against each kit's tonegen symbol, and `benches/fft.py` reads their runs. `signoff run signoff/tonegen_<kit>.toml` simulates them at tt, ss_hot and ff_cold, and over 40 Monte Carlo samples, on the extracted netlist of tonegen on SKY130 and on its schematic on SG13G2, until tonegen has an SG13G2 layout. The power_cycle testbench switches the supply off for 10 us and judges the tone after it comes back, on SKY130. The bench command `benches/bias_loop.py` opens the bias loop at its amplifier's gate in a copy of the netlist that signoff hands it and prints the loop's gain and phase margins, on both kits. The figures and bench times are in `doc/characterisation.md`.

Every part of the statement of work that is not built yet is listed in `signoff/pending`, a row each. The SG13G2 specification rows stand there too, because they are met on the schematic but have no extracted netlist yet. The SKY130 rows are met after extraction and have left the list, so a miss of one fails CI.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy and sympy | the package `cinch_tone` |
| pytest | the tests |
| xschem | schematics and their netlists |
| Magic | layout, with the kit's device generators |
| KLayout (Python module `klayout`) | the guard ring check, the adder size test and the rail test of the digital cells |
| Netgen | used by `signoff` for LVS |
| ngspice | used by `signoff` for simulation, by the `pelgrom`, `corners` and `size` subcommands, and by the tests of the built cells; every run of the tool starts from the kit's own ngspice start-up file, as the sign-off's do (see `doc/sizing.md`, Kit set-up) |
| `signoff` | the project's sign-off, installed on the machine |
| CACE 2.13.0 (`make setup-cace`, the extra `cace` of `pyproject.toml`) | the datasheets in `cace/<kit>/`, run by `make cace` |
| SKY130 and IHP SG13G2 | process kits under `PDK_ROOT` |

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed items that all stand in `signoff/pending`.

## Getting started

On a fresh machine, this command installs the Python packages, builds every netlist and layout from source and runs the sign-off:

```
make setup signoff
```

This command installs the Python packages and runs the tests, printing each test's progress lines as it runs:

```
make setup test
```

`bash .ci/run` does both for the two kits, runs the tests of the built cells (`make check-built`: guard rings, the extracted adder, the bias cell and the counter of both kits, the flop and driver timing, the two kits' tonegen netlists against each other, the SKY130 tone bench's amplitude and harmonics at tt, ss_hot and ff_cold against the tool, and its supply current against a hand sum), runs `make cace-short` on both kits against the sign-off's runs, and prints `signoff/pending`. It installs CACE with `make setup-cace`.

Every make target and the post script `benches/fft.py` import the package of their own checkout, whatever is installed, so two clones on one machine never run each other's code. The `cinch-tone` command, though, runs the package that `make setup` installed last. To keep two clones apart, give each its own virtual environment:

```
python3 -m venv --system-site-packages .venv
make setup test PYTHON=.venv/bin/python
```

and call `.venv/bin/cinch-tone` in that clone.

## The sizing tool

The command `cinch-tone` is installed with the package. Each subcommand prints its progress and a result table. On a missing or garbled input, an unknown kit or an output path that cannot be written, it prints one line that starts with `<subcommand>: error:`, exits non-zero and writes nothing. The cases that are tried are listed in `tests/cases/bad_input.toml`.

| subcommand | does |
|---|---|
| `weights` | exact weights for a set of cancelled harmonics on a T/N grid, their integer allocation, and the reference split beside it |
| `predict` | each harmonic, THD, SFDR, DC and amplitude of the filtered output, from the allocation, the ladder and the timing and weight errors |
| `pelgrom` | Pelgrom coefficients of a kit's NMOS, PMOS and load resistor, fitted from the project's own ngspice Monte Carlo (see `doc/pelgrom.md`) |
| `corners` | resistance, capacitance and bias VGS of a kit at the specification's corners |
| `yield` | predicted THD and SFDR yield of a design file by Monte Carlo on the spectrum model, with its 95% interval |
| `size` | every size of the generator against the design targets, written to `design/<kit>.toml`, or for one given allocation with `--allocation A/B/B/A` (see `doc/sizing.md`) |
| `placement` | the common-centroid map of the unit array |
| `write` | the sizes of `design/<kit>.toml` written into the cells' schematics |

The `weights` subcommand derives the weights with sympy and rounds them to integer units. The allocation is picked for the lowest worst residual of every harmonic that the ideal weights cancel. A request that no weights can meet, such as cancelling the 9th harmonic on a T/10 grid, where the 9th is an image of the fundamental, is refused.

```
$ cinch-tone weights --grid 10 --cancel 3,5,7 --units 42
weights: cancelling 3, 5, 7 on a T/10 grid
weights: phases 1 to 4, each a 50% square wave delayed by k T/10
weights: the ideal weights cancel 3, 5, 7
phase  delay   exact weight      weight
1      1 T/10  (-1 + sqrt(5))/2  0.618034
2      2 T/10  1                 1.000000
3      3 T/10  1                 1.000000
4      4 T/10  (-1 + sqrt(5))/2  0.618034
weights: searching allocations of 42 units near the ideal ratio
weights: 6 candidates, picked 8/13/13/8 for the lowest worst residual of 3, 5, 7
weights: reference split from Digital Harmonic-Cancelling Sinusoidal Signal Synthesis, chapter 7, section 7.3, for comparison only
allocation   source      units  HD3 dBc  HD5 dBc    HD7 dBc  HD9 dBc  HD11 dBc
8/13/13/8    cinch-tone  42     -63.9    cancelled  -71.2    -19.1    -20.8
21/34/34/21  reference   110    -80.6    cancelled  -88.0    -19.1    -20.8
weights: done
```

The `predict` subcommand takes the errors in percent: duty-cycle variation (DCV) and static phase error (SPE) of each phase, as a share of the output period, and the weight error (MV) of each group. The output passes through the whole RC ladder, so the second section loads the first. The input file of this example is `tests/cases/predict_8_13_13_8.toml`.

```
$ cinch-tone predict tests/cases/predict_8_13_13_8.toml
predict: reading tests/cases/predict_8_13_13_8.toml
predict: 4 groups 8/13/13/8, 42 units of 2.5 uA
predict: half circuit R1 3200 ohm, C1 14.300 pF, R2 32000 ohm, C2 1.500 pF
predict: ladder loss 2.92 dB at 2 MHz, 29.34 dB at 18 MHz
predict: dcv_percent  +0.2 -0.1 +0.05 +0
predict: spe_percent  +0.1 +0 -0.15 +0.05
predict: mv_percent   +0.5 -0.3 +0.2 -0.4
quantity         value
amplitude_vpp   0.4973
dc_mv           -0.154
thd_db          -45.04
sfdr_dbc         45.66  largest spur hd9
hd2_dbc         -65.21
hd3_dbc         -55.12
hd4_dbc         -64.43
hd5_dbc         -67.63
hd6_dbc         -70.36
...
```

A list that starts with a minus is read as a value (`--spe-percent -0.1,0,0,0`). Note that DCV here is the deviation of the duty cycle itself from 50%, which moves both edges of a phase by half of it about the pulse centre. "On-chip generation of high-frequency sinusoidal signals using harmonic cancellation technique" (section 3.2.1) writes the duty cycle as 50% + DCV/2, so its DCV is twice the one used here.

`cinch_tone.model.fft` is the coherent FFT that the benches will use. It accepts only a whole number of periods of exactly 250 samples each, taken every 2 ns, and leaves the DC bin out of SFDR.

## Unit placement

The placement module prints the common-centroid map of the unit array. Each group's units are placed in pairs that are point-symmetric about the array centre, and a group with an odd count puts its single unit next to the centre. The dummies (`.`) fill the outer ring and every slot that the groups leave empty. The top row is printed first.

```
$ python3 -m cinch_tone.cells.placement design/sky130.toml
placement: 4 groups, 26 units, 7 x 8 slots with dummies
. . . . . . . .
. . D A C C . .
. C B B A D B .
. B C A D C B .
. B D A B B C .
. . C C A D . .
. . . . . . . .
group  units  centroid row  centroid column
A          5         3.000            3.400
B          8         3.000            3.500
C          8         3.000            3.500
D          5         3.000            3.600
```

## Sizes

All sizes are held in `design/<kit>.toml`, which `cinch-tone size --kit <kit>` writes. Each key names its unit (`unit_w_um`, `current_ua`, `r1_ohm`), and a key without one is a count. Every subcommand that takes a design reads this one format: `predict`, `yield`, `placement` and `write`.

The schematic writer writes the sizes into copies of every cell before netlisting, to `build/<kit>/xschem/` (`--folder`), or into one schematic given with `--output`. It refuses a cell with a device that the design file does not size, so each size has one place. The layout script reads the sizes through the placement module, so that the schematic and the layout follow any allocation in the file.

```
cinch-tone write design/sky130.toml xschem/sky130/*.sch --folder build/sky130/xschem
```

The writer and `placement --tcl` also refuse a device smaller than the kit can draw. The smallest sizes stand in `cinch_tone/kit.py`:

| kit | transistor W, L | resistor W, L | MiM capacitor side |
|---|---|---|---|
| SKY130 | 0.42 um, 0.15 um | 0.35 um, 0.5 um | 2 um |
| IHP SG13G2 | 0.15 um, 0.13 um | 0.5 um, 0.5 um | 2 um |

The transistor and resistor sizes are the kits' design rules. The capacitor side is the least that Magic's generators draw, above the MiM rules of 1 um and 1.14 um.

Besides the sizes, the design file holds the sizing step's predictions. `group_mv_pct` in `[adder]` gives each group's current at the simulated tt operating point, from its sized value, in percent. `predict` takes it as the weight error MV and `yield` adds it to every sample, so both carry the systematic error of the drawn adder and bias. The `[driver]` and `[counter]` tables size the switch drivers and the counter's first-stage gate from the flop devices and the widest switch. The writer refuses a design whose allocation was changed by hand: it recomputes the amplitude, HD9 and THD at tt from the allocation and the filter in the file, and these must match the file's own prediction. You get a design for another allocation, with every dependent size derived again, from a what-if run:

```
cinch-tone size --kit sky130 --allocation 8/13/13/8
```

which writes `build/sizing/sky130/design_8_13_13_8.toml` unless you give `--output`. The test suite fails when the committed schematic differs from its sizes.

The adder's pitches and each kit generator's offsets are held in `cinch_tone/cells/adder_layout.py`. The placement module writes them into the parameter file that the layout script reads, and the area estimate of the sizing step uses the same numbers, so the estimate equals the drawn cell. A test builds the adder with Magic for the committed and for a what-if design on both kits and holds its bounding box to the estimate within 0.1 um.

The SKY130 bias cell is drawn by `layout/sky130/bias.tcl` (`make build/sky130/bias.gds`). It reads its sizes from `build/sky130/bias_params.tcl`, which `cinch_tone/cells/bias_layout.py` writes from the `[bias]` and `[adder]` tables and the device table of `cinch_tone/cells/bias_cell.py`, and the module also holds the cell's pitches. The mirror pfets MP0 to MP3 stand in one row between dummies, in an n-well ringed by n-taps. The nfets, resistors and capacitors sit inside a p+ ring tied to VSS, with the Miller capacitor over the loop's nfets and the hold capacitor over the reference units, which stand next to the bias resistor. The two squares of the amplifier's gate capacitor CAMP lie over the bias resistor, whose only metal there is metal1 at its heads, so they take no area of their own. VBIAS leaves on the right edge on metal3 between two VSS shields. The zero resistor is folded once, and each leg is drawn shorter by half the length that Magic counts for the bend, so the extracted length equals the design's. The bias cell has no SG13G2 layout yet.

## Package

The package is grouped by design stage. Imports run one way, down from the characterisation to the top-level modules. `characterise` may import every stage, `sizing` imports `cells`, `model` and `kits`, `cells` imports `model` and `kits`, and `model` and `kits` import only the top-level modules. Nothing imports the size command (`sizing/size.py`), and `tests/test_package.py` fails on an import that runs the other way or closes a circle.

| folder | holds |
|---|---|
| `cinch_tone/` | the command line (`cli`), design file access, the kit list, output paths, argument parsing and the table printer |
| `cinch_tone/model/` | the kit-free models: exact weights and allocations, the predicted spectrum with its RC ladder, and the coherent FFT |
| `cinch_tone/kits/` | the one ngspice set-up of every deck (`setup`), the run folders and raw files, the corner tables, the Pelgrom fits and the recorded kit files |
| `cinch_tone/cells/` | the drawn cells' topology and sizes, the schematic writer, the SG13G2 port of the SKY130 schematics, the netlister, the adder geometry and the common-centroid map, the output filter's layout parameters and the top cell's floorplan |
| `cinch_tone/sizing/` | the size command and its steps (targets, device law, ladder, bias, switch, unit source, mismatch, yield model, area, operating point, report) |
| `cinch_tone/characterise/` | runs of the drawn cells against the tool (bias bench, flop edge spread) and the characterisation tables of a sign-off run |

## Testbenches

`make benches` netlists each testbench into `build/<kit>/benches/`. While you work on a cell, run one bench on the schematic with `signoff sim`, which prints every figure of the bench:

```
make netlist
signoff sim signoff/tonegen_sky130.toml tone --corner tt --schematic
```

The post script also runs on its own, on any ascii raw file that a bench wrote:

```
python3 benches/fft.py tone --raw build/signoff/tonegen_sky130.sim.tone/spec/tone/tt/tone.raw
```

It prints one `name = value` line for each figure; with `--data FILE --columns NAME ...` it also writes the named figures to FILE as one row in volts and amperes, which is how the CACE testbenches hand their figures to CACE. The SG13G2 configuration gives every simulation `rshunt=1e11 method=gear abstol=1e-13`, because with the kit's PSP models ngspice otherwise stops on "timestep too small" at the counter's inner nodes in some runs (see `doc/characterisation.md`). On an unknown bench, a folder given as the raw file, a missing or garbled raw file, a window that is not a whole number of periods, an mc run with neither `--sfdr-min` nor `SIGNOFF_SFDR_MIN_DBC`, a `--data` without `--columns` or a column that the bench does not print, or an EN without a single rising edge in the startup bench, it prints a line that starts with `fft: error:` and exits 1. For every window it also prints `settling_db`, how far the fundamental moved from the period before the window to the window's last period, which the rows tone_settled, startup_settled and mc_settled of both configurations hold within ±0.01 dB. `doc/characterisation.md` describes the benches and lists their figures.

## CACE datasheets

`cace/<kit>/tonegen.yaml` is the datasheet of tonegen for CACE 2.13.0, in its format 5.2, and `cace/<kit>/templates/` holds its testbenches. Each parameter runs one testbench and reads several results from it:

| parameter | testbench | results and limits | conditions |
|---|---|---|---|
| tone | `tone.sch` | THD at most -45 dB; HD2 to HD9 and SFDR, printed only; amplitude 200 to 600 mV peak to peak; supply current at most 1000 uA; window settling within ±0.01 dB | the corners tt, ss_hot and ff_cold |
| startup | `startup.sch` | start-up at most 10 periods; window settling within ±0.01 dB | the corners tt, ss_hot and ff_cold |
| sfdr_yield | `mc.sch` | share of samples with SFDR of at least 40 dBc, at least 0.9 (CACE's average of each sample's 0 or 1); least SFDR; window settling | 40 samples with the seeds 1 to 40, typical process with mismatch, 27 C, 0.9 times the nominal supply |

The limits, corners, supply and sample count come from the specification's limits file, `signoff/tonegen_<kit>.limits.toml`, and the settling limits from the sign-off configuration. The corners are named as in the limits file: each sets the process, supply and temperature together, so the datasheet sweeps one condition, `corner`, rather than three.

You do not edit these files. `python -m cinch_tone.characterise.cace_sheet write` writes both datasheets and all six testbenches, and `tests/test_cace.py` fails while the committed files differ from what it writes. The CACE form of a testbench is the plain one in `benches/` with its title and its control text changed, so when you change a plain testbench, run `write` and commit both:

- before the testbench's own lines, the control text loads the corner file `build/cace/<kit>/corners/<corner>.spice` (the corner's models, the configuration's simulator options, its temperature and supply) and the netlist of tonegen that CACE writes from the sized schematic;
- after the `write` of the raw file, it calls `benches/fft.py` with `--data`, which writes the bench's figures as one row in the order of the datasheet's variables, in volts and amperes. CACE reads that row; it computes no spectrum of its own.

`make cace-setup` checks the committed files and writes the corner files and an `xschemrc` beside the sized schematics in `build/<kit>/xschem/`. Run the datasheets like this:

```
make setup-cace
make signoff
make cace
```

`make cace` runs CACE on both kits at every corner and over all 40 samples, on the netlist that signoff simulates, and writes CACE's summary to `build/cace/<kit>/full/summary.md` (the runs are in `build/cace/<kit>/full/runs/`, CACE's own log in `cace.log` beside them). It then compares every figure that CACE reports with the same figure over signoff's runs of the same testbench, which `make signoff` left in `build/signoff/tonegen_<kit>/spec/`: CACE's worst or median over the corners against the same over signoff's runs. A figure in dB agrees within 0.1 dB, a current or amplitude within 0.5%, a period count or a share exactly. On SKY130, whose configuration names the layout of tonegen, that is signoff's extracted netlist: the runner copies `build/signoff/tonegen_sky130/netlists/tonegen.spice` to where CACE reads it, newer than the layout so that CACE extracts nothing of its own, and runs CACE with `--source pex`. On SG13G2 it runs CACE on the schematic. Set `CACE_SIGNOFF=` to leave the comparison out (SG13G2 only, since the extracted netlist comes from the sign-off run), or `CACE_JOBS=N` for N simulations at once (default 4). `make cace-short` runs tone and startup at tt and the first two samples, as CI does.

| command | cores | wall time | run |
|---|---|---|---|
| `make cace CACE_JOBS=8`, the kits one after the other | 8 | 893 s (14 min 53 s) | CA1 of `doc/characterisation.md` |
| `make -j2 cace-short` in `.ci/run` | 8 | 161 s | CI8 of `doc/characterisation.md` |

The runner fails with a line that starts with `cace_run:` on a datasheet that is not valid YAML or lacks a key, a missing testbench or sized schematic, a CACE run that ends in error or leaves no summary, a summary row it cannot read, a specification row that CACE finds missed, a missing signoff run, or a figure that disagrees. It checks the datasheet before CACE starts, because CACE 2.13.0 exits 0 on a datasheet that it cannot read.

To run one datasheet yourself, after `make cace-setup`:

```
PDK_ROOT=/opt/pdk python3 -m cace cace/sg13g2/tonegen.yaml --source schematic --run-path build/cace/sg13g2/mine
```

The SG13G2 datasheet runs on the schematic until tonegen has an SG13G2 layout, which stands in `signoff/pending`.

## Guard ring check

`layout/check_guard_ring.py` confirms in a GDS that a closed ring of p+ tap, contacts and metal1, labelled VSS, encloses every transistor of a cell:

```
python3 layout/check_guard_ring.py build/sky130/steering_adder.gds --cell steering_adder --kit sky130
```

Its last line is `guard ring: PASS` or `guard ring: FAIL` with the reason, and it exits non-zero on any failure.

The check reads a cell by its name, so it also checks the adder inside the top cell when you give it `build/sky130/tonegen.gds` with `--cell steering_adder`.

## Repository

| path | holds |
|---|---|
| `cinch_tone/` | the Python package |
| `design/` | sizes, one file for each kit |
| `xschem/<kit>/` | schematics and symbols |
| `layout/steering_adder.tcl` | the adder layout, shared by both kits |
| `layout/<kit>/` | the kit's taps and generator calls for each layout, the SKY130 output filter layout and the SKY130 top cell |
| `layout/check_guard_ring.py` | the guard ring check |
| `layout/cut_open_leg.py` | the cut of the OP line in a built top cell, for the open-leg faults |
| `layout/extract.tcl` | extraction of a built cell with its capacitances, for the transistor checks |
| `benches/` | xschem testbenches of tonegen, shared by both kits and netlisted into plain ngspice decks by `make benches` |
| `benches/fft.py` | the post script of the tone, startup and mc benches |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `cace/<kit>/` | CACE datasheet of tonegen and its testbenches, written by `cinch_tone.characterise.cace_sheet` |
| `tests/` | pytest tests, with own inputs in `tests/cases/` and the fault patches in `tests/faults/` |
| `cinch_tone/kits/` | Pelgrom coefficients of each kit (`cinch-tone pelgrom`), its corner table (`cinch-tone corners`) and its flop edge spread (`python -m cinch_tone.characterise.flop_timing --kit <kit> --write`) |
| `doc/` | design review table and reports |
