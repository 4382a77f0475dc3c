# Characterisation of the tone generator

The generator `tonegen` is characterised on SKY130 and IHP SG13G2 by five xschem testbenches and one bench command under `benches/`. The benches use no device of either kit, so both kits share them, and `make benches` netlists each against each kit's tonegen symbol into a plain ngspice deck. `signoff` runs them at the corners of the specification, on the extracted netlist once tonegen has a layout and on its schematic until then. The benches hold only the ideal sources of VDD, CLK and EN and the two 1 pF loads. The SKY130 figures after extraction come from run L1 and the SKY130 faults from run F1; every other figure on this page comes from the schematic of tonegen.

| bench | run | prints |
|---|---|---|
| tone | supply ramp of 0.2 us with EN high, seven output periods, FFT over the last two | thd_db, hd2_dbc to hd9_dbc, sfdr_dbc, dc_mv, amplitude_vpp, idd_ma, settling_db |
| startup | supply ramp of 0.2 us with EN low, EN rises at 1 us, twelve output periods after it | period1_vpp to period12_vpp, startup_periods, settling_db |
| mc | supply ramp of 0.2 us with EN high, 5.5 output periods, FFT over the last one, SFDR threshold from the parameter sfdr_min_dbc | sfdr_dbc, sfdr_pass, thd_db, hd2_dbc to hd9_dbc, dc_mv, amplitude_vpp, settling_db |
| bias_startup | supply ramp of 1 ms with the clock stopped, then an operating point with the supply up | x_final_v, x_operating_v, current_share |
| power_cycle | supply ramp of 0.2 us with EN tied to VDD and a clock that swings to VDD, supply down in 0.1 us at 2 us, off for 10 us and back in 0.2 us, seven output periods, FFT over the last two | as tone |
| bias_loop | the command `benches/bias_loop.py`: operating point with the clock and EN held low, then two ac runs of the bias loop opened at the amplifier's gate (MAMP), one with a voltage and one with a current injected there | dc_gain_db, unity_mhz, phase_margin_deg, phase_crossing_mhz, gain_margin_db |

The tone, startup and mc decks write an ascii raw file, and `benches/fft.py`, their post script, prints the figures. It samples the last whole periods of the run at t0 + n x 2 ns (250 samples a period) and calls `cinch_tone.model.fft`, so no CACE is involved. The startup window starts where EN crosses half its final level. The bias start-up bench measures the voltage on the bias resistor (net X of the bias cell), whose ratio is the ratio of the bias currents.

On SG13G2 the sign-off configuration gives every simulation `rshunt=1e11 method=gear abstol=1e-13`. Without options, ngspice stopped on "timestep too small" at the counter's inner node Q1B in 4 of the 40 mc samples and in the bias start-up run (run SG1), each time while the supply was low or an edge passed. 100 Gohm from every node to ground and Gear integration cleared those runs, but one fault run then stopped the same way (run SG4). With the current tolerance tightened from 1 pA to 0.1 pA as well, the decks of the six runs that had stopped, run again from their run folders with these options outside signoff, all complete, and so does every run of run SG5. The first two options move the tone at tt by 0.0004 dB in THD and 0.003% in amplitude against a run without them.

## Running the benches

You run every bench at every corner, the Monte Carlo samples and the faults with one command:

```
make all
signoff run signoff/tonegen_sky130.toml
python -m cinch_tone.characterise.tables build/signoff/tonegen_sky130 design/sky130.toml
signoff run signoff/tonegen_sg13g2.toml
python -m cinch_tone.characterise.tables build/signoff/tonegen_sg13g2 design/sg13g2.toml
```

The last command prints what it read and then the corner, yield and time tables of this page. It reads these files:

| file | what it reads |
|---|---|
| `report.json` of the run folder | the configuration, whose name tonegen_<kit> gives the kit, the verdict and the status of the spec check |
| the run folder's name | the kit again, when the folder is named tonegen_<kit> |
| the design file | its kit and its predictions |
| `signoff/tonegen_<kit>.limits.toml` | the samples of the sfdr_yield row, which the mc runs must number |
| `run.sp` and `run.log` of each run | the simulated time of the deck, and the elapsed time that ngspice prints |
| `post.log` of each run | the figures of the post script |
| `spec/values.csv` | the netlist, schematic or extracted, which picks the tool's prediction table |

