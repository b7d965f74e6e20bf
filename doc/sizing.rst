Sizing of the OTA and the comparator
====================================

The integrator OTA is a folded cascode with an NMOS input pair, PMOS folding sources and
cascodes, and a wide-swing NMOS cascode mirror as its load. One reference current of 5 uA enters
the pin ibias and sets every bias. Each modulator has its own OTA of this design, sized for its own
integrator and current budget (110 uA in HG, 90 uA in LG, from the sections [ota_hg] and [ota_lg]
of specs/channel.toml). ``make sizes`` sizes both from the gm/ID tables. It writes the HG OTA to
cells/ota_sizes.toml, the one file that the netlist template and the layout generator both read,
and the LG OTA to cells/ota_lg_sizes.toml, which the cell ota_lg (cells/ota_lg.spice and
build/gds/ota_lg.gds, drawn by the same generator) reads in the same way.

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

The bias branches are built from unit fingers of 2.5 uA, 3.7 um wide for the NMOS at L = 2 um and
3.3 um for the PMOS at L = 1 um. The reference diode XMnb0 carries two units in one finger of twice
the width, and XMnb1 is one unit finger. The sizer raises the tail by one unit of current at a time
until the worst-corner tau is below 5.8 ns divided by the gm margin of 1.1, and the worst-corner
settling time of a 1 V step, gaps and switches included, is below the OTA's settle_goal_ns in
specs/channel.toml (50 ns for HG and 48 ns for LG, against the 62.5 ns of the integrator_settling
row). The switches add their own time constant to the OTA's in the linear part of the settling.
Until they are sized, the OTA sizer takes them at their share of the OTA's tau (tau_share, 0.2),
which the switch sizer then holds them to (Switches below). The feedback factor and the load are
those of the modulator's integration phase, with C_f = 0.9 pF, C_s = 0.9 pF in HG and 0.45 pF in
LG, C_dac = 0.6 pF, 50 fF on the summing node and 0.26 pF on the output (the 0.2 pF residue hold
capacitor of the second review, the comparator and the wiring).

The settling goal sets both tails: 30 units in HG (75 uA, 143 uA in all at ff_cold against its
150 uA) and 27 units in LG (67.5 uA, 129 uA against 135 uA). Before the settle bench existed, tau
and a goal of 56.8 ns without the switches had set them at 22 and 18 units (106 and 88 uA). The
settle bench then showed that the channel settled in 104.6 ns at ss_hot, mostly from the switches
(Switches below), and that with every switch four times wider and eight times for the top plate
switch, the old OTAs still took 59 ns there. The first sizing against the new goal used the
specification's old parasitics (50 fF on the summing node and 30 fF of output wiring) and settled
in 48.6 ns at ss_hot on the schematic but 61.9 ns with the modulators extracted. The extracted
modulator_hg holds 114 fF of wiring on the summing node and the top plates, about 30 fF of switch
junctions there, and 135 fF of wiring on out, so specs/channel.toml now takes 150 fF and 135 fF,
which lowers beta from 0.360 to 0.345 and raises the load from 0.84 to 0.95 pF. Each OTA's current
budget in specs/channel.toml was raised by 40 and 45 uA for this, out of the plan's margin of
120 uA, and the channel draws about 330 uA, inside the row's 400 uA but past our goal of 250 uA.
The LG goal sits 2 ns under HG's because the first prediction read LG 4% short at ss_hot.

Fingers
~~~~~~~

