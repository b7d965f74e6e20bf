Design review
=============

Findings R1 to R8 are those of the design review of the channel plan (Design review of the channel
plan, the findings table), which was made before any design work by reviewers who had only the
requirements and the plan. Each comes with the case that fails, and every one changed the plan.
Cases S1 to S4 come from a second reading of the plan and the specification, filed as an issue; S4
was shown here with the ota_ac bench, and the others wait for the parts they concern. Where the part a finding concerns is not built yet, the rule
is written into its row of signoff/pending, and the test that will cover it is marked as not yet
written.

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
       last decisions, ramp both ways); the Icarus test is not yet written
   * - R2
     - With only the swapped phia and phib at the block, the summing-node switches would swap too.
       The integrator then stays non-inverting, and with v_r = v_s = V_cm + 0.2 V the HG state
       leaves its swing in cycle 7.
     - high
     - The block gets unswapped early phases phi1e and phi2e for the summing-node switches, and
       phia and phib for the input and DAC switches only.
     - cycle model: tests/test_modulator.py (v_r = v_s gives zero, v_s = v_r - 0.3 V gives
       +0.3 V); LVS with the new pins and the channel bench are not yet written
   * - R3
     - The summing-node switches do not swap, so the OTA offset integrates with one sign in all
       8 cycles, about 13 V_os in HG and 9 V_os in LG. A shared V_cm fit leaves 0.89% of full scale
       for offsets of +2.5 mV and -2.5 mV.
     - high
     - The calibration fits V_cm per modulator with G and Delta V_ref, at points where both
       modulators change D_F, and refuses symmetric points that make the fit singular.
     - cycle model: tests/test_modulator.py (offset gains of 13.3 and 9.3 for +2 and -2 mV);
       the calibration tests and the conversion Monte Carlo are not yet written
   * - R4
     - With INV inverted the fit stops at its bounds check and error_pct_fs is never printed, so
       the fault shows as a missing figure and is never caught.
     - high
     - The bench post-processing always prints error_pct_fs, using the nominal values when the
       calibration fails, and prints cal_ok = 0 with the reason. S3 sharpens this.
     - not yet written (unit test on sign-inverted residues, inv_polarity_inverted fault)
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
     - not yet written (calibration tests with the MSB doubled and removed, g_trim_out_of_range
       fault)
   * - S1
     - HG clips in the reset half and stays clipped, so the residue and counts look normal. With
       C_s/C_f = 1, C_dac/C_f = 0.5, Delta V_ref = 0.8 V, v_r = +0.8 V and v_s = +0.1 V the HG
       result is 0.4 V instead of 0.7 V, and nothing selects LG.
     - high
     - The HG or LG select also takes LG when the two reconstructions differ by more than their
       combined error limits. The model vectors and the conversion ramp get points with v_r outside
       the HG range.
     - cycle model and select: tests/test_modulator.py (the case's numbers, HG wrong without an
       extreme count, LG chosen); XSPICE logic and ramp bench are not built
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

The S4 figures come from ``signoff sim signoff/channel.toml ota_ac --schematic --corner ss_hot
--samples 0 --at cload=0.06p,0.26p,1.06p`` at commit 82d6b5e, on the schematic OTA.
