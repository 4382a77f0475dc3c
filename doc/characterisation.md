# Characterisation of the tone generator

The SKY130 generator `tonegen` is characterised by four xschem testbenches under `benches/sky130/`. Each is netlisted into a plain ngspice deck by `make benches`, and `signoff` runs it at the corners of the specification, on the extracted netlist once tonegen has a layout and on its schematic until then. The benches hold only the ideal sources of VDD, CLK and EN and the two 1 pF loads. Every figure on this page comes from the schematic of tonegen, because tonegen has no layout yet.

| bench | run | prints |
|---|---|---|
| tone | supply ramp of 0.2 us with EN high, five output periods, FFT over the last two | thd_db, hd2_dbc to hd9_dbc, sfdr_dbc, dc_mv, amplitude_vpp, idd_ma |
| startup | supply ramp of 0.2 us with EN low, EN rises at 1 us, twelve output periods after it | period1_vpp to period12_vpp, startup_periods |
| mc | supply ramp of 0.2 us with EN high, 3.5 output periods, FFT over the last one, SFDR threshold from the parameter sfdr_min_dbc | sfdr_dbc, sfdr_pass, thd_db, hd2_dbc to hd9_dbc, dc_mv, amplitude_vpp |
| bias_startup | supply ramp of 1 ms with the clock stopped, then an operating point with the supply up | x_final_v, x_operating_v, current_share |

The tone, startup and mc decks write an ascii raw file, and `benches/fft.py`, their post script, prints the figures. It samples the last whole periods of the run at t0 + n x 2 ns (250 samples a period) and calls `cinch_tone.model.fft`, so no CACE is involved. The startup window starts where EN crosses half its final level. The bias start-up bench measures the voltage on the bias resistor (net X of the bias cell), whose ratio is the ratio of the bias currents.

The testbenches use no device of the kit, so the SG13G2 benches can be the same schematics, netlisted against the SG13G2 tonegen symbol.

## Running the benches

You run every bench at every corner, the Monte Carlo samples and the faults with one command:

```
make all
signoff run signoff/tonegen_sky130.toml
python -m cinch_tone.characterise.tables build/signoff/tonegen_sky130 design/sky130.toml
```

The last command prints what it read and then the three tables of this page. It reads these files:

| file | what it reads |
|---|---|
| `report.json` of the run folder | the configuration, whose name tonegen_<kit> gives the kit, the verdict and the status of the spec check |
| the run folder's name | the kit again, when the folder is named tonegen_<kit> |
| the design file | its kit and its predictions |
| `signoff/tonegen_<kit>.limits.toml` | the samples of the sfdr_yield row, which the mc runs must number |
| `run.sp` and `run.log` of each run | the simulated time of the deck, and the elapsed time that ngspice prints |
| `post.log` of each run | the figures of the post script |

It refuses the run folder when report.json is missing or garbled, when the folder and report.json name different kits, when the design file is of another kit, when the mc runs are fewer or more than the row's samples, and when a run's log holds no elapsed time. ngspice prints no time at the end of a `.control` section, so each bench ends its section with `rusage`, which prints `Total elapsed time (seconds)`, counted from ngspice's start. The times stay in the logs when you copy the run folder without its file times.

## Results at the corners

Run K1 is `signoff run signoff/tonegen_sky130.toml` at commit a342206, on 8 cores, in 5 min 53 s. Each figure stands beside the tool's prediction in `design/sky130.toml`. The tool's supply current counts the digital part as 1 pF switched at 20 MHz, an allowance that is about 30 uA too high.

| quantity | unit | limit | tt | tt tool | ss_hot | ss_hot tool | ff_cold | ff_cold tool |
|---|---|---|---|---|---|---|---|---|
| HD3 | dBc | | -67.77 | -68.23 | -65.83 | -69.91 | -65.66 | -66.34 |
| HD9 | dBc | | -49.21 | -49.52 | -51.74 | -51.52 | -46.61 | -47.07 |
| THD | dB | -45 or lower | -49.15 | -49.46 | -51.25 | -51.46 | -46.56 | -47.01 |
| amplitude | Vpp | 0.2 to 0.6 | 0.3567 | 0.3484 | 0.2626 | 0.2563 | 0.4505 | 0.4407 |
| supply current | mA | 1 or lower | 0.0840 | 0.1162 | 0.0663 | 0.0949 | 0.1048 | 0.1402 |
| start-up | periods | 10 or fewer | 1 | | 0 | | 0 | |

