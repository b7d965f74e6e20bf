Design review
=============

Findings R1 to R8 are those of the design review of the channel plan (Design review of the channel
plan, the findings table), which was made before any design work by reviewers who had only the
requirements and the plan. Each comes with the case that fails, and every one changed the plan.
Cases S1 to S4 come from a second reading of the plan and the specification, filed as an issue; S4
was shown here with the ota_ac bench, and the others wait for the parts they concern. Findings
T1 to T5, with the figures in their rows, come from one reviewer who read the changed plan with
only the requirements and the plan (Design review of the channel plan, Review of the plan change
after the first cells). Where the part a finding concerns is not built yet, the rule
is written into its row of signoff/pending, and the test that will cover it is marked as not yet
written. Findings W1 to W5 come from one reviewer who read the requirements, the whole plan and
its change after the modulator cells (Design review of the channel plan, Review of the plan change
after the modulator cells), and the rows of W2 to W4, which are still open, name the part that
will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The decision latched at the end of cycle n drives the DAC in cycle n+1, so counting latched
       decisions misses cycle 0 and counts a decision that drives nothing. With the previous pixel
       ending on 0 and x = 0.15 V the reconstruction is off by one DAC step (12.5% of full scale).
     - high
     - rst presets the decision flops to a fixed code, and D_R and D_S count the DAC codes applied
       in cycles 0 to 3 and 4 to 7. The model, the Verilog and the XSPICE logic share this rule.
     - cycle model: tests/test_modulator.py (latched count one step off, pixels after different
       last decisions, ramp both ways); Icarus: tests/test_rtl.py (pixels after different last
       decisions, a planted carried decision caught); XSPICE: make logic-check and
       tests/test_conversion.py::test_ramp_codes_follow_the_model_at_tt
   * - R2
     - With only the swapped phia and phib at the block, the summing-node switches would swap too.
       The integrator then stays non-inverting, and with v_r = v_s = V_cm + 0.2 V the HG state
       leaves its swing in cycle 7.
     - high
     - The block gets unswapped early phases phi1e and phi2e for the summing-node switches, and
       phia and phib for the input and DAC switches only.
     - cycle model: tests/test_modulator.py (v_r = v_s gives zero, v_s = v_r - 0.3 V gives
       +0.3 V); the channel netlist has the pins (tests/test_netlist_channel.py), and make
       logic-check converts v_r = v_s at two levels and the sign case on the schematic channel;
       LVS waits for the channel layout
   * - R3
     - The summing-node switches do not swap, so the OTA offset integrates with one sign in all
       8 cycles, about 13 V_os in HG and 9 V_os in LG. A shared V_cm fit leaves 0.89% of full scale
       for offsets of +2.5 mV and -2.5 mV.
     - high
     - The calibration fits V_cm per modulator with G and Delta V_ref, at points where both
       modulators change D_F, and refuses symmetric points that make the fit singular.
     - cycle model: tests/test_modulator.py (offset gains of 13.3 and 9.3 for +2 and -2 mV);
       tests/test_calibration.py (+2 and -2 mV both ways within 0.05% of full scale, a shared
       V_cm past 0.5%, points that leave a count unchanged refused as singular); the conversion
       bench's calibration pixels and its 30 samples at tt in signoff
   * - R4
     - With INV inverted the fit stops at its bounds check and error_pct_fs is never printed, so
       the fault shows as a missing figure and is never caught.
     - high
     - The bench post-processing always prints error_pct_fs, using the nominal values when the
       calibration fails, and prints cal_ok = 0 with the reason. S3 sharpens this.
     - benches/conversion.py prints error_pct_fs = 100 with cal_ok = 0 and the reason when the
       calibration fails (singular points, or G, the DAC step or an offset out of bounds), and
       the nominal error apart (tests/test_conversion.py, tests/test_calibration.py). The
       inv_polarity_inverted fault is caught by make logic-check, an own test, in place of the
       reconstruction row (MENOS architecture, section Faults); tests/test_conversion.py holds
       sign-inverted pixels to fail that check.
   * - R5
     - The per-sample noise is 2kT(C_s + C_dac)/C_s^2, not kT/C_s, and a source in series with vcm
       also feeds the bottom plates, so OTA noise reads sqrt(2) high while its flicker cancels.
     - high
     - The sizer counts all sampled noise with targets of 150 uV at tt and 160 uV at ss_hot. The
       OTA non-inverting inputs get their own pin vcmo for the noise source.
     - not yet written (.noise of the static configuration, 1 mV at vcmo moving the HG residue
       by 13 mV, three ss_hot noise runs)
   * - R6
     - At the planned 2.5 s of CPU per simulated microsecond CI takes about 62 minutes on 2 cores,
       and at the only measured rate of 5.5 s it takes about 115.
     - high
     - The rate is measured in the first issue on an extracted switched-capacitor integrator, and
       every bench gets an allowance from it. No row, corner or sample count is cut.
     - doc/ci_budget.rst (benches/ci_cost.py on benches/integrator_cost.sp)
   * - R7
     - A patch to the netlist alone leaves the drawn tail whole, so the extracted netlist that the
       settling row simulates is healthy, and at tt a halved tail may still pass.
     - medium
     - The tail size lives in cells/ota_sizes.toml, which both the netlist template and the layout
       generator read. The sizer prints its halved-tail prediction at each corner.
     - the halved-tail prediction that ``make sizes`` prints (settling fails at all three
       corners); the ota_tail_halved fault comes with the settling bench
   * - R8
     - The MIM corners scale every capacitor together, so G moves only with mismatch, and a check
       of "within one trim step" passes with a doubled MSB.
     - medium
     - The trim range covers three sigma of mismatch plus the predicted systematic error, and every
       code step must be one LSB within 25%.
     - tests/test_trim.py (MSB doubled and removed, an LSB 24%, 26% and 30% off), the
       g_trim_out_of_range fault (``make trim-check`` in ``signoff run``); the range is now that
       of T5
   * - S1
     - HG clips in the reset half and stays clipped, so the residue and counts look normal. With
       C_s/C_f = 1, C_dac/C_f = 0.5, Delta V_ref = 0.8 V, v_r = +0.8 V and v_s = +0.1 V the HG
       result is 0.4 V instead of 0.7 V, and nothing selects LG.
     - high
     - The HG or LG select also takes LG when the two reconstructions differ by more than their
       combined error limits. The model vectors and the conversion ramp get points with v_r outside
       the HG range.
     - cycle model and select: tests/test_modulator.py (the case's numbers, HG wrong without an
       extreme count, LG chosen), replaced by the threshold of T4; the conversion ramp holds 8
       pixels with v_r outside the HG range, and the Icarus vectors hold the case itself
   * - S2
     - A white trnoise source at vcmo with the rms of the OTA flicker adds like independent samples
       (about 4.7 times at v_o) where real flicker adds like the offset (13 times). The row can read
       170 uV for a true 296 uV, and a check of rms alone agrees.
     - high
     - The noise bench drives vcmo with separate white and 1/f sources fitted to the .noise
       spectrum, and adds the flicker below 1/(32 us) from .noise, scaled by the offset gain.
     - not yet written (noise bench is not built)
   * - S3
     - A channel whose calibration fails, for example with a trim step 30% off, still prints an
       error_pct_fs below 0.5 from the nominal values, so the row passes for a channel the tool
       cannot calibrate.
     - high
     - A failed calibration prints error_pct_fs = 100 with its reason, so the figure is present and
       the row fails.
     - not yet written (calibration is not built)
   * - S4
     - The residue is valid only for the non-overlap gap before the next reset, so a capacitor must
       track each output in cycle 7, and the plan loaded the outputs with nothing. At ss_hot the
       ota_ac bench gives tau = 3.9 ns with no hold load, 4.9 ns with 0.2 pF and 9.2 ns with 1 pF,
       against 5.8 ns.
     - high
     - specs/channel.toml adds a 0.2 pF residue hold capacitor per output (36 uV input-referred
       kT/C at 27 C after the gain of 4, from sqrt(kT/C)). The sizer and the ota_ac bench include it. The settle,
       conversion and noise benches must load the outputs with it too.
     - ota_ac bench (load of 0.26 pF); settle, conversion and noise benches not yet written
   * - T1
     - The flicker below 1/T of a run was to be added to vin_rms_uv with the offset gain of 13,
       which takes the OTA input to the residue, although vin_rms_uv is referred to the input, where
       the gain is 13/4 = 3.25 in HG. With 40 uV of flicker and a 24 us run the bench would add 118
       to 140 uV instead of about 30 uV, and 3% to 14% of CI runs would fail at random. The budget
       lines also summed to 152 uV against the target of 150 uV.
     - high
     - The added flicker is referred to the input by (C_s + C_dac) 2M / C_f over M C_s / C_f and
       compared once with a hand calculation. The OTA thermal line is 85 uV, so the lines sum to
       149 uV at tt, and the sizer holds ss_hot at 160 uV. The kT/C of the hold switch, which has
       no pin for a source, is added from the extracted hold capacitance and printed apart.
     - not yet written (unit test of both added terms against a hand calculation, and the pixel
       count recomputed from the bound), since the noise bench is not built. Design.figures in
       menos/sizing/ota.py gives flicker_uv as the 1/f density of the input pair, the sources and
       the mirror integrated from 1/(32 us) to f_clk/2 and multiplied by 2(C_s + C_dac)/C_s, which
       is the input-referred factor of the fix (3.33 with the capacitors of specs/channel.toml).
       It adds no flicker below 1/T and no hold switch kT/C, and no test compares it with a hand
       calculation. The lower edge of its band is 1/(32 us), while the planned noise run is 24 us.
   * - T2
     - The CI budget took the rate of the extracted integrator deck, 8.1 s/us, for the whole
       channel, although two thirds of that time goes into its one OTA. The channel holds two OTAs,
       two comparators, the trim bank and the hold switches, so at today's finger count it runs at
       16 s/us or more and CI takes over 60 minutes even on 8 cores. The 20 us conversion run also
       left no time for the trim step check.
     - high
     - The extracted channel, with R and C as the specification asks, holds at most 160
       transistors, and the layout generator counts them and refuses a channel over the budget.
       The conversion run is 24 us. The rate of the extracted channel is measured as soon as it
       exists, as a ratio to the schematic integrator deck.
     - menos.netlist counts one transistor per finger in the channel and refuses more than 160
       (tests/test_netlist_channel.py); the schematic channel holds 158. The schematic channel's
       rate and its ratio to the integrator deck are in the CI budget page. The layout generator's
       count and the extracted channel's rate wait for the channel layout.
   * - T3
     - If the hold switch closes at the start of the integration phase of cycle 7, the OTA first
       pulls the hold capacitor from the previous pixel's residue, up to 1.2 V away, and then
       settles the step, which leaves an error of about 1.2% at the end of the phase. A settle
       bench that steps any other cycle passes. The hold window is 875 ns, not 1 us, because the
       hold closes again in cycle 7 of the next pixel.
     - high
     - The hold closes at the start of the sampling phase of cycle 7, so the OTA restores it before
       it integrates, and the settle bench steps cycle 7 with the hold closed. The window is stated
       as 875 ns, and the residue buffer of the next release reads within it or alternates two hold
       capacitors.
     - benches/settle.sp steps cycle 7 of both modulators with the hold closed from the start of
       the sampling phase, and its pixels hg_far and lg_far start from a residue held at the far
       end of the range (HG clipped, LG at vcm - 0.78 V), so the OTA restores 1.2 to 1.3 V before
       it steps; tests/test_settle.py holds the schedule, and the integrator_settling rows judge it
       (doc/design.rst, The settle bench)
   * - T4
     - With a 2 V full scale the row allows 10 mV, while the combined error limits of S1 allowed
       20 mV. An HG result 15 mV off after a small clip is kept beside an LG result 2 mV off, and
       the row fails. The test also needs calibrated results, which the XSPICE and Verilog logic
       do not have, since they see only counts.
     - medium
     - The logic flags saturation from extreme counts only. The reconstruction makes the final
       choice, with a threshold no greater than the row's limit less the worst LG error. This
       replaces the combined error limits of S1.
     - reconstruction.agreement_threshold gives the row's limit less the worst LG error (0.25% of
       full scale in specs/channel.toml), 5.3 mV, and select also takes LG for an HG residue
       beyond 0.7 V. tests/test_conversion.py holds the select at the threshold and just past it
       in both orders, and with HG clipped by a few millivolts less and more than the threshold
       allows. The logic flags D_F = 8 only, since with the preset counted the low end gives no
       count of its own (Design, section Digital logic).
   * - T5
     - With four bits over six sigma, a Monte Carlo sample at 3.3 sigma is left 0.3 sigma from
       nominal after the last code. That failed the check of "within half a trim step", so the bench
       printed error_pct_fs = 100. The seeds are fixed, so such a seed set fails the row in every
       CI run, and about 4% of seed sets hold one.
     - medium
     - The trim range covers 4.5 sigma of mismatch plus the predicted systematic error, in place of
       the three sigma of R8. Calibration fails when the G error left after trimming exceeds what
       the reconstruction budget allows, or when a step is more than 25% off one LSB. The
       g_trim_out_of_range fault resizes a capacitor past the wider range.
     - tests/test_trim.py (a sample at 4.5 sigma each way trimmed, G just inside and just past
       the reach of the end codes); the kit's smallest MIM sets the LSB, so the bank reaches
       -1.91% to +1.67% against the 0.43% needed (Design, section G trim bank); the
       g_trim_out_of_range fault in ``signoff run``
   * - W1
     - phi2e is high for 57 ns, and in cycle 7 the hold opens as it falls. A settle_ns of 62 ns
       counted from the phase edge with a 5.8 ns tail leaves the output 2.4 mV (0.24%) from its
       final value when the hold opens, and the row passes. A window with no end takes in the latch
       kick (5.3 mV at ss_hot) 59 ns after the edge, and every OTA fails.
     - high
     - settle_ns counts from the start of the integration half period, 62.5 ns into the cycle, to
       the last entry into the 1 mV band. The final value is read at the end of a stretched copy of
       cycle 7 with no latch edge inside it, where the output must move less than 10 uV over the
       last 50 ns. The project's integrator_settling_in_phase rows hold the same figure to 59 ns, where phi2e
       starts to fall, and the locked rows stay at 62.5 ns.
     - tests/test_settle.py: test_settle_time_just_inside_and_past_each_row (58.8, 59.2, 62.3
       and 62.7 ns, rising and falling), test_the_worse_modulator_sets_settle_ns and
       test_the_worse_step_of_a_modulator_counts (both orders),
       test_a_drift_just_under_10_uv_passes, test_a_stretched_phase_still_moving_fails,
       test_a_kick_after_the_phase_end_leaves_held_alone, test_an_overshoot_gives_the_last_entry,
       test_the_stretched_cycle_moves_only_the_edges_of_phase_2 and
       test_no_latch_edge_lies_inside_a_window; the integrator_settling_in_phase and integrator_settling_in_phase_mismatch
       rows on settle.settle_ns in signoff/channel.toml
   * - W2
     - Running every channel bench on signoff's full netlist at three corners as well adds 144 us,
       110 to 124 CPU minutes, so CI takes 102 to 108 minutes at 24 s/us, and 166 to 184 minutes
       if the channel layout lands at today's rate. Twenty noise pixels at 160 uV give 1.4e-3 to
       2e-3 spurious failures per CI run, not 1e-3.
     - high
     - The extraction comparison runs at tt in CI, and at three corners when the layout or the
       extraction script changes. The rate target becomes about 21.5 s/us, the levers land before
       the channel's layout, and the noise bench takes its pixel count from the chi-square bound
       (22 to 23 pixels at 160 uV).
     - open. The CI budget issue will cover it by running the extraction comparison at tt in CI
       and giving its measured cost in CI budget.
   * - W3
     - Two trnoise runs of 20 pixels differ by about 33 uV at random, against 10 uV, a tenth of the
       noise margin, so the extraction comparison agrees at all three corners about 1% of the time.
     - high
     - The noise bench is compared with repeatable noise (trrandom, or one noise file read by both
       runs), pixel by pixel.
     - open. The noise bench does not exist yet, and its comparison with repeatable noise, pixel by
       pixel, will cover it. The rule stands in the cms_noise row of signoff/pending.
   * - W4
     - An extracted trim step of 1.20 LSB passes a check at 25%. One LSB unit varies by 0.87%, so
       the step from code 7 to 8 has a sigma of 3.4% of an LSB, and at least one of 30 samples
       passes 1.25 LSB with a chance of 89%, which gives cal_ok = 0 in every CI run. The sizer runs
       before any layout exists, so it cannot check extracted weights.
     - medium
     - A build step after extraction holds the extracted steps within 10% of an LSB, or the LSB
       unit is made larger.
     - open. The channel cell's trim step check after extraction will cover it, with the
       conversion rows over 30 samples on the extracted channel. That check is not written yet.
   * - W5
     - At 3.135 V the OTA swings from 0.63 to 2.47 V, 0.82 V from vcm. A step ending 1 V above vcm
       needs 2.65 V, where ota_swing finds the gain 20 dB down, so the bench times a clipped step
       or fails for lack of swing.
     - medium
     - The steps run from vcm - 0.5 V to vcm + 0.5 V and back. In the far-end runs the hold
       capacitor still holds a residue at the far end of the range (HG clipped by the previous LG
       pixel, LG at about -0.78 V), so the OTA restores 1.2 V or more before it takes the 1 V
       step.
     - benches/settle.py prints the amplitude of every step beside its settle time, and
       tests/test_settle.py holds it (test_every_step_prints_its_amplitude_with_its_sign reads
       1.0000 V and -1.0000 V for 1 V steps and -0.82 V for a clipped one). In the cycle model
       every step starts 0.5 V from vcm and is exactly 1 V (test_every_step_is_exactly_1_v), and
       each modulator steps up, back and from a far residue
       (test_each_modulator_steps_up_back_and_from_a_far_residue). No row judges the amplitude,
       so a clipped step on the channel shows only in the printed figures.