It refuses the run folder when report.json is missing or garbled, when the folder and report.json name different kits, when the design file is of another kit, when the mc runs are fewer or more than the row's samples, when a run's log holds no elapsed time, and when values.csv names no netlist or more than one. ngspice prints no time at the end of a `.control` section, so each bench ends its section with `rusage`, which prints `Total elapsed time (seconds)`, counted from ngspice's start. The times stay in the logs when you copy the run folder without its file times.

## Settled windows

A window that opens while the bias is still rising reads its drift as low harmonics. The post script therefore prints `settling_db` for every window, the change of the fundamental from the period before the window to the window's last period (for the startup bench, from the eleventh period after EN to the twelfth). The rows tone_settled, startup_settled and mc_settled of both sign-off configurations hold it within ±0.01 dB at every corner and in every Monte Carlo sample. In run ST1, a settling study that ran the decks of run K1 again at longer lengths with the earlier 0.5 um start-up pull-down of the bias, the bias reached 90% of its current about 0.5 us after the 0.2 us ramp at tt and 0.9 us at ss_hot, and the output filter then needed about 0.7 us more. The tone bench therefore runs seven periods and the mc bench 5.5.

| window | run K1 (tone 5 periods, mc 3.5) | run K3 (tone 7 periods, mc 5.5) |
|---|---|---|
| tone at tt | fails (0.0138 dB) | +0.00034 dB |
| tone at ss_hot | fails (0.735 dB) | +0.00021 dB |
| tone at ff_cold | fails (0.357 dB) | -0.00009 dB |
| mc, farthest of 40 samples | 40 of 40 fail (0.075 to 0.709 dB) | -0.00135 dB |
| startup at every corner | | under 0.00001 dB |

The run K1 column gives the magnitudes that run ST1 computed with the same figure on run K1's decks. From run K1 to run K3, HD3 at ss_hot falls from -65.83 to -70.06 dBc and HD2 from -65.09 to -90.13 dBc, and the SFDR sigma of the 40 samples from 0.080 to 0.011 dB.

In the mc bench EN rises with VDD, so the counter is never reset and starts in whatever state the supply ramp and each sample's mismatch leave it. The bench does this on purpose, because it exercises the counter's recovery from an illegal state and the bias start-up in every sample. The first stage returns every illegal state to the count within ten clocks (0.5 us, run C1 of the sizing guide), which is before the bias settles at about 0.9 us, so the window from 2.45 us does not depend on the start state. In run ST1 one of four mc samples started in an illegal state and was counting by 0.445 us.

## Results at the corners

### SKY130

Run K3 is `signoff run signoff/tonegen_sky130.toml` on the schematic of tonegen, with the sizes of run Z7 of the sizing guide that `design/sky130.toml` holds and the 0.48 um start-up pull-down of the bias, on 8 cores, in 7 min 4 s. Run K2, the same with a 0.5 um pull-down, gave the same figures within 0.1 dB and 0.0001 Vpp. The figures below were printed by `python -m cinch_tone.characterise.tables` from its run folder. Each figure stands beside the tool's prediction for the schematic in `design/sky130.toml`, `[prediction.<corner>.schematic]`, which leaves out the wiring allowances of the extracted netlist. The supply current stands beside `[prediction.<corner>] supply_ma`, which counts the digital part as 1 pF switched at 20 MHz, an allowance that is about 30 uA too high.

