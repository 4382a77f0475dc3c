Design review
=============

The plan of the generator was reviewed before any design work, by reviewers who had only the requirements and the plan. Each row below is a fault that a review showed with a failing case, the fix now in the plan, and the test or run that covers it. Where that test or run does not exist yet, the row says so, and the part stands in ``signoff/pending``.

Rows R1 to R12 come from the first review. Rows S1 onwards come from a second review of the plan, which read the plan and the specification without simulating. Rows T1 to T4 come from transistor checks of the sized design: the extracted adder with ideal phases and an ideal ladder, and the bias loop, the switch and the flop alone at the corners. Row T5 comes from the first tone run of the drawn generator. Rows U1 to U6 come from checks of the drawn SKY130 generator at commit 7b77710, made from outside the project: every harmonic of the tone bench against the tool, the kit set-up of the tool's simulations against the sign-off's, the Monte Carlo against the yield model, and a new user's run with bad inputs. Rows V1 to V6 come from the first runs of the drawn SG13G2 generator. The runs named in the last column are listed in the sizing guide, section "Transistor checks", except runs K1 to K3 and SG1 to SG5, the sign-offs of the SKY130 and SG13G2 schematics, which the characterisation report describes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 1.5% load resistor mismatch gives a differential DC term near -40 dBc, so about half of the Monte Carlo samples fail SFDR with a clean spectrum.
     - serious
     - SFDR runs over harmonics 2 to 25 without the DC bin, DC is printed as dc_mv, the yield model draws load mismatch, and the loads are sized for sigma(dR/R) of 0.5% or less.
     - ``tests/test_fft.py::test_dc_is_reported_apart_from_sfdr`` for the FFT, ``tests/test_yield_model.py::test_load_mismatch_adds_only_dc`` for the yield model, the load sizes for 0.5% in the Pelgrom report, and the mc bench, which prints dc_mv apart from SFDR (run K1 of the characterisation report: 40 of 40 samples pass, SFDR 49.06 dBc the least, on the schematic)
   * - R2
     - ngspice's linearize returns 501 points over two periods, and the extra point alone reads HD2 at -51.5 dBc and THD at -46.9 dB on an exact staircase.
     - serious
     - The FFT takes exactly 250 samples a period, sampled at t0 + n x 2 ns, and refuses any other length.
     - ``tests/test_fft.py::test_window_of_wrong_length_fails``, ``tests/test_fft.py::test_linearized_file_fails`` ``tests/test_spectrum.py::test_staircase_through_two_isolated_poles``, and ``tests/test_bench_post.py::test_staircase_matches_spectrum_module``, an ngspice deck of an ideal 5/8/8/5 staircase read by the post script, every harmonic within 0.02 dB of the spectrum module
   * - R3
     - A bias of (VDD - VGS)/R and the slow, hot RC product bring the amplitude to 0.215 to 0.22 Vpp at ss_hot, within 1 dB of the 0.2 Vpp limit before extraction.
     - serious
     - A VGS-referenced bias with a start-up circuit, a per-corner amplitude table in the tool with extracted capacitance, and tt centred between the extremes.
     - ``tests/test_sizing.py::test_corner_amplitudes_against_ngspice`` the per-corner amplitude table of ``cinch-tone size`` at tool level, and the tone bench at the three corners (run K1: 0.2626 Vpp at ss_hot on the schematic; run L1: 0.2608 Vpp at ss_hot on the SKY130 extracted netlist); the SG13G2 extracted netlist waits for its tonegen layout
   * - R4
     - The second filter capacitor loads the first section, so HD9 reaches -44.6 dBc at SKY130 ff_cold with C2/C1 = 0.5, and a model of two isolated poles is off by up to 7 dB.
     - serious
     - The spectrum module models the whole ladder with the load and extracted capacitance, and C2/C1 is at most 0.1.
     - ``tests/test_spectrum.py::test_ladder_sections_load_each_other``, ``tests/test_spectrum.py::test_ladder_is_not_two_isolated_poles``, ``tests/test_spectrum.py::test_ladder_against_ngspice`` and ``tests/test_sizing.py::test_section_ratio_just_past_the_target``; the ac run of the extracted output_filter waits for that cell (``cinch:layout:sky130``)
   * - R5
     - 22 of the 32 states of a plain five-stage Johnson counter form illegal loops, in which the tone is weak or absent after power-up with EN high.
     - serious
     - The first stage takes D1 = not Q5 and (Q1 or not Q4), which returns every illegal state to the sequence within ten clocks.
     - ``tests/test_counter.py::test_every_state_returns_within_ten_clocks`` over all 32 states of the logic, and ``tests/test_counter.py::test_transistor_counter_recovers`` on the SKY130 johnson_counter at tt from each of the 22 illegal states (run C1: every state within ten clocks, 10011 the slowest at exactly ten), and the same on the SG13G2 johnson_counter at 1.2 V
   * - R6
     - The first pole smooths the steps of V(OP) - V(ON), so a fit of slot-end samples returns wrong weights, and edges taken at the retimed phases hide the skip_retiming fault.
     - serious
     - Edges are read at the switch-pair gates, and the weights are fitted against the measured phases passed through the fitted first pole.
     - not built yet (``cinch:study:harmonic_agreement``)
   * - R7
     - The plan's CI budget comes to 170 to 210 core-minutes for both kits, which does not fit 60 minutes on two cores.
     - serious
     - Benches are bounded by period count, both open-leg faults share one cut build, and simulated time is cut until a run pinned to two cores ends within 60 minutes.
     - the bench times of run K1 in the characterisation report, the first measured line (about 31 core-minutes for the SKY130 schematic); the run on two cores is not timed yet (``cinch:ci:two_core_budget``)
   * - R8
     - Feeding phase 3 from the next counter stage moves it by a flop delay only, so the skip_retiming fault is not caught.
     - minor
     - The fault feeds the switch driver from the D input of its retiming flop, so phase 3 leads by one clock.
     - the fault skip_retiming of ``signoff/tonegen_sky130.toml`` (run K1: THD -27.57 to -24.07 dB on the schematic, caught by spec:thd); on SKY130 the patch moves the top cell's routing too, and run F1 catches it on the extracted netlist (THD -27.86 to -24.32 dB)
   * - R9
     - The mean of i(vdd) is negative in ngspice, so the supply current row passes a lone maximum only by its sign.
     - minor
     - idd_ma is printed as the positive current drawn.
     - ``tests/test_benches.py::test_supply_current_against_hand_sum`` (0.0840 mA against a hand sum of 0.0840 mA at tt) and ``tests/test_bench_post.py::test_staircase_matches_spectrum_module`` (an 18 kOhm load reads 0.1 mA)
   * - R10
     - On a T/10 grid the 9th harmonic is an image of the fundamental, so cancelling 3, 5, 7 and 9 forces every weight to zero.
     - minor
     - The weights module refuses such a request with a plain message and a non-zero exit.
     - ``tests/test_weights.py::test_refused_requests`` on ``tests/cases/weights_refused.toml`` and ``tests/test_cli.py::test_ninth_on_ten_says_why``
   * - R11
     - Cutting one group's leg costs only 0.6 to 1.7 dB, so the amplitude stays above 0.2 Vpp at SG13G2 ss.
     - minor
     - The open-leg faults cut the shared OUTP net, which halves the amplitude.
     - the faults open_leg_lvs and open_leg_amplitude of ``signoff/tonegen_sky130.toml``, from one cut by ``layout/cut_open_leg.py`` (run F1: 0.1739, 0.1238 and 0.2232 Vpp at tt, ss_hot and ff_cold, caught by lvs and spec:amplitude); on SG13G2 they wait for its tonegen layout
   * - R12
     - With 40 samples, the binomial sigma of a 90% yield is 4.7%, so a criterion of one sample lies inside the noise.
     - minor
     - The predicted yield must lie inside the 95% binomial interval of the simulated yield.
     - ``tests/test_yield_model.py::test_interval_at_36_of_40`` for the interval at tool level; the study itself is not built yet (``cinch:study:yield_agreement``)
   * - S1
     - Every bench ramps the supply in 0.2 us, and 50 fF of coupling into a bias node then injects about 0.3 uA, enough to lift the bias loop out of its zero-current state. A dead start-up circuit passes every row, while a supply that rises in 1 ms on a chip leaves the bias at zero and gives no tone. No run covers the slow, cold corner where leakage helps least.
     - serious
     - The bias gets its own start-up bench on the extracted netlist, with a 1 ms supply ramp, the clock stopped, ss at -40 °C and 0.9 times nominal supply, and the bias current must reach its normal value.
     - the row bias_startup of ``signoff/tonegen_sky130.toml`` (run K1: 1.000 of the operating point's current on the schematic) and run B3; on the SKY130 extracted netlist run L1 gives 1.000 too
   * - T1
     - Every group has one 2/0.5 um switch whatever its unit count. On SG13G2 the tails of the 8-unit groups sit 35 mV lower, their units carry 0.43% less current, and HD3 of the extracted adder reads -65.7 dBc against the tool's -67.6 dBc (SKY130 0.9 dB apart).
     - serious
     - Each group's pair is as wide as its unit count asks, at the current density of the largest group (1.25 um for 5 units, 2 um for 8), in the design file, the schematic writer, the shared layout script and the sizing step. The sizing step takes each group's current from a simulated operating point of the adder and its bias at every corner.
     - ``tests/test_adder_extracted.py`` on both kits: HD3 within 1 dB and amplitude within 1% of the tool at tt (run E1: SKY130 -68.07 against -68.23 dBc, SG13G2 -67.40 against -68.08 dBc)
   * - T2
     - The reference diode sits at VDS = VGS (0.47 V on SG13G2) while the units sit at 0.68 to 0.72 V, so every unit carries about 3% more than sized and the amplitude reads 0.382 against 0.371 Vpp.
     - serious
     - A replica switch, gated by VDD and sized at the switches' current density, holds the reference units at the tails' voltage, and a level shifter closes the loop from the replica's drain to VBIAS. The systematic error that remains, chiefly the PMOS mirror's output at a low VSD (-3.0% on SKY130), is carried into ``predict`` and ``yield`` through ``group_mv_pct``.
     - ``tests/test_adder_extracted.py`` (run E1: amplitude -0.08% on SKY130 with the drawn bias cell, -0.15% on SG13G2 with the reference fed an ideal loop current) and run B3 (the units carry the reference's current per unit within 0.18% at every corner)
   * - T3
     - The SKY130 bias loop at tt and 1.62 V needs 0.706 V for the bias NMOS, 0.797 V for the follower with its bulk at ground and 0.287 V for a W 8 um PMOS, a margin of -83 mV against the tool's +57 mV, and its current falls 27.5% short. The tool took the follower without body effect and the PMOS at 0.2 V.
     - serious
     - An amplified loop replaces the follower: an NMOS amplifier drives a 1:1 PMOS mirror (W 32 L 1 um), with Miller compensation and a start-up circuit. The tool's loop model now reads the mirror PMOS and the amplifier from simulated diode curves at each corner, with every body effect.
     - ``tests/test_bias.py::test_model_agrees_with_simulation`` (tt_low: loop current within 0.35%, margins within 8.1 mV) and run B3 (every loop device keeps 50 mV or more at tt_low, ss_hot and ff_cold)
   * - T4
     - A 40-sample Monte Carlo of the smallest retiming flop at 1.08 V gives 7.2 ps on the SG13G2 falling edge and 7.6 ps rise-fall, against the tool's 4.6 ps estimate (SKY130 3.4 against 3.8 ps).
     - minor
     - The sizing step takes the edge spread from the flop's own Monte Carlo, recorded for each kit by ``python -m cinch_tone.characterise.flop_timing --kit <kit> --write``. The project's run of the drawn flop with its driver load gives 12.05 ps on SKY130 and 7.87 ps on SG13G2 (runs F1 and F2), so the unit was sized again against three times those figures.
     - ``tests/test_flop_timing.py::test_estimate_against_the_monte_carlo``, which reruns the SKY130 Monte Carlo and holds it within 2% of the recorded figures
   * - T5
     - After a 0.2 us supply ramp the SKY130 bias loop fell into a relaxation cycle. The first run of ``tests/test_tonegen.py``, at commit b912412, read 0.3247 against the tool's 0.3484 Vpp, and a rerun of its deck with the bias nodes saved (not kept) showed X swinging from 0.51 to 0.84 V about every 35 ns and the 5-unit group's current moving by 18% peak to peak. In scratch runs of the start-up at the four corners (not kept), the start-up pull-down sank 8 to 20 times the loop current, so its kick overshot, the Miller capacitor then dragged the amplifier off, and X fell below the start-up threshold, which lay only 90 to 140 mV under the operating point. Started from its operating point, the loop was stable, so the loop gain and the step run could not show it.
     - serious
     - The start-up pull-down is held at 1.5 to 5.4 uA, below the loop current at every corner, and its threshold on X sits 150 to 230 mV under the operating point (the same scratch runs). Since row W1 the loop keeps 12.1 dB of gain margin or more at every corner, at -40 °C and 1.98 V and in 60 mismatch samples (run L2), and MSTART4 lifts the amplifier's gate during start-up, so the pull-down's size guards the start-up alone.
     - ``tests/test_bias.py::test_cell_settles_after_supply_ramps`` (0.2 us and 1 ms ramps at the four corners and at ss, -40 °C, 1.62 V, static and with the adder switching), run B3, run G1 (0.3492 against 0.3484 Vpp) and the tone bench of run K1
   * - U1
     - At ss_hot the tone bench's window (1.7 to 2.7 us) opens while the output still drifts, because the bias needs 0.7 to 1 us to start after the 0.2 us ramp. The bench reads HD3 -65.83, HD7 -75.76 and HD2 -65.09 dBc, and the same deck run to 5.7 us reads -69.78, -90.81 and -96.16 dBc.
     - serious
     - The post script prints settling_db, the change of the fundamental from the period before each window to the window's last period, and the rows tone_settled and startup_settled hold it within ±0.01 dB at every corner. Run K1's windows read 0.0138 to 0.735 dB. The tone bench runs seven periods, which run ST1 of the characterisation report found settled at ss_hot from 3.24 us on. Starting the bias faster was tried in 18 start-up variants in run ST1 and left ff_cold unsettled, so the benches were lengthened instead.
     - ``tests/test_bench_post.py::test_settling_figures`` (just past and just inside the limit in both senses, and run K1's ss_hot figure), ``tests/test_bench_post.py::test_settling_of_a_drifting_tone_fails``, and the rows of ``signoff run`` (run K3: +0.00034 dB the farthest)
   * - U2
     - The mc window (1.45 to 1.95 us) is not settled either. Without mismatch it reads HD2 -73.6 dBc against -97.5 dBc settled, and two periods later the SFDR sigma of 40 samples falls from 0.076 to 0.011 dB. EN rises with VDD, so the counter starts in a state that mismatch picks.
     - serious
     - The mc bench runs 5.5 periods, and the row mc_settled holds settling_db within ±0.01 dB in every sample. The characterisation report says why the counter is not reset in the mc bench and that any start state reaches the count before the bias settles.
     - the mc_settled row of ``signoff run`` (run K3: -0.00135 dB the farthest of 40, SFDR sigma 0.011 dB)
   * - U3
     - The tool's ngspice runs set no compatibility mode, while the sign-off and the SKY130 kit's own start-up file set ``ngbehavior=hsa``. Under hsa a res_high_po instance with an m carries half the body capacitance (8.99 against 17.97 fF for a 2.85 x 27.68 um segment), and devices on a model bin edge take the other bin, so the unit source's current moves by -0.7% at ss_hot and +1.0% at ff_cold.
     - serious
     - Every deck of the tool takes its header from one kit set-up and runs in a folder that holds a copy of the kit's own start-up file. The SKY130 corner table, Pelgrom fit, unit-source check and flop Monte Carlo were recorded again, and both kits were sized again (the sizing guide names the runs). Under the new set-up the bias start-up pull-down of 0.5 um latched the loop off once at ff_cold after a 0.2 us ramp (settled at 1.58 us, where the settling test judges 1.2 to 1.5 us), so it is now 0.48 um wide; at 0.46 um the loop current at ss and -40 °C was still 1.1% off at 1.5 us.
     - ``tests/test_kit_setup.py``, which runs a resistor segment and the unit source at ss_hot with the tool's set-up and with the kit's spinit placed by the test, and checks that a run without a start-up file differs, and ``tests/test_bias.py::test_cell_settles_after_supply_ramps`` at every corner (ss, -40 °C, 0.2 us ramp, adder switching: 0.86% against 1%, the thinnest margin)
   * - U4
     - The tool's ladder left out each resistor's body capacitance, and its amplitude carried the wiring allowances of the extracted netlist, so the schematic tone bench read 2.2 to 2.5% above the tool and HD3 to HD9 0.13 to 0.45 dB above it.
     - serious
     - The ladder chains every resistor segment with its body capacitance, half at each end, which the corner table now measures. The design file holds a second set of corner predictions without the wiring allowances, for the schematic benches.
     - ``tests/test_spectrum.py::test_segmented_ladder_against_ngspice``, ``tests/test_sizing.py::test_corner_amplitudes_against_ngspice`` and ``tests/test_benches.py::test_amplitude_against_the_tool``, which holds the tone bench within 0.5% of the tool at tt, ss_hot and ff_cold (run K3: within 0.05%)
   * - U5
     - Against 40 settled samples the yield model's spread is narrower for HD2 (by a factor of about 2) and HD7 (1.5), and its amplitude spread is 0.26% against 2.5%, because it draws no error of the shared bias current and no switch-pair offset.
     - minor
     - Not fixed in this repair. The yield agreement study stays open in ``signoff/pending`` (``cinch:study:yield_agreement``), and the shared bias error and the switch offsets go into the yield model with that study.
     - none yet
   * - U6
     - The characterisation tables accepted a run folder that lost 39 of its 40 mc runs and a design file of the other kit or of kit nokit, could not read a folder copied without its file times, and never read report.json. ``write`` and ``placement`` accepted a unit width of 0.2 um. ``size --output /proc/design.toml`` was refused only after 19 s of simulation.
     - minor
     - The tables read report.json, refuse a sample count other than the limits file's, a design of another or unknown kit and a run without ngspice's elapsed time. Each kit's smallest devices stand in the kit list, and the writer and placement refuse sizes below them. Every output path is tried before any work.
     - the cases of ``tests/cases/bad_input.toml`` and ``tests/test_characterise.py``

   * - V1
     - On SG13G2 the wide, short level shifter of SKY130 left DTOP near 0.6 V, so the replica switch sat 0.21 to 0.72 V into triode at every corner and the units ran 1.4 to 5.7% above the reference. The tool's headroom covered the main loop only and did not see it.
     - serious
     - The SG13G2 shifter has fingers of W 0.5 L 4 um, which keep MP3 and the replica 50 mV past the edge at tt_low and ss_hot. The sizing step reads every loop device's margin from the operating point of the drawn cell and writes the reference branch's least margin. The replica still enters triode at ff_cold, because DTOP does not follow the supply, and that miss stands in ``signoff/pending`` with three recorded attempts (run SH1 of the sizing guide).
     - ``reference_margin_v`` in ``design/sg13g2.toml``, ``tests/test_bias.py::test_device_margins_read_the_log``, and the bias bench, whose only failure is the replica at ff_cold
   * - V2
     - With one 0.5/4 um shifter finger on one sink unit, VBIAS was soft enough that the tails' kicks raised HD3 of the extracted SG13G2 adder from -73.90 to -69.37 dBc, 4.9 dB above the tool.
     - serious
     - The shifter takes four such fingers on four sink units, the same density and headroom at four times the current.
     - ``tests/test_adder_extracted.py``, SG13G2 HD3 -74.02 against -74.23 dBc
   * - V3
     - The four tails of the extracted SG13G2 adder coupled to each other and to VBIAS unequally (21 to 23 fF between neighbouring tails, 6 to 19 fF to VBIAS), which moved each group's edges and read HD3 1.8 dB under the tool.
     - moderate
     - The tail lanes, buses and switches are placed so that each group's coupling to VBIAS follows its unit count and the tails barely couple to each other.
     - ``tests/test_adder_extracted.py`` on both kits and ``tests/test_adder_layout.py``
   * - V4
     - With the PMOS four times the NMOS in the SG13G2 driver's output stage, the gates of the 1.23 um pair crossed at 0.952 V at 1.2 V, under 80% of the supply.
     - minor
     - The SG13G2 output PMOS is five times the NMOS.
     - ``tests/test_flop_timing.py::test_driver_crosses_high`` at 1.2 and 1.08 V
   * - V5
     - With the kit's PSP models ngspice stopped on "timestep too small" at the counter's inner nodes in 4 of 40 mc samples and in the bias start-up run, so those runs gave no figure.
     - serious
     - The SG13G2 sign-off gives every simulation 100 Gohm from each node to ground, Gear integration and a current tolerance of 0.1 pA. The first two move the tone at tt by 0.0004 dB in THD, and with them alone one fault run still stopped.
     - every run of ``signoff run signoff/tonegen_sg13g2.toml`` in CI (run SG5)
   * - V6
     - The tool's SG13G2 loop current lies 2.2% above the drawn cell's at tt_low, because it takes the bias NMOS's VGS with its drain at its gate.
     - minor
     - The sizing step's operating point of the drawn cell carries the difference into every prediction. The model stays as it is, and the miss is listed.
     - ``tests/test_bias.py::test_model_agrees_with_simulation``, a listed miss on SG13G2
   * - W1
     - After 10 us off at -40 °C, 1.98 V, the SKY130 bias loop oscillated at 20 MHz (gain margin 0.4 to 5.2 dB).
     - serious
     - CAMP from A to VSS, larger CMILLER, start-up lift MSTART4.
     - rows power_cycle_* and bias_*_margin* (run L2)

Parts already covered
---------------------

The steering adder, built on both kits, and the other cells of both kits are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - property
     - covered by
   * - every unit group's count and its centroid within half a pitch of the array centre
     - ``tests/test_placement.py``
   * - committed schematics follow ``design/sky130.toml`` and ``design/sg13g2.toml``, and no device holds a size of its own
     - ``tests/test_schematic.py::test_committed_cells_follow_design``
   * - the digital cells connect as their topology tables say, and their netlist is the one the Monte Carlo runs
     - ``tests/test_logic.py``
   * - the switch driver's D and DB cross above 80% of VDD, so that a pair is never off on both sides
     - ``tests/test_flop_timing.py::test_driver_crosses_high`` at 1.8 and 1.62 V on SKY130 and 1.2 and 1.08 V on SG13G2
   * - the bias loop settles after a supply ramp at every corner
     - ``tests/test_bias.py`` on both kits
   * - the SG13G2 cells have the ports, labels and topology of the SKY130 ones
     - ``tests/test_ported.py``, which compares the two kits' netlists of tonegen device by device
   * - the counter returns from each of the 22 illegal states within ten clocks, and leaves reset in order
     - ``tests/test_counter.py`` on both kits
   * - tonegen meets THD, amplitude, supply current and start-up on the schematic at tt, ss_hot and ff_cold, the SFDR yield over 40 samples and the bias start-up at ss, -40 °C, with every window settled
     - the benches of ``signoff run signoff/tonegen_sky130.toml`` and ``signoff run signoff/tonegen_sg13g2.toml`` in CI (runs K3 and SG5)
   * - the FFT post script reads the figures the spectrum module gives, and refuses a missing or garbled run, a window of the wrong length and a missing threshold
     - ``tests/test_bench_post.py``
   * - the planted faults third_units and skip_retiming fail THD
     - the faults of both sign-off configurations in CI (runs K3 and SG5), and ``tests/test_faults.py``, which applies every patch to copies
   * - a closed p+ guard ring on VSS around every transistor of the adder
     - ``tests/test_guard_ring.py`` on drawn cases, ``tests/test_guard_ring_built.py`` on the built layout and damaged copies of it
   * - DRC, LVS and extraction of the adder
     - ``signoff run signoff/tonegen_sky130.toml`` and ``signoff run signoff/tonegen_sg13g2.toml`` in CI
