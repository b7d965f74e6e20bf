Sizing of the OTA and the comparator
====================================

The HG integrator OTA is a folded cascode with an NMOS input pair, PMOS folding sources and
cascodes, and a wide-swing NMOS cascode mirror as its load. One reference current of 5 uA enters
the pin ibias and sets every bias. ``make sizes`` sizes it from the gm/ID tables and writes
cells/ota_sizes.toml, the one file that the netlist template and the layout generator both read.

The gm/ID tables
----------------

menos.gmid sweeps a 10 um wide sg13_hv_nmos and sg13_hv_pmos side by side in one ngspice deck per
corner, over VGS from 0 to 3.5 V in 20 mV steps, VDS from 0.05 to 3.3 V in 50 mV steps, and the
lengths 0.45 (0.4 for the PMOS), 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 5 and 10 um. The corners are read from
signoff/channel.limits.toml, so the sizer works at exactly the corners that sign-off judges. Each
point keeps ids, gm, gds, gmb, cgg, cgs, cgd, the gate-drain overlap cgdol, the drain junction cjd,
vth, vdss, sid and sfl of the PSP operating point. The tables are kept in build/gmid and are swept
again when they are missing, unreadable or made with other lengths or quantities (about 20 s a
corner).

A lookup gives one figure at a length, a VDS and one of gm/ID, VGS or ID/W::

    table = menos.gmid.load("ss_hot")
    table.lookup("nmos", "ID_W", l=0.6, vds=1.5, gm_id=16)

Along the VGS sweep and over VDS it interpolates linearly. Between two lengths it interpolates on
log-log axes, a straight line of ln(quantity) over ln(L), because the current density falls about as
1/L, gds faster and the capacitances grow with L, each close to a power of L. The lookup first
interpolated on a straight line in L, which read ID/W up to about 7% high midway between two of the
table's lengths. tests/test_gmid.py (test_lookup_between_lengths_against_op) holds the log-log
lookup at L = 4 um, between 3 and 5 um, within 2% of an .op of the same device and bias for both
devices, and also checks that the straight line in L at that point lies more than 3% high, so the
tolerance tells the two apart. The 0.5 um length was added because the current density bends most
between 0.45 and 0.6 um.

The change moved two sizes of the OTA, both cascode gate diodes whose length the sizer solves for
a voltage: XMpb2 from 5.15 to 5.35 um and XMnb3 from 7.3 to 6.5 um. Their length is now found with
a root search over the log-log lookup instead of a straight line between two lengths. No other size
moved, and the OTA current moved by less than 0.1 uA. The comparison with the sized schematic below
was run again at the commit it names.

A point outside the table (a length, VDS, VGS, gm/ID or current density it does not hold) raises
an error instead of extrapolating. The tables hold VSB = 0 only.

How the sizer works
-------------------

Each device gets a length and a gm/ID, chosen once:

.. list-table::
   :header-rows: 1

   * - role
     - devices
     - L (um)
     - gm/ID
     - reason
   * - input pair
     - XMin1, XMin2
     - 0.6
     - 16 at ss_hot
     - moderate inversion keeps C_in near 80 fF, a fifth of what the PMOS pair would need
   * - tail and NMOS bias
     - XMtail, XMnb0, XMnb1, XMnb2
     - 2
     - 10 at tt
     - the longer device halves the mirror error from the VDS difference to the diode
   * - folding sources and PMOS bias
     - XMps1, XMps2, XMpb1, XMpb3
     - 1
     - 8 at tt
     - the PMOS has an Early voltage of 80 V at this length
   * - PMOS cascodes
     - XMpc1, XMpc2
     - 0.6
     - 12 at tt
     - the folding pole stays above 350 MHz
   * - NMOS cascodes and mirror
     - XMnc1, XMnc2, XMnm1, XMnm2
     - 1 and 2
     - 12 and 10 at tt
     - the NMOS has an Early voltage of 10 V at 1 um, so the mirror takes 2 um

The mirrors are built from unit fingers of 2.5 uA, so their ratios are whole numbers of fingers
and do not depend on how a finger's width behaves. The sizer then raises the tail by one unit at a
time until the worst-corner tau is below 5.8 ns divided by the gm margin of 1.1. The feedback
factor and the load are those of the HG integration phase, with C_f = C_s = 0.9 pF,
C_dac = 0.6 pF, 50 fF on the summing node and 0.26 pF on the output (the 0.2 pF residue hold
capacitor of the second review, the comparator and the wiring).

Two rules come from simulation of the sized schematic rather than from the equations.