| quantity | unit | limit | tt | tt tool | ss_hot | ss_hot tool | ff_cold | ff_cold tool |
|---|---|---|---|---|---|---|---|---|---|
| HD2 | dBc | | -85.98 | | -90.13 | | -89.91 | |
| HD3 | dBc | | -68.16 | -67.99 | -70.06 | -69.72 | -66.03 | -66.03 |
| HD5 | dBc | | -110.74 | floor | -119.30 | floor | -113.60 | floor |
| HD7 | dBc | | -89.08 | -88.83 | -90.55 | -91.00 | -86.20 | -86.25 |
| HD9 | dBc | | -49.22 | -49.22 | -51.35 | -51.34 | -46.64 | -46.64 |
| THD | dB | -45 or lower | -49.17 | -49.16 | -51.29 | -51.28 | -46.59 | -46.59 |
| amplitude | Vpp | 0.2 to 0.6 | 0.3645 | 0.3645 | 0.2682 | 0.2682 | 0.4603 | 0.4603 |
| supply current | mA | 1 or lower | 0.0857 | 0.1179 | 0.0677 | 0.0963 | 0.1070 | 0.1424 |
| settling of the window | dB | ±0.01 | +0.00034 | | +0.00021 | | -0.00009 | |
| start-up | periods | 10 or fewer | 1 | | 0 | | 1 | |
| settling of the start-up window | dB | ±0.01 | +0.00000 | | -0.00000 | | +0.00000 | |

Every row is met on the schematic. The stretch goal of -55 dB THD is missed at every corner, because HD9 from the filter sets THD. The amplitude agrees with the tool within 0.05% and HD9 within 0.01 dB at every corner, since the tool now models each resistor's body capacitance as the kit draws it and starts its runs from the kit's own ngspice start-up file. In run K1 the amplitude read 2.2 to 2.5% above the tool, because the tool's amplitude then carried the wiring allowances of the extracted netlist, which the schematic does not have, and left out the resistor bodies. `tests/test_benches.py` holds the amplitude within 0.5% of the tool at every corner.

At tt the first period after EN reads about 0.5 Vpp against 0.36 Vpp at the end, so start-up counts one period. While EN is low, all current is steered to one side, and the first period carries that step.

### IHP SG13G2

Run SG5 is `signoff run signoff/tonegen_sg13g2.toml` on the schematic of tonegen, with the sizes of run Z9 of the sizing guide that `design/sg13g2.toml` holds, on 8 cores, in 12 min 52 s with its faults. Its spec check took 650 s and its faults 120 s. The figures stand beside `[prediction.<corner>.schematic]` of `design/sg13g2.toml`, and were printed by `python -m cinch_tone.characterise.tables` from its run folder.

| quantity | unit | limit | tt | tt tool | ss_hot | ss_hot tool | ff_cold | ff_cold tool |
|---|---|---|---|---|---|---|---|---|
| HD2 | dBc | | -84.60 | | -81.12 | | -88.64 | |
| HD3 | dBc | | -73.71 | -73.81 | -74.13 | -74.57 | -73.49 | -73.00 |
| HD5 | dBc | | -120.06 | floor | -111.48 | floor | -120.79 | floor |
| HD7 | dBc | | -93.32 | -94.44 | -93.38 | -95.53 | -92.12 | -93.19 |
| HD9 | dBc | | -48.32 | -48.32 | -49.82 | -49.83 | -46.57 | -46.58 |
| THD | dB | -45 or lower | -48.31 | -48.31 | -49.80 | -49.81 | -46.57 | -46.57 |
| amplitude | Vpp | 0.2 to 0.6 | 0.3614 | 0.3617 | 0.2832 | 0.2835 | 0.4120 | 0.4124 |
| supply current | mA | 1 or lower | 0.0727 | 0.0955 | 0.0587 | 0.0793 | 0.0820 | 0.1071 |
| settling of the window | dB | ±0.01 | +0.00002 | | -0.00017 | | -0.00009 | |
| start-up | periods | 10 or fewer | 1 | | 1 | | 1 | |
| settling of the start-up window | dB | ±0.01 | -0.00000 | | -0.00000 | | +0.00000 | |

Every row is met on the schematic, and the stretch goal of -55 dB THD is missed at every corner, as on SKY130. The amplitude agrees with the tool within 0.11% and HD9 within 0.01 dB at every corner, HD3 within 0.5 dB. The tool's amplitude carries the drawn bias cell's operating point, whose groups run 5.5% below their sized current at tt. In run SG2, with a single shifter finger in the bias cell, HD3 read -70.58 dBc at tt, 3.2 dB above the tool, because the tails' kicks moved the soft VBIAS (design review row V2). The supply current stands below the tool's by the same 1 pF allowance as on SKY130.

