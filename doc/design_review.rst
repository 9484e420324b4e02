Design review
=============

The R rows are the findings of "Design review of the vga_fine plan", which
records that its reviewers had only the specification and the plan. The S rows
came from a second reading of the plan and the specification, in which nothing
was simulated. The O rows are the review of the changed OTA plan
(doc/vga_ota.rst), whose reviewer had only the requirements, the plan's OTA
section, that note, the OTA netlist and its loop bench, and ran its own ngspice
decks, which are not kept in the project. The L rows are the review of the changed layout plan of
``vga_caps`` (doc/vga_caps.rst) after the first drawing of the array. Its
reviewer had only the requirements, the plan and that note, and its figures
come from its own Magic extractions of small test geometries and a nodal model
of the chains, which are not kept in the project. L1 changed the placement and
routing, and the rerouted array has not been reviewed again. The V rows are the
review of the changed plan of the settle and noise benches, and the T rows the
review of the change of the OTA's tail from 400 to 600 uA. Each of those
reviewers had only the requirements and the changed plan, ran its own ngspice
decks with its own bias of the OTA or a behavioural amplifier, and kept none of
them in the project. B1 to B7 are the findings of "Design review of the vga_fine
plan", section Review of the landed benches, whose reviewer read the benches,
their post-processing and tests beside the sign-off report of 8fa6fb5. B8 was
found by the gate that B3 asked for, in the first run of the spec rows with the
changed settle bench, on the working tree before c261e97. The P rows are the review of the settle figure as built
and of the park switches. Its reviewer had only the requirements, the plan's
Verification and Switches sections and the changed plan, read the generated
netlists and the settle bench, and ran its own ngspice decks on the schematic,
which are not kept in the project. It took as the true error of a code the
output less the gain of the drawn units times the input, which is exact on the
schematic array because that array has no parasitic capacitance. "Not built yet"
means that the part the row guards does not exist yet and its case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 25 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - The letter's split holds Cx over codes 153 to 155, so two steps are
       exactly 0 dB and DNL is exactly -1. The bench reads them with a residue
       of either sign, and the monotonic and dnl rows pass by chance.
     - serious
     - The built split has Cx following the code in four ranges (both select
       bits), with every step at least 0.25 LSB. The search gives Ca0 = 64 Cu,
       Ca1 = Cu/4 and Ca2 = Cu/2 with ranges ending at 147, 154 and 155, and a
       smallest step of 0.422 LSB with ideal capacitors (0.304 LSB with the
       chain model at cap low).
     - ``test_search_meets_its_constraints``,
       ``test_search_against_exhaustive_grid`` and ``test_release_design``.
       The codes bench on the schematic at tt, ss, ff and 20 samples (CI run
       of bffb2e3): the smallest step is 0.0082 dB (0.24 LSB) at worst, at the
       boundary from code 155 to 156, and no step sits on a limit
       (doc/vga_fine.rst). The extracted stage is not built yet.
   * - R2
     - The series chains lose weight to inner-node capacitance (about
       10.5 Cp/Cu for b0), and a per-unit reset pair alone makes b0 0.12 LSB
       light.
     - serious
     - Inner nodes carry no switch, and the units of a chain are stacked in
       one column with a short met4 strap. The chain model puts 1.367 fF on
       every inner node, draws b0 with 7 units, b1 with 4 and b2 with 2, and
       predicts a largest carry shift of +0.357 LSB at cap low, under the
       0.5 LSB bound (doc/sizing.rst).
     - ``test_ladders_match_model`` (ngspice ladders of kit units within 1 %),
       ``test_node_geometry_matches_drawing``,
       ``test_carry_shift_against_hand_calculation``,
       ``test_chain_inner_nodes_touch_only_their_chain`` and
       ``test_chain_units_are_stacked_in_order``. The model against the
       extracted array is not built yet (``clindb:study:chain_model``).
   * - R3
     - With a fixed ``vbcm`` the output common mode follows V_load from 1.56 V
       to 2.20 V, and the tail leaves saturation at code 171 at ss 85 C.
     - serious
     - ``vbcm`` from a replica of the PMOS load and cascode inside ``vga_ota``,
       drawn four times smaller at the same current density. The tool picks
       ``vcmx`` = 1.35 V from the window that keeps every device saturated at
       every corner and output extreme, and prints the phi2 output and
       summing-node common mode at every corner and crossing (doc/vga_ota.rst).
     - ``test_every_corner_and_crossing_is_reported``. The loop bench prints
       ``vcmfb - vbcm`` (17 to 20 mV). ``clindb stage`` prints the phi2 output
       and summing-node common mode at tt, ss and ff, and the codes bench
       prints both at every corner (1.665 to 1.674 V and 1.374 to 1.382 V in
       the CI run of bffb2e3). ``test_common_modes_against_the_tool`` holds the
       bench to the tool within 50 mV at tt. The settle bench and the crossing
       runs of the stage are not built yet (``vga_fine:spec:settling``,
       ``clindb:study:crossings``).
   * - R4
     - The summing nodes, the chain nodes and ``vcmfb`` reach DC only through
       capacitors, so ngspice starts from an arbitrary operating point, and
       the CMFB needs about 11 cycles to settle.
     - serious
     - Static benches hold floating nets through 1 TOhm resistors with
       ``noisy=0`` or servo them, and transient benches run 40 warm-up cycles.
       The rule is written into doc/benches.rst. The loop bench closes the
       differential loop at DC through 1 Gohm noiseless resistors and servos
       ``vcmfb``, and it prints the operating point of every device.
     - The loop bench in ``signoff run`` at tt, ss, ff and 20 samples, and
       ``test_loop_bench_against_the_prediction``. The codes bench starts from
       an operating point with ``rshunt = 1e12`` on every node, runs 40
       warm-up cycles and drops them, which ``test_warmup_is_discarded`` and
       ``test_first_code_cycle_counts`` check. The noise and settle benches
       are not built yet.
   * - R5
     - At code 171 and ss with cap high the hold load is about 5.3 pF, and an
       OTA sized for 3.5 pF leaves 0.57 to 1.6 LSB after the hold.
     - serious
     - ``clindb.budgets`` takes the hold load at code 171 with cap high,
       C_L + Ca(1 - beta) + Cx(1 + beta) + Cc + Cs plus the bottom plates and a
       switch allowance, 5.47 pF in all. Settling to 0.5 LSB then needs
       1.91 mS per input device and a 382 uA tail. The OTA is sized for
       1.15 times that gm at ss (2.30 mS) with a 400 uA tail, 1.42 to 1.74 mW.
       After the settle bench the slow corners need 1.7 times that gm, and the
       tail is 600 uA (3.48 mS at ss, 2.09 to 2.56 mW).
     - ``test_budget_figures_by_hand``, ``test_settling_budget_by_hand`` and
       ``test_targets_are_met_in_the_prediction``. The settle bench in
       ``signoff run`` at tt, ss, ff and 20 samples (doc/vga_fine.rst), and
       ``test_settling_error_against_a_hand_calculation``. The bench showed that
       the hold decays more slowly than the budget assumes, and the tail went
       from 400 to 600 uA (doc/vga_ota.rst, T rows).
   * - R6
     - The CI budget did not close on 2 cores in the plan's estimate.
     - serious
     - Every step is measured. The codes deck's time points were cut first:
       reltol = 3e-3, trtol = 40 and 5 ns steps away from the edges, with the
       input and code changes on clock edges, about 85 points a cycle and
       85.5 s a run at tt on one core. Longer steps were tried and misjudge
       the settling at the top codes (doc/vga_fine.rst). The codes bench runs
       63 times in CI, 23 for the rows and 20 for each 4.5 Cu fault. The
       whole ``.ci/run`` of bffb2e3 took 41.8 min on 6 cores and 52.9 min on
       2 cores, and with the settle and noise benches c4aa8f0 took 64.3 and
       88.8 min (doc/ci_times.md). The codes bench then moved to the KLU
       solver, which takes about a quarter off each run.
     - doc/ci_times.md, measured under ``taskset -c 2-7`` and
       ``taskset -c 0,1``. ``clindb:ci:two_core_time`` in ``signoff/pending``.
   * - R7
     - The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so
       trnoise sized against .noise of a switch is wrong by up to 3.7 in power.
     - moderate
     - trnoise is sized from kT/C and checked against the analytic value and
       .noise of an ideal resistor. The rule is in doc/benches.rst.
     - ``test_trnoise_size_against_kt_over_c_and_a_resistor`` and
       ``test_sampled_noise_against_kt_over_c``. The noise bench in
       ``signoff run`` on 20 samples and at tt, ss and ff.
   * - R8
     - The short-cascode fault may not fall below 65 dB.
     - moderate
     - Gain comes from long cascodes (1.5 and 4 um) with a short input pair and
       short loads. The tables give 48.6 to 53.8 dB with both cascodes at
       0.5 um, against 75.9 dB or more as drawn.
     - The fault ``short_cascode`` in ``signoff/vga_fine.toml``, caught at
       52.9 to 55.2 dB over 20 samples with the 400 uA tail and 52.5 to
       54.6 dB with the 600 uA tail, and
       ``test_short_cascodes_fail_the_row_in_ngspice``.
   * - R9
     - Complementary switch resistance peaks away from mid-supply and grows at
       low supply and temperature, so switches sized at mid-swing reach R C of
       0.36 tau.
     - moderate
     - Switches are sized at their peak over 1.15 to 2.15 V at ss 85 C and
       ss -40 C (``clindb switches``: 1036 ohm at 1.66 V at -40 C for 10/30 um),
       and the tables reach Vsb of 2.2 V.
     - ``test_switches.py`` and the edge tests of ``test_lut.py``.
       ``clindb stage`` draws every switch of ``vga_fine`` at the size of the
       plan, which ``test_selector_widths_scale_with_weight`` and
       ``test_committed_netlist_matches_a_live_sweep`` check, and the codes
       bench runs the stage at ss. The settle bench is not built yet
       (``vga_fine:spec:settling``).
   * - S1
     - The settle bench subtracts a 1 MS/s reference that carries the same
       static error. At code 171 (beta = 0.47) an OTA of 66 dB leaves 1.07 mV,
       or 0.55 LSB, and the row still passes.
     - serious
     - The settled reference comes from the same capacitors and switches with
       an ideal amplifier of gain 1e6, and the error is half the difference of
       the two full-scale outputs. Built in benches/settle.sp and
       benches/settle.py.
     - ``test_settling_error_against_a_hand_calculation``, where the bench's
       0.20 LSB at tt follows the static 1/(beta A) error integrated over the
       step by hand, and ``test_settled_output_lies_short_of_the_ideal_copy``.
   * - S2
     - In static phi2 the noise bench gives the OTA no DC feedback, so 1 mV of
       offset asks for 3.2 V, the outputs rail and .noise reads low.
     - serious
     - The bench closes the differential DC loop through noiseless resistors,
       servos ``vcmfb`` and fails unless both outputs lie within 50 mV of
       ``vcm``. Built in benches/noise.sp and benches/noise.py.
     - ``test_outputs_must_sit_near_vcm`` (49.9 mV passes and 50.1 mV fails on
       either output and side) and ``test_noise_total_is_the_sum_of_its_parts``.
       The outputs sat within 1.8 mV of ``vcm`` on every sample.
   * - S3
     - A closed guard ring without its metal tie to ``vss`` passes a ring check
       that only looks for closure, and Magic joins it to ``vss`` through the
       substrate, so LVS matches too. A missing ring around the OTA passes a
       check that looks only at the arrays.
     - serious
     - The ring check traces each ring to the ``vss`` pin through metal and
       vias only, and every MOS cluster needs its own closed, wired ring.
     - ``test_ringcheck.py`` (unwired ring, MOS cluster without a ring), and
       the fault ``guard_ring_unwired`` in ``signoff/vga_fine.toml``. The drawn
       OTA is checked by ``make check`` and the fault
       ``ota_guard_ring_missing``. Two weaknesses of the first check are fixed
       and held by ``test_unwired_second_ring_fails`` (a second, unwired ring
       went unreported) and ``test_ring_hole_across_the_dummy_plates_fails`` (the array's
       extent came from its capm alone).
   * - L1
     - The met2 tracks under a row also ran under the met3 plates of chain
       units, which are floating inner nodes. One track adds about 0.39 fF to a
       node, and up to seven tracks crossed one plate in the first placement.
       With one track per node at cap low, the parasitic DNL at the 163 to 164
       carry rises from 0.47 to 0.59 LSB, over the plan's 0.5 LSB budget.
     - moderate
     - Fixed. The chains form one block in which the floating plates of each
       row are one unbroken run, and every track leaves on the side that has no
       floating plate in its way. Nets with units on both sides have buses on
       both sides, joined below the xn bus.
     - ``test_no_track_under_a_floating_chain_plate`` (with a planted track
       that must fail it) and ``test_every_driven_plate_has_an_exit``. LVS and
       DRC of the rerouted array in ``signoff run``.
   * - L2
     - A channel carries the xp track of its left column and the xn track of
       its right column, so a summing-node track can run beside a chain. A
       0.5 um met4 track 1 um from a floating plate couples 0.30 fF to it, and
       an xn track beside the p-half b0 chain takes 0.175 LSB from b0 at
       typical (0.094 LSB for the xp track of the same half).
     - minor
     - Open. Keeping both tracks away from every chain needs buses of both
       halves at both ends of the array or the n half drawn upside down, and
       neither is built. The chain model will take the loss from the extracted
       array.
     - ``clindb:review:summing_beside_chains`` in ``signoff/pending``. The chain
       model against the extracted array (``clindb:study:chain_model``).
   * - L3
     - The array fixes b0 at 8 units. With 1.3 fF per inner node, 8 units give
       0.783 of Cu/8 and 7 units 0.947, so the closest-weight rule of the plan
       picks 7. With 8 the parasitic DNL is 0.47 LSB at cap low, against
       0.30 LSB with 7.
     - minor
     - Fixed. The chain model picks the counts, and b0 is drawn with 7 units
       (0.938 of Cu/8 at the nominal corner). Its largest predicted carry shift
       at cap low is 0.357 LSB.
     - ``test_release_design`` and ``test_models_hold_nominal_counts``. LVS of
       the rebuilt array in ``signoff run`` (210 devices).
   * - L4
     - Magic extracts a unit with both plates on ``vss`` as a capacitor from
       ``vss`` to ``vss``, and a bare netgen run does not drop it, so the 77
       dummy and spare units would fail LVS.
     - none
     - Wrong for this flow. ``signoff run`` drops shorted dummies before the
       match, and its LVS reports 210 devices and 25 ports matched.
     - LVS of ``vga_caps`` in ``signoff run``.
   * - O1
     - The ``vbcm`` replica closes a loop through its own cascode, whose source
       carries about 2.4 pF of cascode gate. With nothing on ``vbcm`` a 5 uA,
       1 ns kick grows into an 85 MHz limit cycle of 1.4 to 1.8 V at every
       corner, and op and ac analyses cannot show it.
     - serious
     - Fixed. A 32 x 32 um cap_mim_m3_1 (about 2 pF) from ``vbcm`` to ``vdd``
       inside ``vga_ota``.
     - ``test_vbcm_replica_settles_after_a_kick`` at tt, ss -40 C and ff 85 C,
       and ``test_kick_check_catches_a_replica_without_its_cap``.
   * - O2
     - ``vcmfb`` acts through the loads, so the PMOS cascode source node (about
       9 pF) is the second pole of the common-mode loop. Its phase margin is
       49 deg with Cc + Cs of 0.25 pF per side and 33 deg with 1 pF.
     - minor
     - Open. Cc and Cs are sized with the SC CMFB of ``vga_fine``, which must
       keep the common-mode unity-gain frequency well below that pole.
     - ``clindb:review:cm_loop_margin`` in ``signoff/pending``.
   * - O3
     - With only the PMOS cascodes at 0.5 um (old width) the gain stays above
       65 dB at the output common mode at every corner (67.4 dB at worst), so
       a patch that shortens only those is not caught by the ota_gain row.
     - minor
     - Open. The specification's fault shortens both cascodes and is caught.
     - ``test_pmos_cascodes_alone_at_minimum_length_fail_the_row`` (xfail,
       ``clindb:case:pmos_short_cascode``).
   * - O4
     - The replica's sink carried 53.5 to 58.5 uA against a quarter of a load's
       47.9 to 51.7 uA, so ``vcmfb`` sat 17 to 20 mV above ``vbcm``. The note
       also stated the gm margin and the ``vcmx`` guard loosely.
     - minor
     - Fixed. The sink is sized for a quarter of (tail - 10 uA)/2, which leaves
       13 to 15 mV, and the note gives the figures as computed.
     - ``test_loop_bench_against_the_prediction``.

   * - V1
     - The ideal copy has the same switches, so an error that the switches
       leave (sampling or feedback R C) drops out of the difference. With
       4/12 um switches near 1 kOhm a reviewer's deck left 5.8 LSB at ss.
     - serious
     - Closed by B3. A switch that is still settling at the end of the hold
       leaves the ideal copy moving, and the run fails when the copy moves by
       more than 0.05 LSB over the last 20 ns. The same 4/12 um feedback
       switches planted in the copy move it by 0.54 LSB at tt and 2.4 LSB at
       ss. The drawn phase switches are 23/69 to 38/114 um.
     - ``test_slow_ideal_copy_is_refused[settle_slow_switch]`` (tt), the copy's
       drift in every run of ``signoff run``, and the codes rows.
   * - V2
     - gear, reltol = 3e-3, trtol = 40 and 2 ns steps read a settling-limited
       error about 17 % low.
     - serious
     - Fixed. The step is 1 ns. At ss 2 ns steps read 5 % low against
       reltol = 1e-4 and 0.5 ns, and 1 ns agrees within 0.5 %.
     - ``test_settling_error_holds_at_half_the_step`` (ss, within 2 %).
   * - V3
     - One trnoise source feeding both inputs makes the sampled noise common
       mode, and it cancels.
     - serious
     - None. Each input has its own source.
     - ``test_deck_reads_the_inputs_on_trnoise_points`` and the sampled input
       rms check of benches/noise.py.
   * - V4
     - trnoise interpolates between its points and the input switch lags, so
       the sampled part reads up to 17 % low.
     - moderate
     - Fixed. A point falls halfway into each fall of phi1e, and the sampled
       part is the gain of the outputs on the source's value at that point
       times the size, so a lag shows as a lower gain (1.95 against 1.99).
     - ``test_sampled_noise_against_kt_over_c`` (gain within 3 % of the code's).
   * - V5
     - A point exactly on the edge stops ngspice, and trnoise draws differ from
       run to run, so the figure moves by 7 %.
     - moderate
     - Fixed. The point sits half an edge in. ngspice seeds trnoise from its
       process id, so the sampled part comes from the regression, which
       repeats within 1 %, and the spread of the draws is only printed.
     - ``test_sampled_part_follows_the_size_and_not_the_draws``. The noise
       figure spans 0.1426 to 0.1438 mV over the 20 samples.
   * - V6
     - .noise under-reads a fully-on switch by 11 to 37 %, by a different
       amount at each corner.
     - moderate
     - Open. The hold-phase figure states it (design review R7). In ngspice's
       device summary at tt the switches and inverters give 2579 uV^2 of the
       11808 uV^2 of hold noise (51 of 109 uV), so even twice their power
       leaves the total far under 0.56 mV.
     - The device summary printed by ``test_hold_noise_against_a_hand_calculation``
       (tests/test_noise_budget.py) at tt.
   * - V7
     - The switch on-resistance peaks at slow and cold, and the benches run
       only at the specification's corners.
     - moderate
     - Open. The crossings are one study for every bench.
     - ``clindb:study:crossings`` in ``signoff/pending``.
   * - V8
     - A fallback that replaces a block reading nan would pass a block that is
       broken there.
     - moderate
     - A nan fails the run. The fallback is not built, and no corner or sample
       reads nan.
     - ``test_bad_samples_fail_in_one_line`` (nan in the hold noise and in an
       output), ``clindb:case:noise_nan_fallback``.
   * - V9
     - Flicker noise below 1 kHz is dropped.
     - minor
     - Open. Below about 30 Hz the bench's 1 Gohm paths set the noise gain. The
       flicker noise is about 37 uV of the hold noise at tt from 1 kHz.
     - doc/benches.rst (noise).
   * - V10
     - The error formula is ambiguous, and mismatch is run at tt only.
     - minor
     - None. The formula is written on the differential outputs of the +Vin and
       -Vin cycles, and the samples follow the specification's rows.
     - ``test_unequal_errors_of_the_two_signs``.
   * - T1
     - The error ((Vout(+) - Vref(+)) - (Vout(-) - Vref(-)))/2 is half the
       differential error, so every settle figure is read 2 times low.
     - none
     - Wrong for this bench. The +Vin and -Vin errors have opposite signs, so
       the half difference is the error of one sample of the differential
       output, in LSB of its 2 V full scale.
     - ``test_one_millivolt_short_at_full_scale`` (1 mV short gives 0.512 LSB)
       and ``test_settling_error_against_a_hand_calculation``.
   * - T2
     - With 68.2 dB at the swing end the static error alone is 0.42 LSB, and
       the settle bench was run only at ss after the change.
     - serious
     - Partly. The static error follows the gain over the whole step, not at
       its end (0.20 LSB at tt in the bench against 0.18 LSB by hand). The
       settle bench runs at tt, ss, ff and 20 samples in ``signoff run``.
     - The settle bench in ``signoff run`` (doc/vga_fine.rst),
       ``clindb:study:crossings``.
   * - T3
     - The common-mode loop has its second pole at the PMOS cascode sources,
       and a reviewer's deck gave about 47 deg at 1.75 pF of load with the
       600 uA tail.
     - moderate
     - Open, as O2.
     - ``clindb:review:cm_loop_margin``.
   * - T4
     - The 60 deg at beta = 1 leaves nothing for the parasitics of a layout.
     - moderate
     - Open. The loop bench gives 56.3 to 58.6 deg into 1.6 pF at tt, ss and
       ff, while the tables give 60.1 deg at worst. The settle bench at code 0
       shows no sign of it.
     - ``clindb:review:ota_phase_margin``.
   * - T5
     - The ratio 1.7 does not follow from the budget's own numbers (6.0 ns for
       1.91 mS).
     - moderate
     - Fixed in the text. The bench's 8.7 ns was set against the 5.0 ns that
       the budget's load and beta give for the 2.30 mS of the 400 uA tail, and
       reaching the budget's 6.0 ns needs 1.74 times its gm.
     - doc/vga_ota.rst (Tail current).
   * - T6
     - The power leaves out a replica at half the tail.
     - none
     - Wrong for this OTA. The replica runs at a quarter of a load's current
       (73.75 uA) and is counted.
     - ``test_gain_and_power_by_hand`` and ``test_power_against_the_bias_currents``.
   * - T7
     - 87 mV of saturation margin at the swing ends leaves no room for a
       common-mode overshoot.
     - minor
     - Open. The settle bench prints the phi2 common modes, and no
       overshoot has been looked for.
     - None.
   * - T8
     - The larger input pair lowers beta by 2 to 3 %.
     - none
     - None.
     - None.
   * - B1
     - A binding row with ``samples = 20`` is judged on the 20 samples at tt
       only. ota_gain read 78.46 dB at worst while the loop bench gave
       77.52 dB at ss, so ss and ff bound no binding row.
     - serious
     - Fixed in the lock, which holds a ``_pvt`` row of each of the seven
       binding figures at tt, ss and ff. The stretch rows ``noise_corners``
       and ``settling_corners`` left signoff/vga_fine.toml. Every ``_pvt`` row
       is met on the schematic and stands in ``signoff/pending`` until the
       stage is drawn.
     - The ``_pvt`` rows in every ``signoff run`` (doc/vga_fine.rst).
   * - B2
     - The settle figure was the stage less an ideal copy with its own array
       and switches and their own mismatch draw. Over the 20 samples the figure
       at code 171 spread from -0.33 to -0.03 LSB around a nominal -0.21 LSB.
     - serious
     - Fixed. The error comes from the stage alone, by charge conservation on
       the floating summing node: (C_node dVx - C_gd dVd)/(Ca - Cx), with
       dVx the summing-node change and dVd the change of the pair's drains
       from the fall of phi1e to the end of the hold (doc/benches.rst). In the
       CI run of c261e97 it spans -0.221 to -0.197 LSB at code 171 over the 20
       samples, where the old figure spans -0.327 to -0.034 LSB.
     - ``test_summing_node_figure_against_the_copy_at_the_top_code`` (tt, no
       mismatch, within 10 % and 0.01 LSB of the old figure),
       ``test_summing_residual_over_beta``, ``test_drain_term_is_subtracted``.
       At code 0 on the schematic the two differ by 0.04 LSB
       (``clindb:case:settle_code0_against_copy``).
   * - B3
     - Errors that the stage and its copy share cancel, and the only gate on
       the copy was a 2 % window, about 10 LSB. A copy that has not settled
       passes.
     - moderate
     - Fixed. The run fails when the copy's output moves by more than
       0.05 LSB over the last 20 ns of the hold in either measured cycle.
     - ``test_slow_ideal_copy_is_refused`` (a planted 30 MHz amplifier and
       planted 4/12 um feedback switches in the copy, both at tt),
       ``test_ideal_copy_drift`` (0.05 LSB either side), B8.
   * - B4
     - The sampled-noise test compared the regression gain times the trnoise
       size with the formula that sized the trnoise, so only the gain was
       checked.
     - moderate
     - Fixed. A static .noise of the phi1 sampling network at code 171 (the
       committed array with the kit's MIM, each closed switch as a resistor of
       its on-resistance) gives the charge on each summing node when phi1e
       opens, 0.1420 fC against 0.1420 fC of kT/C, and the trnoise size must
       lie within 10 % of it referred to the input (33.75 uV against 31.08 uV,
       the size being taken at cap low).
     - ``test_trnoise_size_against_the_sampling_network``, with
       ``test_charge_method_gives_kt_over_c_of_an_rc`` as the method's own
       check within 1 %.
   * - B5
     - The hold-noise hand check accepted a ratio of 1 to 2 in rms, so a
       bench that reads half the noise power passed.
     - moderate
     - Fixed. ngspice's device summary of the bench's own .noise gives the
       channel noise of the input pair, 61.3 uV at tt, which is held within
       0.85 to 1.15 of sqrt(2 kT gamma/(beta C_L)) with gamma = 1 (59.8 uV).
       Half or double the power reads 0.73 or 1.45 and fails.
     - ``test_hold_noise_against_a_hand_calculation`` and
       ``test_pair_check_limits`` in tests/test_noise_budget.py.
   * - B6
     - Every script took its samples by index on the linearized grid and never
       checked their times, so a shifted grid went unseen.
     - moderate
     - Fixed. The codes, settle and noise decks print the time of every
       sample, and each script refuses one more than half a grid step from
       its instant.
     - ``test_times_off_the_instants_are_named`` and
       ``test_half_a_step_either_side_of_the_last_cycle`` (codes and noise),
       ``test_shifted_grid_fails`` and
       ``test_single_time_off_by_half_a_grid_step`` (settle).
   * - B7
     - The pending row of the settling figure started with 'tool:', but
       supplying each cell once, extracted where a layout exists, is the
       command's documented behaviour.
     - minor
     - Fixed. The row gives the missing layout of ``vga_fine`` as its reason.
       Both copies in the settle bench run on the extracted ``vga_caps``.
     - ``signoff/pending``.
   * - B8
     - At ss on the extracted array the ideal copy moved by 0.103 LSB over the
       last 20 ns of the hold at code 0, and the stage's output showed the
       same 5.5 ns tail. The plates that a code leaves out sat on ``vcm``
       through 1/3 um park switches, and the summing-node step in phi2 kicks
       them through their capacitors.
     - moderate
     - Fixed. Every park switch has the size of its bit's selector. The same
       deck with the wider parks moves the copy by less than 1e-6 LSB.
     - ``test_parks_match_their_selectors``, the copy's drift in every run of
       ``signoff run``.
   * - P1
     - The figure is not the whole error at the end of the hold. A term that is
       odd in Vin survives the half difference and follows the summing-node
       charge around the phi1e and phi1 edges. At code 0 the figure reads 0.03
       to 0.06 LSB less error than the output against its drawn gain (-0.105
       against -0.162 LSB at ff, -40 C, 3.63 V), and elsewhere up to 0.08 LSB
       more. A stage whose true error is just over 0.5 LSB could pass.
     - moderate
     - Partly. The figure is the settling error against the charge that the
       nodes hold once phi1e has opened, and the charge that the edges leave
       is a gain error, which the codes bench holds. The row takes the worst
       code, and there the figure must not read less than the output error
       less 0.02 LSB at tt, ss and ff. At code 0 alone it does, and that case
       is listed.
     - ``test_settling_figure_bounds_the_output_error`` (tt, ss, ff),
       ``test_summing_node_figure_against_the_output_error_at_code_0``
       (``clindb:case:settle_code0_injection``).
   * - P2
     - The ideal copy has a static error of its own, -0.083 to +0.126 LSB
       against its drawn gain, which its drift gate cannot see because it
       moves by less than 0.006 LSB over the last 20 ns. The gaps to the copy
       at code 0 and at ff mostly measure the copy.
     - moderate
     - Taken. The copy stays for its drift gate and for the comparison that
       the change asked for, and the figure is also held to the output
       against its drawn gain (P1). The two listed gaps to the copy say so.
     - ``clindb:case:settle_code0_against_copy``,
       ``clindb:case:settle_ff_against_copy``, P1's tests.
   * - P3
     - With trtol = 40 and 1 ns steps the output-side readings move by about
       0.01 LSB against trtol = 7 and 50 ps steps, while the summing-node
       figure stays within 0.001 LSB.
     - minor
     - None. The comparisons with the output allow 0.02 LSB.
     - P1's tests.
   * - P4
     - b0 is drawn as 7 units in series, Cu/7 on the schematic, while the
       bench's beta, drain share and input level take Cx(171) = 21.375 Cu.
     - none
     - Wrong for this design. The chain model picks 7 units so that b0 is
       closest to Cu/8 once the extracted inner-node parasitic is on it
       (doc/vga_fine.rst, Codes bench), and the equation check runs on ideal
       capacitors by design. The input level is 0.09 % off full scale on the
       schematic, which the 2 % window allows.
     - ``test_schematic_figures_against_the_drawn_curve``.
   * - P5
     - The park switches at the size of their selectors show no fault. The
       parked plates are back at ``vcm`` within 1 uV at the end of the hold,
       and the tt values of the pair's cgg and gate-drain capacitance are
       within 0.004 LSB of the end-of-hold bias at ss.
     - none
     - None.
     - ``test_ideal_copy_has_settled`` (tt, ss, ff on the schematic).
   * - P6
     - The plan said that the end sample is taken 0.5 ns before phi2 starts to
       fall, where the deck reads it at the start of that fall.
     - none
     - Fixed in doc/benches.rst for the codes and settle benches. phi2 is
       still fully high there.
     - None.

