# Pelgrom coefficients of both kits

The `pelgrom` subcommand measures device mismatch with the project's own ngspice Monte Carlo, fits Pelgrom coefficients for the NMOS, PMOS and load resistor of a kit, and writes them to `cinch_tone/kits/<kit>.toml`. The yield model and the sizing step read them from there. This guide tells you how to run it, how the figures are extracted, what they are on SKY130 and IHP SG13G2, and where the area law does not describe the kit models well.

## Running it

You run one kit at a time, with `PDK_ROOT` pointing at the kits:

```
PDK_ROOT=/opt/pdk cinch-tone pelgrom --kit sky130
PDK_ROOT=/opt/pdk cinch-tone pelgrom --kit sg13g2
```

Each run writes the coefficients to `cinch_tone/kits/<kit>.toml`, whose first line names the command that wrote it, the sigma of every geometry to `tests/cases/pelgrom_<kit>.csv`, and the direct Monte Carlo of the unit source to `tests/cases/pelgrom_check_<kit>.csv`. The run folders go to `build/pelgrom/<kit>/`, one folder for each ngspice run, with its deck, log and raw file. You can set the number of pairs per geometry with `--pairs` (1000 by default), the seed of the first ngspice run with `--seed` (1 by default; each further run takes the next seed) and the number of parallel runs with `--jobs` (at most the number of cores). A run with an unknown kit, a missing kit file, a missing ngspice or an output that cannot be parsed stops with a plain message and a non-zero exit.

## How the figures are made

Each geometry is simulated as 1000 pairs of identical devices, split into four decks of 250 pairs with a seed each. Each deck loads the kit's mismatch models, which are `sky130.lib.spice` section `tt_mm` on SKY130 and `cornerMOSlv.lib` section `mos_tt_mismatch` with `cornerRES.lib` section `res_typ_mismatch` on SG13G2. Every deck folder also holds a copy of the kit's own ngspice start-up file. On SKY130 it sets `ngbehavior=hsa`, the compatibility mode that the sign-off and the kit's own set-up use, and on SG13G2 it loads the PSP and resistor OSDI models. Both kits draw their mismatch once for each device instance when the netlist is expanded, so every device in one deck gets its own draw. ngspice parses the netlist once, under a seed that changes from run to run, before the control block runs, so each deck calls `setseed` and then `reset`, which expands the netlist again under the fixed seed. A rerun with the same seeds therefore gives the same numbers. Each ngspice run uses one thread.

| quantity | extraction |
|---|---|
| VT | gate voltage at which a device carries 100 nA x W/L, with VDS at half the supply (0.9 V on SKY130, 0.6 V on SG13G2) |
| beta | drain current at VT + 0.3 V of the same device, at the same VDS, so a pure VT shift leaves it unchanged |
| R | resistance at 0.1 V across the resistor |
| sigma | standard deviation over the 1000 pairs of the difference within a pair: dVT in mV, d(ln beta) and d(ln R) in % |

The gate is swept in 10 mV steps, and VT and the current at VT + 0.3 V are read by cubic interpolation of ln I. The fit is sigma = A / sqrt(W L), with W and L drawn in um, and it weights the relative residual of each geometry equally. A is the coefficient of the difference within a pair, the usual Pelgrom convention. For the sigma of one device against its nominal value, you divide by sqrt(2).

## Runs

| run | command | pairs per geometry | ngspice runs | seeds | wall time | CPU time |
|---|---|---|---|---|---|---|
| S1 | `cinch-tone pelgrom --kit sky130 --pairs 1000 --seed 1` | 1000 | 80 | 1 to 80 | 170 s on 8 cores | 21 min |
| S2 | `cinch-tone pelgrom --kit sky130 --pairs 1000 --seed 1 --jobs 4` | 1000 | 80 | 1 to 80 | 433 s with 4 parallel runs | not recorded |
| G1 | `cinch-tone pelgrom --kit sg13g2 --pairs 1000 --seed 1` | 1000 | 80 | 1 to 80 | 36 s on 8 cores | 4 min |

Run S1 ran without the SKY130 kit's own start-up file, and run S2, which starts from it, replaces all of its figures. Under `ngbehavior=hsa` a device whose W or L lies exactly on a model bin edge takes the other bin, so the SKY130 transistor figures move slightly, while the resistor figures stay the same. Run S2 shared the machine with other jobs, so you should not compare its wall time with that of the other runs.

## Fitted coefficients