## After extraction on SKY130

The SKY130 configuration names the layout of tonegen, so signoff simulates every bench on its extracted netlist (devices and wiring capacitance as Magic extracts them). Run L1 is `signoff run signoff/tonegen_sky130.toml -j 4` on commit 74e20e4, which shared the machine with a CI run. Every specification row is met after extraction, with the layout area at 46,342 um2 against 50,000 um2. The tool's column is its prediction with the extracted wiring allowances (0.25 pF at each load node, 0.10 pF at each output) from `design/sky130.toml`, and the schematic column is run K3.

| quantity | tt schematic | tt extracted | tt tool | ss_hot schematic | ss_hot extracted | ss_hot tool | ff_cold schematic | ff_cold extracted | ff_cold tool |
|---|---|---|---|---|---|---|---|---|---|
| THD dB (limit -45) | -49.17 | -49.41 | -49.71 | -51.29 | -51.55 | -51.74 | -46.59 | -46.94 | -47.23 |
| HD2 dBc | -85.98 | -74.58 | | -90.13 | -79.84 | | -89.91 | -77.36 | |
| HD3 dBc | -68.16 | -67.01 | -68.40 | -70.06 | -69.44 | -70.09 | -66.03 | -66.94 | -66.48 |
| HD9 dBc | -49.22 | -49.50 | -49.77 | -51.35 | -51.63 | -51.81 | -46.64 | -46.99 | -47.28 |
| amplitude Vpp (0.2 to 0.6) | 0.3645 | 0.3558 | 0.3487 | 0.2682 | 0.2608 | 0.2545 | 0.4603 | 0.4513 | 0.4439 |
| supply mA (limit 1) | 0.0857 | 0.0960 | 0.1179 | 0.0677 | 0.0769 | 0.0963 | 0.1070 | 0.1182 | 0.1424 |
| start-up periods (limit 10) | 1 | 1 | | 0 | 1 | | 1 | 1 | |
| window settling dB | +0.00034 | -0.00009 | | +0.00021 | +0.00105 | | -0.00009 | -0.00003 | |

Run L2, on the bias cell of the section Power cycle and bias loop, gives every extracted figure of this table again to the printed digit, but HD2 at ss_hot (-79.80 dBc) and the window settling at ss_hot (+0.00046 dB), with the layout area at 46,833 um2. The extracted amplitude lies 2.0 to 2.8% below the schematic's and 1.7 to 2.5% above the tool's. The extracted load nodes carry 0.237 and 0.238 pF each (53 and 54 fF to VSS and twice the 92 fF between OP and ON, most of it inside the filter), a little under the tool's 0.25 pF, and the outputs 0.016 pF against its 0.10 pF, so the tool's allowances are too large at the outputs. They are not corrected yet (row cinch:sizing:sky130:wiring_allowance of `signoff/pending`). HD2 rises by 10 to 13 dB against the schematic, because the layout is not exactly symmetric, and stays at least 25 dB under HD9. The supply current rises by 10 to 14% with the wiring that the counter and the drivers charge.

Monte Carlo after extraction (run L1, 40 samples at tt and 1.62 V): 40 of 40 pass, SFDR mean 49.54 dBc and least 49.42 dBc, window settling -0.0029 to +0.0065 dB. The bias start-up share is 1.000. The third_units fault reads THD of -32.01, -33.66 and -30.14 dB and is caught by spec:thd. In run L1 the skip_retiming patch still moved only the schematic, so its extracted tone kept THD at -49.41 dB at tt and the fault was not caught; the patch now moves the top cell's routing too, and run F1 catches it (see Faults).

| part of run L1 | time |
|---|---|
| drc of eight cells | 16 s |
| lvs of eight cells | 5 s |
| pex of eight cells | 5 s |
| spec (every bench at every corner and sample) | 1062 s |
| faults (two, with their rebuilds) | 381 s |
| whole run | 1444 s |