Trim search
-----------

The trim bank, the trim search with the decisions held and the hold switch dummies (commits
2f56f27 to 9e681e5) were read by one reviewer with no part in them, who had the plan, the earlier
review, the change and its design notes, and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The search divides HG residue differences by the nominal g_LG, so it reads HG's residue
       gain in full, while the calibration's fit takes its DAC step from LG and reads G against LG.
       At ss_hot (``signoff sim signoff/channel.toml conversion --schematic --corner
       tt,ss_hot,ff_cold --samples 0`` at commit 9e681e5) the search reads G 0.93% low at code 0 and
       chooses code 12, where the fit finds G = 2.0160, 0.80% from 2, while code 9 would give about
       +0.08%. With half an LSB of choice and about 0.09% sigma between the two measures, the
       reviewer's calculation (not rerun here) puts about 6.5% of ss_hot Monte Carlo samples past
       the 1% allowance, each printing error_pct_fs = 100.
     - medium
     - The search now measures G at code 0 as the fit does. Two free pixels at code 0, 0.5333 V
       apart, give G, the DAC step and both V_cm from the same four equations, and five held
       pixels (code 0 and each bit alone at +0.60 V) give the bit weights. The run is 25 us. The
       low reading at ss_hot is HG's incomplete settling, which scales each cycle's input and DAC
       charge alike (Design, section Calibration).
     - tests/test_trim.py::test_a_residue_gain_error_leaves_the_code_nearest_the_fitted_g and the
       same with the error the other way; the 20-sample Monte Carlo runs at ss_hot and ff_cold of
       Design, section Calibration