- The folding sources carry at least 0.9 times the tail current. With less, the folding node on
  the mirror side collapses by almost 2 V while the pair slews, and its recovery sets the settling
  time. ``python3 -m menos.sizing.check --source-to-tail 0.75 0.8 0.85 0.9`` at commit 4cb9fae
  sizes the OTA for each ratio and runs the ota_step bench at ss_hot:

  .. list-table::
     :header-rows: 1

     * - ratio aimed at
       - ratio at tt
       - OTA current (uA)
       - settling with the 4 ns of gaps (ns)
     * - 0.75
       - 0.768
       - 89.5
       - 65.5
     * - 0.80
       - 0.816
       - 94.8
       - 60.6
     * - 0.85
       - 0.864
       - 100.0
       - 56.4
     * - 0.90
       - 0.911
       - 105.3
       - 53.2

  0.9 leaves 9 ns below the 62.5 ns of the settling row within the 110 uA budget.
- The cascode gate diodes (XMpb2, XMnb3) are sized from the tables so that the folding sources
  keep 0.5 V and the mirror devices 0.45 V. The tables hold VSB = 0, and the cascodes sit above
  their bulk, so 0.18 V (PMOS) and 0.12 V (NMOS) are added to the diode voltage. These allowances
  are the shortfall seen on the schematic at tt without them.

The mirror currents are computed from the tables at each device's own VDS, so the prediction
carries the mirror errors too. The predicted OTA current agrees with the simulation within 0.5%
(current_ua in the comparison below).

Predicted figures
-----------------

The generated block below holds the sizes, the figures at each corner, the goals at their worst
corners and the prediction for the halved tail. It is written by ``make sizing-check`` (which runs
``python3 -m menos.sizing.check``) at the commit it names.

.. include:: sizing_check.inc

Notes on the comparison
-----------------------

Every figure lies within its tolerance, and every tolerance is well inside a factor of 2, so a
halved gm or a doubled load would show. The tolerances follow from what each equation leaves out.

- The open-loop unity-gain frequency is predicted 20 to 27% high, because the sizer's GBW leaves
  out the pole of the mirror at about 100 MHz, through which half of the signal passes. The hand
  calculation of menos.opcheck includes it, and tests/test_opcheck.py holds it within 25% of the
  bench.
- The 1/f density at 1 kHz is predicted about 19% high. The sizer adds the flicker of the sources
  and the mirror devices with the same weight as the input pair's.
- The settling time is the prediction without the 4 ns of non-overlap gaps against the ota_step
  bench, which steps the output by 1 V from vcm - 0.5 V. The equation slews over the step plus
  the output's first move the wrong way (0.4 V for these capacitors, a hand figure held in
  tests/test_equations.py) and then settles linearly.
- The slew rate is the tail-starved output current over the effective load, against the rise of
  the ota_step output through its first 0.5 V. The output swing is where the cascodes leave
  saturation, against the ota_swing bench, which moves the output with the loop closed at DC and
  finds where the open-loop gain falls 20 dB below its value at vcm.
- The leakage from finite gain, 1/(A beta), is not compared with a simulation. At 82 dB it is
  0.02% per cycle, below what the transient benches here resolve.
- The noise figures come from the ota_noise bench, a .noise of the HG integration phase with
  ideal capacitors, so they hold the OTA only. The kT/C equation 2kT(C_s + C_dac)/C_s^2 is checked
  against hand numbers in tests/test_equations.py. Its check against .noise of a switched
  configuration comes with the noise bench.

The noise budget of the plan is met in total but not line by line. At ss_hot the sizer predicts
(in the generated block above, ktc_cms_uv, ota_cms_uv and flicker_uv) 96 uV of kT/C, 112 uV of
sampled OTA thermal noise and 57 uV of flicker after CMS, 158 uV in all against the target of
160 uV. The OTA lines exceed their 90 uV and 40 uV budgets. In closed form, the residue hold capacitor
adds sqrt(kT/0.2 pF)/4, 36 uV at 27 C and 39 uV at ss_hot, which brings the total there to about
163 uV.

On the extracted layout
-----------------------

``signoff sim signoff/channel.toml ota_ac --corner CORNER`` on the extracted netlist of commit
3a967ac, 30 mismatch samples at each corner, gave:

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - tau (ns)
     - phase margin (deg)
     - OTA current (uA)
   * - tt
     - 81.7 to 83.0
     - 4.56 to 4.82
     - 73.5 to 76.4
     - 97.1 to 113.4
   * - ss_hot
     - 81.5 to 82.6
     - 5.32 to 5.60
     - 74.3 to 76.8
     - 96.9 to 111.0
   * - ff_cold
     - 81.7 to 83.1
     - 3.82 to 4.07
     - 72.2 to 75.6
     - 97.6 to 116.6