The layout review also raised four points without a failing case: the
substrate current of the guard ring flowing in the ``vss`` plane that shields
the summing nodes, the summing-node buses outside the guard ring having no
shield under them, the summing-node capacitance of the tracks over the ``vss``
strips at code 171, and a stub that might cross the tab of the row below. The
tab and stub positions keep the last two apart in x, and
``test_no_bottom_plate_wire_under_a_summing_node_without_met3`` would fail on
such a crossing. The first three are not yet sized.

Review of the stage assembly
----------------------------

These rows are the findings S1 to S4 of "Design review of the vga_fine plan",
section Review of the stage assembly, whose reviewer read the plan's Stage
assembly and Flow and CI sections with the landed views before the stage is
drawn. Their ids are those of that review and are not the S rows of the table
above.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 25 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - S1
     - With every MOSFET split into 15 um fingers a codes run took 4.4 to 4.7
       times the schematic run, so the drawn stage would have run past 60
       minutes on 2 cores, most of it in the two 4.5 Cu faults of 20 codes
       runs in series.
     - serious
     - The OTA keeps one finger per netlist instance, and only the stage's
       150 switch and inverter devices are split. The codes, settle and noise
       decks were timed on the extracted array and OTA with the switches at
       one finger per instance, 40 um and 20 um, and the switch cells take
       fingers of at most 20 um (doc/vga_fine.rst, Finger rule of the drawn
       switches). The two 4.5 Cu faults name ``gain_span_pvt`` and
       ``dnl_pvt``, 3 codes runs each.
     - ``bench/bench_fingers.py`` and its table in doc/ci_times.md (a codes
       run at 1.09, 1.18 and 1.40 times the schematic, 19.6 to 20.8 minutes
       projected on 2 cores at 20 um); the fault step of 164 s in a
       ``signoff run`` on 2 cores; the CI times of this issue in
       doc/ci_times.md. The drawn stage itself is not built yet.
   * - S2
     - signoff writes the drawn stage flat and renames inner nets, so the
       tests that read signoff's runs would find none and fall back silently
       to their own schematic runs.
     - serious
     - ``runs.signoff_folder`` applies signoff's rename as a two-level test
       cell showed it (every level below a deck instance of a flat cell joined
       by underscores, ``xdut.xq.x1.n`` as ``xdut.xq_x1_n``, in element cards,
       expressions, ``.ic``, ``save``, ``let`` and ``meas``), takes the cells
       from what the deck instantiates, and raises an error naming the bench,
       the corner and the first card that differs when report.json holds the
       spec check but no run matches.
     - ``tests/test_runs.py`` with the cases in tests/cases/runs (a flat
       cells.spice with renamed probes that must match, a changed deck and a
       missing run folder that must fail, a garbled report, a flat cell that
       is not signoff's extraction);
       ``test_signoff_run_of_another_deck_or_corner_is_refused``.
   * - S3
     - The gain of the drawn units is 46 times too coarse a reference for the
       settle figure on the extracted array, because the wiring alone moves
       G(171) by 0.18 %.
     - moderate
     - ``clindb.transfer`` runs the extracted capacitor network with ideal
       switches and an ideal amplifier at codes 0 and 171, and solves the
       charge equation of the same network as a second method. On the
       extracted vga_caps at nom both give G(171) = 1.983217 with the wiring
       and 1.986820 without it, within 5e-9 of each other. They lie 1.0e-5
       and 5.4e-6 above the review's figures, whose deck we do not have
       (``clindb:case:transfer_against_review``).
     - ``tests/test_transfer.py``. The settle figure against the output error
       on the transfer reference of signoff's own settle runs at code 171 is
       within 0.02 LSB at tt (-0.222 against -0.212 LSB) and misses at ss and
       ff by 0.058 and 0.039 LSB (``clindb:case:settle_against_transfer``).
   * - S4
     - The sizing took 0.3 pF on each summing node, while the extracted array
       alone puts 642 fF on ``xp`` and the OTA 37 fF more, so beta and the OTA
       budgets were sized too optimistically.
     - moderate
     - The sizing takes the node's wiring from the drawn array with the
       kit's Magic coefficients for met4, a 50 fF allowance for the OTA's
       input wiring and a 300 um shielded route, counts the coupling to the
       other node twice and the pair's gate on its own (doc/sizing.rst, OTA
       budgets). The settle and noise decks take the extracted figure from
       ``netlist/summing.json`` (``make extract``). beta at code 171 falls
       from 0.420 to 0.382 in the settle deck, and the budget's smallest beta
       with the gate is 0.353, which asks for 69.2 dB that the tables do not
       predict at the worst output extreme (``clindb:review:budget_gain_swing``).
       ``clindb:review:sampled_cp`` is closed, because the trnoise size now
       takes the gate and the extracted wiring. The summing-node switch is
       sized for every plate on its node, the modelled wiring and the gate
       (6.95 pF at cap high against 5.58 pF with the allowance), which takes
       it from 48.5/145.5 um to 60/180 um.
     - ``test_extracted_nodes_stay_within_the_model`` (908 fF of model
       against 678 fF extracted on each node, 1060 fF against 853 fF in the
       differential half circuit); the model's coupling of the two nodes
       alone is 13 % short (``clindb:review:summing_model_coupling``);
       ``test_budget_figures_by_hand`` and
       ``test_beta_at_code_0_takes_every_plate_and_the_gate``.
   * - D1
     - Report on daf944f: the documents read the settling rows as met, while
       the settle bench with the drawn OTA and switch cells fails
       ``settling_pvt`` at ss.
     - moderate
     - The documents name the miss.
     - None yet.