Magic extracts one transistor per finger, and every extracted transistor costs CI time, so the
plan (Architecture, section CI budget) takes each OTA toward 30 of them and the whole channel to
160. The sizer gives each device the fewest fingers of at most 35 um and refuses a design with
more than 40 fingers in all, both halves of each differential device counted. The budget was 30
until the settling goal took the HG OTA to 30 tail units, whose folding sources (87.2 um), tail
(111 um) and input pair (76.6 um) take 39 fingers. Fingers of 40 um would have kept fewer, but
their PMOS then lie more than 20 um from the nearest n-well tie, which the kit's latch-up rule LU.a
refuses. What bounds the fingers is now each modulator's share of the channel's 160 transistors:
the HG modulator holds 81 of its 82, the LG one 68 of its 69, and the channel 158 of 160. The
refusal
(FingerBudgetError) names the count. The input pair, the folding sources and the mirror are drawn
as interdigitated pairs, so they take an even finger count a side, which keeps their common
centroid. The cascodes take an even count too, so that their drains on x1 and out are inner strips
shared by two fingers. One XMnc finger of 23.4 um has twice the drain area on out, and the ota_ac
bench on the HG schematic at ss_hot gave tau 5.566 ns with it against 5.530 ns with two. The two
halves of every differential branch are one entry of the sizes file and so identical.

The tail and the folding sources copy their unit finger by width, in 2 or 3 fingers of 26 to
33 um, because whole-number ratios would take 22 and 19 fingers a device in HG. The reference
diode is one finger of 7.4 um, which the tail and XMnb1 copy by width too. The current per um of
the NMOS at L = 2 um depends a little on the finger width, and an .op of single fingers on the
diode's gate, each against a finger as wide as the diode's, gives:

.. list-table::
   :header-rows: 1

   * - finger
     - tt
     - ss_hot
     - ff_cold
   * - HG tail, 27.15 um
     - -0.04%
     - +0.28%
     - -0.48%
   * - LG tail, 33.3 um
     - -0.61%
     - -0.21%
     - -1.13%
   * - XMnb1, 3.7 um
     - +0.02%
     - -0.37%
     - +0.61%

The sizer leaves this out, and tests/test_sizing_ota.py holds each copy within 1.2%. The PMOS at
L = 1 um carries more per um in a narrow finger, 1 + a/w times as much as a wide one, with
a = 0.083, 0.121 and 0.174 um at ss_hot, tt and ff_cold (fitted to .op of single fingers 2 to
20 um wide, within 0.1%). A source finger of 26 to 32 um thus carries 2 to 5% less per um than the
3.3 um mpb1 finger it copies, and the sizer scales the source current by that ratio
(Design.narrow_gain). The committed source fingers lie beyond the widths of the fit, and
tests/test_sizing_ota.py holds the ratio within 0.3% of an .op of each of them against the mpb1
finger at each corner. Without the ratio the sources carried less on the schematic than
predicted and the ota_step bench settled later at ss_hot, in exploratory runs that were not
recorded.

The finger counts of the sized OTAs, from ``python3 -m menos sizes`` at commit 6e302fe (the
generated block below has their widths), and those of the earlier rule (fingers of at most 20 um,
the reference diode in two unit fingers, no more than 44 fingers):

.. list-table::
   :header-rows: 1

   * - devices
     - HG fingers
     - LG fingers
     - HG, earlier rule
     - LG, earlier rule
   * - input pair XMin1, XMin2
     - 2 + 2
     - 2 + 2
     - 4 + 4
     - 4 + 4
   * - folding sources XMps1, XMps2
     - 2 + 2
     - 2 + 2
     - 4 + 4
     - 4 + 4
   * - PMOS cascodes XMpc1, XMpc2
     - 2 + 2
     - 2 + 2
     - 3 + 3
     - 2 + 2
   * - NMOS cascodes XMnc1, XMnc2
     - 2 + 2
     - 2 + 2
     - 2 + 2
     - 1 + 1
   * - mirror XMnm1, XMnm2
     - 2 + 2
     - 2 + 2
     - 2 + 2
     - 2 + 2
   * - tail XMtail
     - 3
     - 2
     - 5
     - 4
   * - bias, one finger each (XMnb0 two with the earlier rule)
     - 7
     - 7
     - 8
     - 8
   * - in all
     - 30
     - 29
     - 43
     - 38