Every row is met on the schematic. The stretch goal of -55 dB THD is missed at every corner, because HD9 from the filter sets THD. The amplitude reads 2.2 to 2.5% above the tool at each corner. signoff loads the kit's ngspice start-up file, which sets `ngbehavior=hsa`, and the tool's SKY130 runs do not. Run G1 of the sizing guide, the same schematic and deck at tt without that setting, read 0.3492 Vpp, and its deck read 0.3567 Vpp with the setting added (a scratch run, not kept). The tool's amplitude therefore stands 2.4% low at tt, which `tests/test_benches.py::test_amplitude_against_the_tool` lists as a miss. HD3 at ss_hot lies 4.1 dB above the tool and is still 20 dB under the THD that HD9 sets.

At tt the first period after EN reads 0.50 Vpp against 0.357 Vpp at the end, so start-up counts one period. While EN is low, all current is steered to one side, and the first period carries that step. At ss_hot and ff_cold the first period lies within 1 dB of the last, because the bias is still rising when EN goes high at 1 us.

## Monte Carlo yield

The mc bench runs 40 mismatch samples at tt and 1.62 V, with seeds that signoff fixes, and a sample passes at an SFDR of 40 dBc or more. The tool's yield is its own Monte Carlo of 1000 samples of the same criterion.

| source | passed | yield | 95% interval | SFDR mean | SFDR sigma | SFDR least |
|---|---|---|---|---|---|---|
| run K1 | 40 of 40 | 100% | 91.2 to 100% | 49.23 dBc | 0.080 dB | 49.06 dBc |
| tool | 1000 of 1000 | 100% | 99.6 to 100% | | | |

The tool's yield lies inside the interval of the simulated one. SFDR is set by HD9 in every sample, so the spread of SFDR says little about mismatch. The study of predicted against simulated yield, with the spread of each harmonic, is not run yet.

The schematic is simulated from `build/sky130/sim/tonegen.spice`, the netlist that keeps each grouped device's `mult`. The kit scales each device's mismatch by 1/sqrt(W L mult), and the LVS netlist gives only `m`, so a group of 5 or 8 units drawn from it carries the mismatch of a single unit. An earlier run on the LVS netlist (commit 8981327) gave an SFDR sigma of 0.064 dB against 0.080 dB here, with the same 40 of 40.

## Bias start-up

The bias start-up row (design review case S1) runs at the ss process, -40 °C and 1.62 V, with res and cap high, and must reach 0.95 of the operating point's bias current. Run K1 gives a share of 1.000 (X at 0.746 V at the end of the ramp and at the operating point).

## Faults

Both faults are planted in a copy of the project, built again, and run through the tone bench at the three corners.

| fault | patch | THD in run K1 | caught by |
|---|---|---|---|
| third_units | `tests/faults/third_units.patch` gives the second group 3 of its 8 units | -33.59 to -29.88 dB | spec:thd |
| skip_retiming | `tests/faults/skip_retiming.patch` feeds phase 3's driver from Q3, the D input of its retiming flop | -27.57 to -24.07 dB | spec:thd |

## Bench times

These are the wall times of the runs of K1, each ngspice run on one core with eight runs in parallel, and the first measured line of the CI budget (design review case R7). Run K1 came before the benches printed their elapsed time, so these times were read from the file times of each deck and log.

| bench | runs | simulated | wall time a run, mean | longest | core-seconds |
|---|---|---|---|---|---|
| tone | 3 | 2.7 us | 49 s | 52 s | 148 |
| startup | 3 | 7.01 us | 94 s | 95 s | 281 |
| mc | 40 | 1.95 us | 36 s | 45 s | 1435 |
| bias_startup | 1 | 1.1 ms | 7 s | 7 s | 7 |

The SKY130 sign-off takes about 31 core-minutes, with the mc bench at 24 and the two faults at about 3, against the plan's 52 for the extracted netlist. The schematic runs about 12 s of wall time for each simulated microsecond of the tone and mc benches, under load. The run on two cores is not timed yet.