| kit | device | A_VT mV um | A_beta % um | A_R % um | worst residual | geometries | run |
|---|---|---|---|---|---|---|---|
| SKY130 | sky130_fd_pr__nfet_01v8 | 5.88 | 0.023 | | VT +64.3% | 6 | S2 |
| SKY130 | sky130_fd_pr__pfet_01v8 | 8.43 | 0.043 | | VT +5.1% | 6 | S2 |
| SKY130 | sky130_fd_pr__res_high_po (0.35 and 0.69 um wide) | | | 3.40 | +10.5% | 6 | S2 |
| SG13G2 | sg13_lv_nmos | 5.55 | 0.67 | | beta -6.7% | 6 | G1 |
| SG13G2 | sg13_lv_pmos | 3.11 | 0.55 | | beta -12.3% | 6 | G1 |
| SG13G2 | rppd | | | 2.45 | +16.6% | 6 | G1 |

The SG13G2 VT coefficients of run G1 match the kit's own per-device values times sqrt(2) (3.9 and 2.2 mV um give 5.52 and 3.11 mV um). The SKY130 PMOS coefficient of run S2 matches the kit's own per-device value of 5.856 mV um times sqrt(2), 8.28 mV um, within 1.8%.

## Residuals

The residual is the measured sigma over the fitted law, minus one.

| run | device | W um | L um | sigma dVT mV | residual | sigma dbeta/beta % | residual | seeds |
|---|---|---|---|---|---|---|---|---|
| S2 | nfet_01v8 | 0.5 | 0.5 | 19.330 | +64.3% | 0.0304 | -34.1% | 1-4 |
| S2 | nfet_01v8 | 1 | 0.5 | 10.209 | +22.8% | 0.0283 | -13.3% | 5-8 |
| S2 | nfet_01v8 | 1 | 1 | 6.511 | +10.7% | 0.0486 | +110.5% | 9-12 |
| S2 | nfet_01v8 | 4 | 1 | 2.653 | -9.8% | 0.0230 | +99.1% | 13-16 |
| S2 | nfet_01v8 | 2 | 2 | 2.690 | -8.5% | 0.0295 | +155.4% | 17-20 |
| S2 | nfet_01v8 | 5 | 5 | 0.972 | -17.4% | 0.0133 | +188.3% | 21-24 |
| S2 | pfet_01v8 | 0.5 | 0.5 | 16.843 | -0.2% | 0.0515 | -39.5% | 29-32 |
| S2 | pfet_01v8 | 1 | 0.5 | 11.326 | -5.0% | 0.0717 | +19.0% | 33-36 |
| S2 | pfet_01v8 | 1 | 1 | 8.596 | +1.9% | 0.0810 | +90.4% | 37-40 |
| S2 | pfet_01v8 | 4 | 1 | 4.093 | -2.9% | 0.0458 | +115.4% | 41-44 |
| S2 | pfet_01v8 | 2 | 2 | 4.324 | +2.5% | 0.0539 | +153.3% | 45-48 |
| S2 | pfet_01v8 | 5 | 5 | 1.773 | +5.1% | 0.0286 | +235.6% | 49-52 |
| G1 | sg13_lv_nmos | 0.5 | 0.5 | 11.108 | +0.1% | 1.3384 | -0.4% | 1-4 |
| G1 | sg13_lv_nmos | 1 | 0.5 | 7.948 | +1.3% | 0.8866 | -6.7% | 5-8 |
| G1 | sg13_lv_nmos | 1 | 1 | 5.462 | -1.6% | 0.6904 | +2.8% | 9-12 |
| G1 | sg13_lv_nmos | 4 | 1 | 2.702 | -2.6% | 0.3399 | +1.2% | 13-16 |
| G1 | sg13_lv_nmos | 2 | 2 | 2.854 | +2.9% | 0.3485 | +3.7% | 17-20 |
| G1 | sg13_lv_nmos | 5 | 5 | 1.114 | +0.4% | 0.1355 | +0.8% | 21-24 |
| G1 | sg13_lv_pmos | 0.5 | 0.5 | 6.109 | -1.7% | 1.0854 | -0.6% | 29-32 |
| G1 | sg13_lv_pmos | 1 | 0.5 | 4.347 | -1.1% | 0.6773 | -12.3% | 33-36 |
| G1 | sg13_lv_pmos | 1 | 1 | 3.146 | +1.3% | 0.5522 | +1.2% | 37-40 |
| G1 | sg13_lv_pmos | 4 | 1 | 1.639 | +5.5% | 0.2911 | +6.7% | 41-44 |
| G1 | sg13_lv_pmos | 2 | 2 | 1.543 | -0.7% | 0.2813 | +3.1% | 45-48 |
| G1 | sg13_lv_pmos | 5 | 5 | 0.606 | -2.5% | 0.1176 | +7.7% | 49-52 |