Widths and gate areas are those of the earlier rule, so the Pelgrom mismatch of every device is
unchanged. At two fingers a side a pair is drawn A BB A, which keeps the common centroid, but the
A half (XMin1, XMps1 and XMnm1) then has its two drain strips at the ends, unshared, and the B
half one shared strip in the middle. f1 and y1 carry about twice the drain junction of f2 and y2,
which moves no DC figure. The wider fingers cost some speed that the tables (single fingers of
10 um) do not show. On the HG schematic at ss_hot the ota_ac bench gives tau 5.530 ns against
5.486 ns with the earlier fingers. Taking the new fingers into the earlier netlist one device at
a time, the input pair in 2 fingers a side adds 0.029 ns, the reference diode in one finger
0.016 ns and the tail in 3 fingers 0.013 ns, while XMpc in 2 fingers instead of 3 takes 0.013 ns
off. In the schematic channel at ss_hot, ``python3 -m menos.settling_tail --corner ss_hot`` gives
HG's tail a time constant of 11.6 ns against 11.5 ns with the earlier fingers, and HG takes
98.94% of each cycle's input charge against 98.96%. The sizer's settling prediction moves from
52.068 to 52.073 ns at ss_hot.

The layout generator draws the HG OTA 48 um wide and 83.65 um tall, against 64.6 um with the
earlier fingers. The folding sources sit between the PMOS cascodes. The input pair stands alone
in its ptap guard ring, and the cascode mirror, the tail and the NMOS bias stand beside the ring
in that order as far as the column allows. The rest (XMnb2 and XMnb3 in HG) forms a short band
above the ring. The tall devices thus share the ring's band instead of adding one of their own.
Magic extracts 30 transistors from it, one per finger (``signoff extract signoff/channel.toml
ota`` at commit 6e302fe), and the ota cell passes DRC, LVS and extraction there
(``signoff run signoff/channel.toml --only drc,lvs,pex``). The LG sizes draw 48 um by 78.5 um.

Two rules come from simulation of the sized schematic rather than from the equations.

- The folding sources carry at least 0.9 times the tail current. With less, the folding node on
  the mirror side collapses by almost 2 V while the pair slews, and its recovery sets the settling
  time. ``python3 -m menos.sizing.check --source-to-tail 0.75 0.8 0.85 0.9`` at commit 2333858
  sizes the HG OTA for each ratio and runs the ota_step bench at ss_hot:

  .. list-table::
     :header-rows: 1

     * - ratio aimed at
       - ratio at tt
       - OTA current (uA)
       - settling with the 4 ns of gaps (ns)
     * - 0.75
       - 0.752
       - 88.5
       - 66.5
     * - 0.80
       - 0.802
       - 94.1
       - 61.4
     * - 0.85
       - 0.853
       - 99.7
       - 56.7
     * - 0.90
       - 0.900
       - 105.0
       - 53.4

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

The generated block below holds the sizes of the HG and the LG OTA, their figures at each corner,
the goals at their worst corners and the prediction for the halved tail. It is written by
``make sizing-check`` (which runs ``python3 -m menos.sizing.check``) at the commit it names. The
block of commit 6e302fe was written with ``python3 -m menos.sizing.check --jobs 2``, which runs
two of the comparator's offset samples at a time instead of four, and took 3 minutes on 8 cores
that other runs shared.

.. include:: sizing_check.inc

Notes on the comparison
-----------------------

Every figure of both OTAs lies within its tolerance, and every tolerance is well inside a factor
of 2, so a halved gm or a doubled load would show. The tolerances follow from what each equation
leaves out. The LG OTA runs on copies of the benches with its own sampling capacitor (0.45 pF,
1.1 pF on the summing node of ota_ac), and its ota_step drive falls by 2 V, C_f/C_s times the
1 V output step.

- The open-loop unity-gain frequency is predicted 6 to 10% high. Half of the signal passes the
  mirror, whose pole lies near 100 MHz, so the sizer solves the crossing with that doublet
  (menos.equations.unity_gain_hz), as the hand calculation of menos.opcheck does. Without it the
  prediction read 20 to 33% high.
- tau is predicted 5 to 10% short. Part of it comes from the fingers, which the tables (single
  fingers of 10 um) do not show. An input pair of 4 fingers of 14 um had 2% less gm on the
  schematic at tt than 10 fingers of 5.6 um at the same current, and the fingers of 26 to 33 um
  slow tau by another 1% (see Fingers above). The rest of the difference was not traced.
