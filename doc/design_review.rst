Design review
=============

The plan of the generator was reviewed before any design work, by reviewers who had only the requirements and the plan. Each row below is a fault that a review showed with a failing case, the fix now in the plan, and the test or run that covers it. Where that test or run does not exist yet, the row says so, and the part stands in ``signoff/pending``.

Rows R1 to R12 come from the first review. Rows S1 onwards come from a second review of the plan, which read the plan and the specification without simulating.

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
     - ``tests/test_fft.py::test_dc_is_reported_apart_from_sfdr`` for the FFT, ``tests/test_yield_model.py::test_load_mismatch_adds_only_dc`` for the yield model, and the load sizes for 0.5% in the Pelgrom report; the mc bench is not built yet (``cinch:bench:mc``)
   * - R2
     - ngspice's linearize returns 501 points over two periods, and the extra point alone reads HD2 at -51.5 dBc and THD at -46.9 dB on an exact staircase.
     - serious
     - The FFT takes exactly 250 samples a period, sampled at t0 + n x 2 ns, and refuses any other length.
     - ``tests/test_fft.py::test_window_of_wrong_length_fails``, ``tests/test_fft.py::test_linearized_file_fails`` and ``tests/test_spectrum.py::test_staircase_through_two_isolated_poles``; the ngspice deck of an ideal staircase waits for the benches (``cinch:bench:tone``)
   * - R3
     - A bias of (VDD - VGS)/R and the slow, hot RC product bring the amplitude to 0.215 to 0.22 Vpp at ss_hot, within 1 dB of the 0.2 Vpp limit before extraction.
     - serious
     - A VGS-referenced bias with a start-up circuit, a per-corner amplitude table in the tool with extracted capacitance, and tt centred between the extremes.
     - ``tests/test_sizing.py::test_corner_amplitudes_against_ngspice`` and the per-corner amplitude table of ``cinch-tone size`` at tool level; the tone bench at the three corners is not built yet (``cinch:bench:tone``)
   * - R4
     - The second filter capacitor loads the first section, so HD9 reaches -44.6 dBc at SKY130 ff_cold with C2/C1 = 0.5, and a model of two isolated poles is off by up to 7 dB.
     - serious
     - The spectrum module models the whole ladder with the load and extracted capacitance, and C2/C1 is at most 0.1.
     - ``tests/test_spectrum.py::test_ladder_sections_load_each_other``, ``tests/test_spectrum.py::test_ladder_is_not_two_isolated_poles``, ``tests/test_spectrum.py::test_ladder_against_ngspice`` and ``tests/test_sizing.py::test_section_ratio_just_past_the_target``; the ac run of the extracted output_filter waits for that cell (``cinch:layout:sky130``)
   * - R5
     - 22 of the 32 states of a plain five-stage Johnson counter form illegal loops, in which the tone is weak or absent after power-up with EN high.
     - serious
     - The first stage takes D1 = not Q5 and (Q1 or not Q4), which returns every illegal state to the sequence within ten clocks.
     - not built yet (``cinch:schematic:sky130``)
   * - R6
     - The first pole smooths the steps of V(OP) - V(ON), so a fit of slot-end samples returns wrong weights, and edges taken at the retimed phases hide the skip_retiming fault.
     - serious
     - Edges are read at the switch-pair gates, and the weights are fitted against the measured phases passed through the fitted first pole.
     - not built yet (``cinch:study:harmonic_agreement``)
   * - R7
     - The plan's CI budget comes to 170 to 210 core-minutes for both kits, which does not fit 60 minutes on two cores.
     - serious
     - Benches are bounded by period count, both open-leg faults share one cut build, and simulated time is cut until a run pinned to two cores ends within 60 minutes.
     - not built yet (``cinch:ci:two_core_budget``)
   * - R8
     - Feeding phase 3 from the next counter stage moves it by a flop delay only, so the skip_retiming fault is not caught.
     - minor
     - The fault feeds the switch driver from the D input of its retiming flop, so phase 3 leads by one clock.
     - not built yet (``cinch:fault:sky130:skip_retiming``)
   * - R9
     - The mean of i(vdd) is negative in ngspice, so the supply current row passes a lone maximum only by its sign.
     - minor
     - idd_ma is printed as the positive current drawn.
     - not built yet (``cinch:bench:tone``)
   * - R10
     - On a T/10 grid the 9th harmonic is an image of the fundamental, so cancelling 3, 5, 7 and 9 forces every weight to zero.
     - minor
     - The weights module refuses such a request with a plain message and a non-zero exit.
     - ``tests/test_weights.py::test_refused_requests`` on ``tests/cases/weights_refused.toml`` and ``tests/test_cli.py::test_ninth_on_ten_says_why``
   * - R11
     - Cutting one group's leg costs only 0.6 to 1.7 dB, so the amplitude stays above 0.2 Vpp at SG13G2 ss.
     - minor
     - The open-leg faults cut the shared OUTP net, which halves the amplitude.
     - not built yet (``cinch:fault:sky130:open_leg_amplitude``)
   * - R12
     - With 40 samples, the binomial sigma of a 90% yield is 4.7%, so a criterion of one sample lies inside the noise.
     - minor
     - The predicted yield must lie inside the 95% binomial interval of the simulated yield.
     - ``tests/test_yield_model.py::test_interval_at_36_of_40`` for the interval at tool level; the study itself is not built yet (``cinch:study:yield_agreement``)
   * - S1
     - Every bench ramps the supply in 0.2 us, and 50 fF of coupling into a bias node then injects about 0.3 uA, enough to lift the bias loop out of its zero-current state. A dead start-up circuit passes every row, while a supply that rises in 1 ms on a chip leaves the bias at zero and gives no tone. No run covers the slow, cold corner where leakage helps least.
     - serious
     - The bias gets its own start-up bench on the extracted netlist, with a 1 ms supply ramp, the clock stopped, ss at -40 °C and 0.9 times nominal supply, and the bias current must reach its normal value.
     - not built yet (``cinch:bench:bias_startup``)

Parts already covered
---------------------

The steering adder, the first cell built on both kits, is covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - property
     - covered by
   * - every unit group's count and its centroid within half a pitch of the array centre
     - ``tests/test_placement.py``
   * - committed schematics follow ``design/sky130.toml`` and ``design/sg13g2.toml``
     - ``tests/test_schematic.py``
   * - a closed p+ guard ring on VSS around every transistor of the adder
     - ``tests/test_guard_ring.py`` on drawn cases, ``tests/test_guard_ring_built.py`` on the built layout and damaged copies of it
   * - DRC, LVS and extraction of the adder
     - ``signoff run signoff/tonegen_sky130.toml`` and ``signoff run signoff/tonegen_sg13g2.toml`` in CI