| run | device | W um | L um | sigma dR/R % | residual | seeds |
|---|---|---|---|---|---|---|
| S2 | res_high_po | 0.35 | 2 | 4.368 | +7.6% | 57-60 |
| S2 | res_high_po | 0.35 | 5 | 2.557 | -0.4% | 61-64 |
| S2 | res_high_po | 0.35 | 20 | 1.250 | -2.6% | 65-68 |
| S2 | res_high_po | 0.69 | 5 | 2.021 | +10.5% | 69-72 |
| S2 | res_high_po | 0.69 | 20 | 0.889 | -2.7% | 73-76 |
| S2 | res_high_po | 0.69 | 50 | 0.533 | -7.8% | 77-80 |
| G1 | rppd | 0.5 | 2 | 2.684 | +9.7% | 57-60 |
| G1 | rppd | 0.5 | 5 | 1.804 | +16.6% | 61-64 |
| G1 | rppd | 1 | 5 | 1.072 | -2.0% | 65-68 |
| G1 | rppd | 1 | 20 | 0.551 | +0.7% | 69-72 |
| G1 | rppd | 2 | 10 | 0.512 | -6.3% | 73-76 |
| G1 | rppd | 2 | 40 | 0.248 | -9.5% | 77-80 |

With 1000 pairs, a sample sigma lies within -4.2% and +4.6% of the true sigma with 95% confidence, so residuals beyond about 5% come from the models, not from the sample count.

## Check at the unit source

The check takes the unit current source, W 2 um and L 4 um, which no fit uses. It biases 1000 pairs at the gate voltage at which the mean device carries 2.5 uA, and compares the sigma of dI/I within a pair with the prediction from the fitted coefficients, sigma(dI/I)^2 = (gm/I)^2 sigma_VT^2 + sigma_beta^2. The prediction passes when it lies inside the 95% interval of the true sigma given the sample sigma of 1000 pairs (chi-square with 999 degrees of freedom).

| run | device | VGS V | gm/I 1/V | Monte Carlo sigma dI/I % | 95% interval % | predicted % | correlation of dVT and dbeta | seeds | result |
|---|---|---|---|---|---|---|---|---|---|
| S2 | nfet_01v8 | 0.751 | 9.43 | 1.838 | 1.761 to 1.922 | 1.961 | -1.00 | 25-28 | outside |
| S2 | pfet_01v8 | 1.385 | 4.97 | 1.538 | 1.473 to 1.609 | 1.481 | -1.00 | 53-56 | inside |
| G1 | sg13_lv_nmos | 0.375 | 10.44 | 2.118 | 2.029 to 2.215 | 2.061 | -0.11 | 25-28 | inside |
| G1 | sg13_lv_pmos | 0.682 | 5.65 | 0.693 | 0.664 to 0.724 | 0.650 | -0.11 | 53-56 | outside |

Two of the four predictions fall outside the interval, those of the SKY130 NMOS and the SG13G2 PMOS. Their test cases stay in `tests/test_pelgrom.py` as listed misses, each with a row in `signoff/pending`, so that a change which mends one is seen. The SKY130 PMOS prediction lies inside the interval in run S2, so it is no longer a listed miss. The causes are in the kit models, and they are listed below.

## Where the area law falls short

- The SKY130 NMOS model scales its VT mismatch by extra factors in 1/W, 1/L and 1/(W L) on top of 1/sqrt(W L). In run S2 the mismatch of a 0.5 um by 0.5 um device is therefore 64% above the fitted law, and that of a 5 um by 5 um device 17% below it. At the unit source the law predicts 1.96% where the Monte Carlo gives 1.84%, which is 6.7% pessimistic.
- SKY130 models no beta mismatch. The small beta sigma that the extraction finds in run S2 (0.01 to 0.08%) follows VT exactly (correlation -1.00), because the model's mobility falls with the vertical field, which a VT shift changes. You can treat A_beta on SKY130 as zero. In run S2 the cross term that the prediction leaves out raises the SKY130 PMOS sigma by 3.6%, yet the prediction lies inside the interval.
- SG13G2 adds a width variation of 4 nm and a length variation of 2 nm to each device, which does not scale with area. It raises the beta mismatch of wide devices above the law (PMOS +7.7% at 5 um by 5 um in run G1). With the VT and beta cross term, it puts the SG13G2 PMOS prediction 6% below the Monte Carlo.
- The rppd model adds a width variation of 0.01 um, so narrow rppd lies up to 17% above the law at 0.5 um width in run G1. The res_high_po model adds head mismatch that scales with 1/sqrt(W), so in run S2 short res_high_po lies up to 11% above the law and long res_high_po up to 8% below it.

## What it means for the loads

The design review of the plan (finding R1) asks for a load mismatch of 0.5% or less. With the area law, the sigma of dR/R between the two loads reaches 0.5% at W L = (A_R / 0.5%)^2.

| kit | resistor | A_R % um | W L for 0.5% | run |
|---|---|---|---|---|
| SKY130 | res_high_po | 3.40 | 46 um2 | S2 |
| SG13G2 | rppd | 2.45 | 24 um2 | G1 |

For rppd, you should keep the loads at 1 um width or more, where the measured sigma of run G1 lies at most 1% above the law.