- The 1/f density at 1 kHz is predicted 16 to 20% high. The sizer adds the flicker of the sources
  and the mirror devices with the same weight as the input pair's.
- The settling time is the prediction without the 4 ns of non-overlap gaps against the ota_step
  bench, which steps the output by 1 V from vcm - 0.5 V. The equation slews over the step plus
  the output's first move the wrong way (0.4 V for the HG capacitors, a hand figure held in
  tests/test_equations.py) and then settles linearly. It is 1.5 to 2.5% short in HG and 3 to 5%
  short in LG.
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
163 uV. The LG lines are larger (160 uV of kT/C at ss_hot with its 0.45 pF C_s), and no row judges
them, since the noise row is on the HG path.

On the extracted layout
-----------------------

``signoff sim signoff/channel.toml ota_ac --corner tt,ss_hot,ff_cold -j 2`` on the extracted HG OTA
of commit 6e302fe (30 transistors) gave these figures at each corner, and over 30 mismatch samples
at each corner the ranges in parentheses:

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - tau (ns)
     - phase margin (deg)
     - OTA current (uA)
   * - tt
     - 82.49 (81.64 to 83.07)
     - 4.88 (4.71 to 5.09)
     - 75.2 (73.6 to 76.6)
     - 105.5 (97.0 to 114.8)
   * - ss_hot
     - 82.23 (81.47 to 82.75)
     - 5.60 (5.42 to 5.81)
     - 75.7 (74.3 to 76.9)
     - 104.6 (97.1 to 112.6)
   * - ff_cold
     - 82.38 (81.42 to 83.04)
     - 4.20 (4.04 to 4.40)
     - 74.4 (72.6 to 76.1)
     - 106.8 (97.0 to 117.6)

The same command on the 43 transistors of the earlier fingers (the sizes and generator of commit
266e611) gave tau 4.81, 5.52 and 4.14 ns at tt, ss_hot and ff_cold, 5.39 to 5.66 ns over the samples
at ss_hot, and the other corner figures of the table within 0.5%. The fewer and wider fingers thus
slow the extracted OTA by 1.5% at ss_hot, and the slowest sample there (5.808 ns) lies 0.1% past the
5.8 ns goal, where the earlier layout kept 2.4% to spare. No row judges tau itself. The
integrator_settling row on the channel judges the settling that follows from it.

The mismatch spread did not change. With ``--corner tt --samples 300`` the sigma of the OTA
current is 3.65 uA against 3.83 uA with the earlier fingers, that of tau 0.071 against 0.069 ns
and that of the DC gain 0.27 dB for both. The OTA current exceeds its 110 uA budget in a few
samples, because the mismatch of the 5 uA reference diode scales every mirror. The channel's
supply row has 120 uA of margin for this. The LG OTA is not a cell on this page's commit, so it
has no extracted figures here.

Switches
--------

Every switch of the modulators' charge paths is sized by menos.sizing.switches, which ``make
sizes`` runs after the OTA sizer and which rewrites the switches' block of
cells/channel_sizes.toml. The hold, reset and trim switches and the bias devices are set by hand.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - path
   * - input
     - input_n, input_p (XMin_n, XMin_p)
     - vin to the C_s bottom plate, in the sampling phase and in the integration phase with INV
   * - plate
     - plate_cm (XMin_cm, XMda_cm)
     - both bottom plates to vcm
   * - ref
     - ref_p, ref_n (XMref_p, XMref_n)
     - vrefp or vrefn to the DAC mux
   * - dac
     - dac_n, dac_p (XMda_n, XMda_p)
     - the DAC mux to the C_dac bottom plate
   * - top_cm, top_sum
     - XMtop_cm, XMtop_sum
     - the top plates to vcm (sampling) and to the summing node (integration)
   * - inverter
     - invn, invp
     - phiab and holdb, shared by both modulators