| bench on the extracted netlist (run L1) | runs | mean a run | longest | core-seconds | against run K3 |
|---|---|---|---|---|---|
| tone | 3 | 79 s | 93 s | 238 | 1.03 |
| startup | 3 | 266 s | 288 s | 799 | 3.41 |
| mc | 40 | 68 s | 95 s | 2705 | 1.30 |
| bias_startup | 1 | 19 s | 19 s | 19 | 2.38 |

## Monte Carlo yield

The mc bench runs 40 mismatch samples at tt and 0.9 times the nominal supply (1.62 V on SKY130, 1.08 V on SG13G2), with seeds that signoff fixes, and a sample passes at an SFDR of 40 dBc or more. The tool's yield is its own Monte Carlo of 1000 samples of the same criterion.

| kit | source | passed | yield | 95% interval | SFDR mean | SFDR sigma | SFDR least | settling, farthest |
|---|---|---|---|---|---|---|---|---|
| SKY130 | run K3 | 40 of 40 | 100% | 91.2 to 100% | 49.21 dBc | 0.011 dB | 49.19 dBc | -0.00135 dB |
| SKY130 | tool | 1000 of 1000 | 100% | 99.6 to 100% | | | | |
| IHP SG13G2 | run SG5 | 40 of 40 | 100% | 91.2 to 100% | 48.33 dBc | 0.008 dB | 48.31 dBc | +0.00107 dB |
| IHP SG13G2 | tool | 1000 of 1000 | 100% | 99.6 to 100% | | | | |

On both kits the tool's yield lies inside the interval of the simulated one. SFDR is set by HD9 in every sample, so the spread of SFDR says little about mismatch. The study of predicted against simulated yield, with the spread of each harmonic, is not run yet.

The schematic is simulated from `build/<kit>/sim/tonegen.spice`, the netlist that keeps each grouped device's `mult`. The kit scales each device's mismatch by 1/sqrt(W L mult), and the LVS netlist gives only `m`, so a group of 5 or 8 units drawn from it carries the mismatch of a single unit.

## Bias start-up

The bias start-up row (design review case S1) runs at the ss process, -40 °C and 0.9 times the nominal supply, with the passives of the ss_hot corner, and must reach 0.95 of the operating point's bias current. Run K3 gives a share of 1.000 on SKY130 at 1.62 V (X at 0.748 V at the end of the ramp and at the operating point), and run SG5 a share of 1.000 on SG13G2 at 1.08 V.

## Power cycle and bias loop

A chip is switched off and on again in normal use. The power_cycle bench powers tonegen up, lets the tone run, takes the supply down for 10 us and brings it back, and then judges the tone after the return like the tone bench does. The clock swings between VSS and VDD, so it stops with the supply, and EN is tied to VDD. The rows power_cycle_thd, power_cycle_amplitude and power_cycle_settled of `signoff/tonegen_sky130.toml` hold THD, amplitude and settling at -40 °C and 1.98 V, the coldest temperature and highest supply of the corners, with the tt, ss and ff processes and the passives that each corner pairs with them.

The bias_loop bench reads the bias loop's gain margin beside its phase margin. It opens the loop at the gate of the amplifier MAMP, in a copy of the netlist that signoff hands it (the extracted top cell on SKY130, the schematic on SG13G2), so the adder, the filter and the wiring stay on VBIAS. Two ac runs inject a voltage in series with the gate and a current into the node that drives it, and `cinch_tone.model.loop` combines them into the return ratio by Middlebrook's double injection, which counts the gate's own load. It reports the least margin over every 0 dB crossing and every crossing of -180°. The rows bias_gain_margin and bias_phase_margin hold at least 10 dB and 45° at the three corners, the rows ending in _cold at -40 °C and the highest supply with the tt and ss processes, and the rows ending in _mismatch in each of 20 mismatch samples at -40 °C and the highest supply with every process.

The bias loop is compensated by the Miller capacitor with its zero resistor and by CAMP, two MiM squares from the amplifier's gate to VSS, which hold the loop gain down above the Miller zero, where the mirror output MP1 feeds the gate node directly (see the sizing guide, How it chooses, step 3, and Transistor checks). Run L2 is `signoff run signoff/tonegen_sky130.toml -j 8` on the extracted SKY130 tonegen with this bias cell, and run SG6 is `signoff run signoff/tonegen_sg13g2.toml -j 7` on the SG13G2 schematic.