The OTA current exceeds its 110 uA budget in a few samples, because the mismatch of the 5 uA
reference diode scales every mirror. The channel's supply row has 120 uA of margin for this.

The halved tail
---------------

The fault ota_tail_halved halves the tail width in cells/ota_sizes.toml. The sizer predicts (in
the generated block above) that the settling of a 1 V step then takes 80, 88 and 73 ns at tt, ss_hot and ff_cold, against the
62.5 ns of the integrator_settling row, so the row should catch it at every corner. The settling
bench that will check this comes with the channel.

Sizing of the comparator
------------------------

The comparator is the double-tail latch of doc/design.rst. menos.equations.comparator holds its
equations, and ``make sizes`` sizes it with menos.sizing.comparator into cells/comparator_sizes.toml,
which its netlist template and its layout generator both read.

.. list-table::
   :header-rows: 1

   * - figure
     - equation
   * - preamplifier integration time
     - C_D (vdd - V_T,drive) / I_D, until the drive devices let the outputs go
   * - preamplifier gain
     - (gm/ID) (vdd - V_T,drive), which does not depend on C_D
   * - regeneration time constant
     - C_out / (gm_n + gm_p - gds_n - gds_p) of the cross-coupled pair at its trip point
   * - decision time
     - the later of the integration and the clock inverter, plus the outputs' rise to the trip
       point, plus tau ln(0.8 vdd / (gain |v_in|))
   * - offset sigma
     - the input pair's A_VT and current-factor mismatch, and the drive pair's A_VT over the gain
   * - noise
     - sqrt(4 kT gamma / ((gm/ID) C_D (vdd - V_T,drive))) of the integrating preamplifier
   * - kickback charge
     - (C_channel + C_gso) (vcm - V_T) + C_gdo vdd of one input device at the latch edge

The preamplifier current comes from the tables with the tail at VGS = vdd in series with the pair
at vcm, the pair's threshold raised by its body effect (gmb/gm times its source voltage), because
the tables hold VSB = 0. The Pelgrom coefficients are read from the kit's mismatch library (A_VT of
7 and 4.5 mV um, A_beta of 0.5% and 0.4% um for the NMOS and the PMOS).

The comparison with simulation is in the generated block above: the decision time at 1 mV from
the bench at each corner, the kickback charge, the input capacitance in reset, and the offset sigma
against 30 mismatch samples of the bench at tt (seeds 1 to 30). The tolerances are 35%, 25%, 25%
and 35%.

- The decision time is predicted 27 to 29% early, at every corner and at every tail length of the
  study below. The equation
  leaves out two things the latch edge does on the schematic. It lifts the floating tail node,
  which the tail must pull down again before the pair conducts, and it lifts dp and dn
  above vdd through the reset devices' overlap. The drive devices also hold the outputs down
  for a while as dp and dn fall, which the sum of the two times does not count.
- The kickback charge is predicted 16% low at tt and ss_hot and 23% low at ff_cold, close to its
  25% tolerance. The equation leaves out the rise of dp and dn above vdd before they fall, and the
  gate charge of the input device while the tail node is lifted. The kick in mV is not compared,
  because the source gives back part of the charge while the kick lasts. The equation's figure,
  charge over the source's capacitance, is an upper bound (7.6 mV at ss_hot against 5.3 mV in the
  bench).
- The comparison at one point each was all the issue asked for. The large-overdrive decision is
  not compared, because there the time goes into the outputs' rise to the rail, which the equation
  leaves out.

The tail's length was chosen with ``python3 -m menos.sizing.check --tail-length 0.45 1 2 3``, which
sizes the comparator for each length and runs the bench:

.. list-table::
   :header-rows: 1

   * - tail length (um)
     - decision at ss_hot, predicted (ns)
     - decision at ss_hot, bench (ns)
     - kick at ss_hot (mV)
     - tail node below vdd at ff_cold (V)
   * - 0.45
     - 0.82
     - 1.11
     - 7.03
     - 1.61
   * - 1
     - 0.86
     - 1.14
     - 6.28
     - 0.98
   * - 2
     - 0.95
     - 1.30
     - 5.29
     - 0.16
   * - 3
     - 1.04
     - 1.51
     - 4.57
     - -1.18

The run was made at commit 3867a02. Every length decides well within 5 ns, so the choice rests on
what the longer tail gives, a smaller kick and more preamplifier gain (10.5 at 2 um and ss_hot in the
comparator sizer's report above), against the tail node. At 3 um the latch edge lifts the floating tail
node 1.2 V above vdd at ff_cold, and at 2 um it stays 0.16 V below. The row comparator_tail_margin holds that margin on the extracted cell at every corner
and sample.