Each phase's charge passes a bottom plate switch and a top plate switch in series with its
capacitor, so a phase has two branches, (R_s + R_top) C_s and (R_dac + R_top) C_dac. The sizer takes
the time constant of a phase as the mean of the two weighted by the charge each carries, which is
the first moment of the charge that reaches the summing node, and adds it to the OTA's closed-loop
tau in the linear part of the settling. The resistances come from switch tables that menos.gmid
sweeps beside the gm/ID tables: a 10 um switch at its length with both ends at one node voltage,
its bulk on its rail and its gate at the corner's vdd (or 0), over the node voltage in 20 mV
steps. Unlike the gm/ID tables they hold the body effect, which more than doubles the NMOS
resistance near vcm. At ss_hot a 2 um NMOS reads 3.6 kOhm at vcm and a 4 um PMOS 3.1 kOhm at vrefp.

The cases are the steps of the settle bench in cycle 7 (1 V up and down, the input at vcm -/+ 0.733 V
in HG and 1.467 V in LG with the DAC giving the rest), the normal integration phase of cycles 0 to
3 at the same charge, and the sampling phase. The sizer starts every group at 1 um and widens, by
10% at a time, the group that removes the most excess over the limit per um2 of gate, until every
case at every corner is within tau_share (0.2) of its OTA's tau. A transmission gate keeps its PMOS
twice as wide as its NMOS, and a device takes at most two fingers of 12 um, since every finger is
one extracted transistor. The top plate switches are widened only while their channel charge stays
within injection_goal_mv (below). The phiab inverter then takes the narrowest width whose 10 to 90%
edge, 2.2 R C into the PMOS gates of both modulators' input and DAC gates at its weaker device's
mid-rail resistance, is within 1 ns at every corner.

Width has its price. The top plate switches open on nodes at vcm, and half of their channel charge
stays on the top plates or reaches the summing node, a fixed charge in every cycle. The loop takes it
as an input offset, which calibration removes with each modulator's V_cm but which moves the input
range. The sizer bounds it by the gate capacitance times the overdrive at vcm, half of it, for both
top switches, over the LG C_s, and holds it within injection_goal_mv (80 mV, the 8% of LG's full
scale that the conversion ramp leaves unused). The bottom plate switches open after the top ones and
leave nothing in the integrator. The PMOS gates load the phiab inverter, which the sizer widens
with them. The hold switch, whose charge does follow the residue (see doc/design.rst, The channel),
and the comparator's input are not changed.

The sizer's report (build/sizing/switches.txt, ``make sizes`` at the commit of this page):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - HG slowest switch path (ns), share of the OTA's tau
     - 0.613, 0.156
     - 0.910, 0.198
     - 0.407, 0.122
   * - LG slowest switch path (ns), share of the OTA's tau
     - 0.389, 0.116
     - 0.592, 0.151
     - 0.264, 0.093
   * - top plate channel charge as an input offset of LG, per cycle (mV)
     - 47.7
     - 31.4
     - 65.8
   * - phiab load (fF) and edge (ns)
     - 117, 0.69
     - 112, 0.97
     - 122, 0.50

It gives input_n 10.85 um (input_p 21.7 um in two fingers), plate_cm 10.85 um, ref_n and dac_n
6.75 um (their PMOS 13.5 um), top_cm and top_sum 17.5 um in two fingers and the inverter 3.8 and
7.6 um, against 2 um for every NMOS switch and 4 um for every PMOS before, and 1 and 2 um for the
inverter. The channel-charge estimate misses the clock's feedthrough through the overlaps. The
settle bench shows the whole: each cycle's step reads 36 mV short going up and 36 mV long going
down at tt on the schematic (0.964 and -1.036 V), 36 mV at the residue in both modulators, against
24 mV estimated, and 50 mV at ff_cold. Before, with 2 um top plate switches, it was 4.5 mV. In LG
that is an input offset of 72 mV at tt and 100 mV at ff_cold, past the 80 mV goal that the estimate
was held to. The conversion bench still calibrates well within its row, because the loop takes a
fixed charge per cycle as an offset, which each modulator's V_cm removes: in the clean-clone CI run
of commit 60420a6 error_pct_fs was 0.047%, 0.057% and 0.053% at tt, ss_hot and ff_cold, against
2.8%, 1.7% and 4.6% before calibration, and the channel drew 319 to 338 uA.