| row | limit | tt | ss | ff | mismatch, least | run |
|---|---|---|---|---|---|---|
| SKY130 power_cycle_thd, -40 °C, 1.98 V | at most -45 dB | -49.22 dB | -50.85 dB | -46.93 dB | | L2 |
| SKY130 power_cycle_amplitude, -40 °C, 1.98 V | 0.2 to 0.6 Vpp | 0.3811 Vpp | 0.3197 Vpp | 0.4513 Vpp | | L2 |
| SKY130 power_cycle_settled, -40 °C, 1.98 V | ±0.01 dB | under 0.00001 dB | under 0.00001 dB | under 0.00001 dB | | L2 |
| SKY130 bias gain margin at the corners | at least 10 dB | 13.79 dB | 14.25 dB | 12.25 dB | | L2 |
| SKY130 bias gain margin, -40 °C, 1.98 V | at least 10 dB | 12.66 dB | 13.06 dB | 12.25 dB | 12.09 dB | L2 |
| SKY130 bias phase margin at the corners | at least 45° | 63.1° | 61.4° | 63.5° | | L2 |
| SKY130 bias phase margin, -40 °C, 1.98 V | at least 45° | 66.4° | 69.1° | 63.5° | 61.8° | L2 |
| SG13G2 bias gain margin at the corners | at least 10 dB | 10.55 dB | 10.56 dB | 8.03 dB | | SG6 |
| SG13G2 bias gain margin, -40 °C, 1.32 V | at least 10 dB | 8.17 dB | 8.17 dB | 8.03 dB | 7.86 dB | SG6 |
| SG13G2 bias phase margin at the corners | at least 45° | 63.4° | 61.0° | 61.7° | | SG6 |
| SG13G2 bias phase margin, -40 °C, 1.32 V | at least 45° | 66.6° | 69.7° | 61.7° | 61.3° | SG6 |

After the power cycle the SKY130 tone equals the tone bench's at ff_cold to 0.01 dB in THD, because the ff_cold corner already sits at -40 °C and 1.98 V. The SKY130 margins hold at the three corners, at -40 °C and 1.98 V with each process, and in every mismatch sample there. The SG13G2 gain margin misses 10 dB at ff_cold and at -40 °C, and those three rows stand in `signoff/pending` with what was tried. Larger CAMP squares there kept more gain margin, but the bias then settled too slowly after a fast supply ramp at ss_hot. In run L2 the three power-cycle runs took 192 to 218 s each and the 65 bias_loop runs 3.8 s each, 868 core-seconds in all, and the whole spec check 553 s on 8 cores; in run SG6 the 65 bias_loop runs took 1.8 s each. The power_cycle rows stand in the SKY130 configuration only. Run P3 ran the same bench once on the SG13G2 schematic, at -40 °C and 1.32 V with each process, with `signoff sim` and a copy of the configuration that names the bench: THD -48.21, -49.54 and -46.57 dB and 0.4024, 0.3896 and 0.4120 Vpp with tt, ss and ff, each window settled within 0.00001 dB.

## Faults

Each fault is planted in a copy of the project, built again, and must make one item of the sign-off fail. A fault of a specification row runs the tone bench at the three corners. On SKY130 the benches run on the extracted netlist of the top cell, so a fault in the wiring between the cells must change the layout as well as the schematic. `tests/faults/make_third_units.py` writes both third_units patches from the committed design files.