Plan change after the channel netlist
-------------------------------------

Findings V1 to V4 come from one reviewer who read the changed plan with only the requirements and
the plan (Design review of the channel plan, Review of the plan change after the channel netlist).
Each was checked against the plan's numbers and accepted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - xtrtol 7 was to be allowed once its figures stayed within a tenth of each margin. The noise
       margin is 100 uV, so a tenth is 10 uV, while two trnoise runs of 20 pixels differ by about
       33 uV at random. A harmless setting then passes at both extremes about 5% of the time, and a
       real 20 uV shift passes 20% of the time. In the conversion bench G at code 0 moved by 0.001,
       a fifth of a trim step, enough to change a code choice or the 25% step check.
     - high
     - A bench takes xtrtol 7 only after runs at trtol 1 and at xtrtol 7 agree at all three corners
       within a tenth of each figure's margin and in every decision inside the bench (the trim
       code, each code step, every count and code, the HG or LG kept in each pixel). The noise
       bench will be compared with repeatable noise (trrandom, or one noise file read by both
       runs), pixel by pixel.
     - ``python3 -m menos.xtrtol`` and tests/test_xtrtol.py (each figure and step just inside and
       just past a tenth of its margin both ways, a changed code, count, select or calibration
       outcome, missing and garbled runs); its runs in CI budget, section xtrtol 7 on the conversion deck. The noise rule
       is in the cms_noise row of signoff/pending until that bench exists.
   * - V2
     - Benches that keep trtol 1 run at about 32 s/us on the slower machine, not 21, which puts CI
       near 100 minutes, and near 120 if no bench passes the comparison. With the rows split, the
       tail fault reruns the three-corner row, 6 runs and not 66, and the per-transistor cost was
       measured on the slower machine, not the faster.
     - medium
     - The budget gives CI at xtrtol 7, with noise and settle at trtol 1, and at trtol 1
       everywhere, counts the fault at 6 runs and names the machine. Each OTA's finger reduction
       lands before the extracted channel, so that no case reaches 120 minutes.
     - CI budget (the measured clean-clone runs with their processor, and the failed xtrtol
       comparison that leaves the conversion bench at trtol 1); the order of the finger reduction
       is written into the channel_width row of signoff/pending until the channel layout exists
   * - V3
     - A guard ring rule that checks the rings the layout generator declares passes when a patch
       deletes a ring together with its declaration, so guard_ring_removed is never caught, and a
       real generator bug would pass the same way.
     - high
     - The rule takes the device groups that need rings from a table in rules/ that names devices
       of the schematic netlists, finds them in the GDS and requires a closed ring of the right tap
       type tied to its supply around each.
     - rules/guard_rings.py with its table rules/guard_rings.toml. Its tests draw a case whose
       generator drops the ring and everything it would declare, and still fail it. The
       guard_ring_removed fault patches the comparator generator the same way, and signoff runs it
       as a command fault (doc/design.rst, section Guard rings)
   * - V4
     - vo_hg and vo_lg connect only to their 0.2 pF capacitor and an open switch while hold is
       open, so a bench that starts there needs ngspice's transient fallback, like the trim nodes
       t_k of bits that are off. A bleed that keeps the droop under 100 uV over 875 ns at 1 V
       needs more than 44 GOhm.
     - medium
     - Every bench starts with hold closed, and nothing bleeds the hold capacitor. Each trim node
       has a PMOS to vcm that conducts while its bit is clear. menos.dcpath lists every node
       without a DC path in a bench's state at t = 0, and the list is empty.
     - ``make dc-paths`` and tests/test_dcpath.py (every bench state empty, a trim PMOS removed
       and hold started open listed); the conversion bench's operating points converge without
       signoff's fallback note (Design, section Conversion bench)

The S4 figures come from ``signoff sim signoff/channel.toml ota_ac --schematic --corner ss_hot
--samples 0 --at cload=0.06p,0.26p,1.06p`` at commit 82d6b5e, on the schematic OTA.