The switch tail before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

settle_ns of the settle bench, the worse of HG and LG. The first five lines were run with ngspice,
one thread each, on scratch copies of the cell netlists of commit 301fba7 with the switch widths or
the OTA currents scaled, under the settle deck of commit e032630 at ss_hot, and no command in the
repository reproduces them. The sized schematic's line is the integrator_settling rows of
``signoff run signoff/channel.toml`` in the clean-clone CI run of commit 60420a6, and the extracted
one is ``python3 -m menos.settle --run --extracted --corner tt,ss_hot,ff_cold`` at commit 9677b56,
with both modulators as signoff extracts them ("rc"), the same sizes.

.. list-table::
   :header-rows: 1

   * - switches, OTAs
     - tt
     - ss_hot
     - ff_cold
   * - 2 and 4 um, OTAs of 22 and 18 units, schematic
     - 67.6
     - 104.6 (held 32 mV off)
     - 46.5
   * - every switch 2 times wider, schematic
     -
     - 75.6
     -
   * - every switch 4 times wider, schematic
     -
     - 62.3
     -
   * - 4 times wider, the top plate switch 8 times, schematic
     -
     - 59.4
     -
   * - the same, both OTAs' currents 1.25 times, schematic
     -
     - 48.8
     -
   * - sized, schematic
     - 35.0
     - 42.9
     - 31.8
   * - sized, modulators extracted
     - 42.2
     - 53.7
     - 34.0
   * - sized, the sizer's prediction (HG, LG)
     - 44.2, 41.6
     - 49.9, 46.1
     - 39.5, 38.0

At ss_hot the old channel held its residue 32 mV from its final value when phi2e fell, 3% of the
step, and the old OTAs alone, with the switches out of the way, still took 59 ns there.

The prediction takes the extracted parasitics, so it is held to the channel with the extracted
modulators. It agrees within 15% at tt (HG 44.2 against 42.2 ns, LG 41.6 against 41.1 ns) and ss_hot
(49.9 against 53.7 ns, 46.1 against 50.6 ns), and reads 16% long at ff_cold (39.5 against 34.0 ns,
38.0 against 32.7 ns). There the loop is underdamped (the sizer's phase margin is 72.7 degrees), and
the output approaches its final value with an overshoot, faster than the first-order tail of the
prediction. tests/test_settle_prediction.py holds the three corners to 15% against these extracted
figures, recorded in tests/cases/settle/extracted.toml with the sizes they were run with, and lists
ff_cold as a miss. It also runs the schematic at tt and holds settle_hg_ns within 25% of a hand
calculation that takes the envelope of the two-pole loop (33.0 ns against 35.0 ns), so that a
halved slew rate or a doubled tau shows.

On the channel with the extracted modulators the HG step at ss_hot takes 53.7 ns, past the 50 ns
we aimed for, though inside both rows (62.5 and 59 ns). The HG OTA cannot take more current, since
its modulator holds 81 of its 82 transistors, so the remaining lever is the wiring of out, the
summing node and the top plates in the modulator layouts.

The halved tail
---------------

The fault ota_tail_halved halves the tail width in cells/ota_sizes.toml, which both the OTA's
netlist and its layout read, and its build renders and redraws every cell that holds the HG OTA.
With the sized switches, the switch sizer's report predicts 70.9, 79.7 and 63.4 ns at tt, ss_hot
and ff_cold against the 62.5 ns of the integrator_settling row, so the row should catch it at every
corner. The prediction takes the extracted parasitics, while the row runs on the schematic until
the channel is drawn. On the schematic the faulty copy settles in 55.8, 71.6 and 42.9 ns, so it
fails the row at ss_hot only (and the project's 59 ns row at ss_hot too). The fault is held by ``make
settle-check``, the settle bench at the row's three corners against its limit, in place of a fault
on the row itself (doc/ci_budget.rst, The settle bench). The result of ``signoff run``
is in doc/ci_budget.rst.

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