| kit | fault | what it plants | figure | caught by |
|---|---|---|---|---|
| SKY130 | third_units | `tests/faults/third_units.patch` gives the second group 3 of its 8 units, and the build draws the adder again | THD -33.66 to -30.14 dB (run F1) | spec:thd |
| SKY130 | skip_retiming | `tests/faults/skip_retiming.patch` feeds phase 3's driver from Q3, the D input of its retiming flop, in the schematic and in the top cell, where the driver's track starts at the retimer's D3 pin | THD -27.86 to -24.32 dB (run F1) | spec:thd |
| SKY130 | open_leg_lvs | `layout/cut_open_leg.py` removes the top-cell wire from the adder's OP to the filter's OP in the built GDS | OP of the adder and of the filter on two nets (run F1) | lvs |
| SKY130 | open_leg_amplitude | the same cut as open_leg_lvs | 0.1238 to 0.2232 Vpp (run F1) | spec:amplitude |
| IHP SG13G2 | third_units | `tests/faults/third_units_sg13g2.patch` gives the second group 5 of its 13 units | THD -32.66 to -30.18 dB (run SG5) | spec:thd |
| IHP SG13G2 | skip_retiming | `tests/faults/skip_retiming_sg13g2.patch`, the same change in the SG13G2 tonegen schematic | THD -26.44 to -23.99 dB (run SG5) | spec:thd |

The skip_retiming patch changes the schematic and `cinch_tone/cells/top_layout.py` alike, so the patched layout still passes LVS and only the tone bench catches the fault. The open-leg faults have no patch. Their build runs `make layout` and then `python3 layout/cut_open_leg.py build/sky130/tonegen.gds`, which finds the OP label in the top cell, follows the top-cell metal and vias under it, and removes that piece with its label when it reaches both the adder's and the filter's instance boxes. The script stops with a message and a non-zero exit when no such piece exists or when more than one does, so a change of the routing cannot leave the fault quietly uncut.

Run F1 is `signoff run signoff/tonegen_sky130.toml --only faults -j 3` on the SKY130 top cell. Against run K3 on the schematic, the THD of third_units and skip_retiming moved by 0.25 dB at most. With the OP leg open, the adder's current reaches the filter on the ON side alone, and the amplitude falls to about half (0.1739 Vpp at tt, 0.1238 Vpp at ss_hot, 0.2232 Vpp at ff_cold). Note that ff_cold stays inside the limits of 0.2 to 0.6 Vpp, so the row is failed by tt and ss_hot.

## CACE datasheets

The datasheets `cace/<kit>/tonegen.yaml` run the same three testbenches under CACE 2.13.0: their CACE forms load the corner file and CACE's netlist of tonegen, and call `benches/fft.py --data` for the figures (see the README, CACE datasheets). Run CA1 is `make cace PYTHON=python3 CACE_JOBS=8` on 8 cores, the kits one after the other, compared with the sign-off runs of both kits made just before it from the same tree, whose figures equal runs K3 and SG5. Run CA2 is `python -m cinch_tone.characterise.cace_run --short`, tone and startup at tt and mc samples 1 and 2, on both kits at once with 4 simulations each, compared with `signoff sim` of the same benches on SKY130 and, on SG13G2, with the sign-off run left in the working tree by the previous change, whose figures equal run SG5.

| kit | run | what CACE ran | CACE's wall time | figures compared | agree | largest difference |
|---|---|---|---|---|---|---|
| SKY130 | CA1 | 3 corners of tone and startup, 40 mc samples | 425 s | 22 | 22 | 0.0004 dB, 0.000% |
| IHP SG13G2 | CA1 | 3 corners of tone and startup, 40 mc samples | 456 s | 22 | 22 | 0.0004 dB, 0.000% |
| SKY130 | CA2 | tt, samples 1 and 2 | 111 s | 22 | 22 | 0.0004 dB, 0.000% |
| IHP SG13G2 | CA2 | tt, samples 1 and 2 | 136 s | 22 | 22 | 0.0004 dB, 0.000% |

`make cace` as a whole took 893 s (14 min 53 s) in run CA1. The differences are the rounding of CACE's summary, which prints three decimals; the decks differ only in where their lines come from. CACE's netlist of tonegen, written by its own xschem run from the sized schematic, equals `build/<kit>/sim/tonegen.spice` line for line without comments on both kits (214 and 134 lines), and the Monte Carlo samples draw the same mismatch as signoff's, because both set the seed with `.option seed=N` after the same model sections. On SG13G2 the mismatch file loads cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib only; a rerun of signoff's deck of sample 1 without its other four model lines gave every figure to the printed digit.

CACE's figures of run CA1, the worst over the corners and the samples as the summary gives them:

| result | limit | SKY130 | IHP SG13G2 |
|---|---|---|---|
| THD | at most -45 dB | -46.591 dB | -46.565 dB |
| HD3, greatest | | -66.033 dBc | -73.489 dBc |
| HD9, greatest | | -46.641 dBc | -46.574 dBc |
| SFDR, least | | 46.641 dBc | 46.574 dBc |
| amplitude | 200 to 600 mV | 268.209 to 460.262 mV | 283.193 to 411.991 mV |
| supply current, greatest | at most 1000 uA | 106.958 uA | 82.014 uA |
| start-up, greatest | at most 10 periods | 1 | 1 |
| share of samples with SFDR of 40 dBc or more | at least 0.9 | 1.0 | 1.0 |
| SFDR over the samples, least | | 49.188 dBc | 48.314 dBc |

Every row passes in CACE, as in signoff, on the schematic.

## Bench times

These are the elapsed times that ngspice printed in runs K3 and SG5, each run on one core with eight runs in parallel.

| bench | runs | simulated | SKY130 mean a run | SKY130 core-seconds | SG13G2 mean a run | SG13G2 longest | SG13G2 core-seconds | SG13G2 / SKY130 |
|---|---|---|---|---|---|---|---|---|
| tone | 3 | 3.7 us | 77 s | 230 | 104 s | 106 s | 313 | 1.36 |
| startup | 3 | 7.01 us | 78 s | 234 | 194 s | 204 s | 582 | 2.49 |
| mc | 40 | 2.95 us | 52 s | 2079 | 85 s | 92 s | 3408 | 1.64 |
| bias_startup | 1 | 1.1 ms | 8 s | 8 | 14 s | 14 s | 14 | 1.75 |
| all | 47 | | | 2551 | | | 4317 | 1.69 |

Run K1, at the old lengths, took 148, 281, 1435 and 7 core-seconds for the SKY130 benches. The SG13G2 benches of run SG2, which shared the machine with other runs, took 515, 641, 4947 and 26 core-seconds, so the slowdown you see depends on the load as much as on the PSP models.

## CI time

Run CI2 is `.ci/run` on a clean clone of commit 6604a3f with an empty HOME, pinned to two cores (`taskset -c 0,1`), while run CI6 ran the same clone's twin on the other six cores. Run CI7 is `.ci/run` on a clean clone of commit b904274, with both kits' schematic benches, on all eight cores. Run CI8 is the same on commit 94ada0b, which adds the short CACE form of both kits. All four ended with status 0. The step times are read from the lines that `.ci/run` prints.

| step | run CI2, two cores | run CI6, six cores | run CI7, eight cores | run CI8, eight cores |
|---|---|---|---|
| install and unit tests | 163 s | 164 s | 250 s | 280 s |
| build of every netlist and layout | 8 s | 9 s | 21 s | 20 s |
| built tests | 593 s | 465 s | 789 s | 932 s |
| sign-off of SKY130, with its benches and faults | 1203 s | 562 s | 497 s | 588 s |
| sign-off of SG13G2 | 18 s | 19 s | 665 s, with its benches and faults | 673 s, with its benches and faults |
| short CACE form of both kits (`make -j2 cace-short`) | | | | 161 s |
| whole run | 1985 s (33 min 5 s) | 1219 s (20 min 19 s) | 2222 s (37 min 2 s) | 2654 s (44 min 14 s) |

The two-core run stayed inside the 60 minutes that CI allows with the SKY130 schematic benches and the SG13G2 adder. The SG13G2 benches now add 4317 core-seconds (run SG5), and its two faults about 620 more, which is about 41 minutes on two cores, so `.ci/run` would take about 80 minutes there, past the limit. The row cinch:ci:two_core_budget of `signoff/pending` holds this estimate. It was not measured on two cores after the SG13G2 benches were added. In run CI7 the SG13G2 benches took 3516 core-seconds and the SKY130 benches 2962, and every figure of both sign-offs equalled runs K3 and SG5 to the printed digit. In run CI8 the figures of both sign-offs again equalled runs K3 and SG5, and the short CACE form agreed with them in 22 of 22 figures on each kit (CACE ran 107 s on SKY130 and 152 s on SG13G2, the two at once).
