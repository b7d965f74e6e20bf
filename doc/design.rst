Design
======

A channel takes the output of the charge-sensitive amplifier and converts it with two first-order
switched-capacitor sigma-delta modulators in parallel. The high-gain (HG) modulator samples with
twice the capacitance of the low-gain (LG) one. Each pixel takes 8 clock cycles of 125 ns. Both
modulators integrate the reset level v_r non-inverting for M = 4 cycles, then INV swaps the
input-side clocks and they integrate the signal level v_s inverting for 4 more, so the subtraction
(v_r - v_s) happens in the loop. What is left on the integrator at the end is the residue v_o, and
the DAC codes counted in the two halves, D_R and D_S, give the MSBs.

The modulator
-------------

The capacitors are built from one cap_cmim unit. With C_f as the reference:

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - ratio to C_f
   * - feedback C_f
     - 6
     - 1
   * - HG sampling C_s
     - 6
     - g = 1
   * - LG sampling C_s
     - 3
     - g = 0.5
   * - DAC C_dac (both)
     - 4
     - k = 2/3

menos.modulator.model follows one pixel cycle by cycle. With x the integrator output measured from
V_cm, u the input measured from V_cm, and a the DAC code applied in the cycle, one cycle does::

    x = p x + q ( s g u  -  k (2a - 1) dV  +  (g + k) V_os )

where s is +1 in the reset half and -1 in the signal half. The DAC term keeps its sign in both
halves, because the DAC polarity follows INV where the DAC is driven, so the loop stays negative.
The OTA offset V_os enters with the same sign in every cycle, since the summing-node switches do
not swap. p and q are 1 for an ideal OTA; with a finite gain A they are
(1 + 1/A)/(1 + (1 + g + k)/A) and 1/(1 + (1 + g + k)/A), which is the leakage of the integrator.
The output clips at a given swing.

The comparator decides at the end of each integration phase, and its decision drives the DAC in
the next cycle. rst presets the code of cycle 0, and the last decision of a pixel drives nothing.
D_R and D_S count the codes applied in cycles 0 to 3 and 4 to 7, and D_F = D_R + D_S. A code of 1
means "the output was high" in both halves, because the INV mapping is done at the DAC.

Summed over a pixel this gives the equations that menos.modulator.reconstruction implements:

.. list-table::
   :header-rows: 1

   * - mode
     - residue
     - input
   * - CMS
     - v_o = V_cm + g M (v_r - v_s) + 2k (M - D_F) dV
     - (v_r - v_s) = (v_o - V_cm - 2k (M - D_F) dV) / (g M)
   * - inverting
     - v_o = V_cm - g M v_i + k (M - 2D) dV
     - v_i = -(v_o - V_cm - k (M - 2D) dV) / (g M)
   * - non-inverting
     - v_o = V_cm + g M v_i + k (M - 2D) dV
     - v_i = (v_o - V_cm - k (M - 2D) dV) / (g M)

In CMS mode M is the number of cycles of each half (4). In the other modes M is the oversampling
ratio (8) and v_i is measured from V_cm. The OTA offset adds 2M (g + k) V_os to the residue, about
13 V_os in HG and 9 V_os in LG, which is why each modulator gets its own V_cm in the calibration.

For example, with the HG ratios, dV = 0.4 V, v_r = V_cm + 0.15 V and v_s = V_cm, the model applies
the codes 1, 0, 1, 1 in the reset half and 1, 0, 1, 0 in the signal half. So D_F = 5, the residue
is V_cm + 0.067 V, and the input comes back as (0.067 + 2 (2/3) 0.4) / 4 = 0.15 V. The test
test_worked_example_of_the_design_notes in tests/test_modulator.py holds these numbers.

The HG result is kept unless the logic flagged HG, its residue lies more than 0.7 V from V_cm, or
the HG and LG results differ by more than a threshold. The threshold is the reconstruction row's
limit less the worst LG error we allow for, 0.5% - 0.25% of the LG full scale of 2.133 V, that is
5.3 mV (design review T4). A kept HG result then lies within the limit whenever LG lies within its
own error. The residue test and the disagreement test catch an HG integrator that clipped in the
reset half and came back with ordinary counts (second review case 1), and falling back to LG costs
only noise. An unclipped residue stays within 2k dV = 0.533 V of the comparator's threshold, and
the OTA swings 0.82 V from V_cm at ss_hot, which sets the 0.7 V of the residue test. Both numbers
are in specs/channel.toml, section reconstruction, and tests/test_conversion.py holds the select at
its threshold and just past it, with HG clipped by a few millivolts.

Digital logic
~~~~~~~~~~~~~

The decision flops, the INV clock swap, the D_R and D_S counters and the HG flag are not drawn in
this release. The transistor testbench runs them as XSPICE digital models, and rtl/channel_logic.v
holds the same logic in Verilog. One instance of channel_logic serves both modulators:

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - rst
     - input
     - asserted at the start of a pixel, presets code_hg and code_lg to 1 and clears the counters,
       asynchronously
   * - inv
     - input
     - low in cycles 0 to 3, high in cycles 4 to 7
   * - phi1d, phi2d
     - input
     - delayed phases
   * - capture
     - input
     - the decision flops take cmp_hg and cmp_lg on its rising edge
   * - cmp_hg, cmp_lg
     - input
     - comparator decisions
   * - phia, phib
     - output
     - phi1d and phi2d, swapped while inv is high
   * - code_hg, code_lg
     - output
     - code applied in the cycle, 1 for "the output was high"
   * - dac_hg, dac_lg
     - output
     - DAC select, code XOR inv
   * - dr_hg[2:0], ds_hg[2:0], dr_lg[2:0], ds_lg[2:0]
     - output
     - D_R and D_S, 0 to 4
   * - sat_hg
     - output
     - HG count D_R + D_S is 8

With t0 the start of a cycle, the testbench drives the clocks as follows:

.. list-table::
   :header-rows: 1

   * - signal
     - high
   * - phi1d
     - t0 + 2.5 ns to t0 + 60.5 ns
   * - phi2d
     - t0 + 65 ns to t0 + 122.5 ns
   * - latch (comparator only)
     - from t0 + 123.5 ns
   * - capture
     - t0 + 135 ns to t0 + 155 ns, and low from pixel 2 of the trim search on, that is 10 ns into the next cycle
   * - inv
     - 499.5 ns to 999.5 ns of the pixel
   * - rst
     - 0.5 ns to 59.5 ns of the pixel

The decision latched at the end of cycle n is captured 10 ns into cycle n + 1 and drives its DAC.
In cycle 0 rst is still high when capture rises, and rst dominates, so cycle 0 applies the preset
and the last decision of the previous pixel drives nothing. The counters add the code at the
rising edge of phi2d, well inside the cycle whose code they count, so every code lands in the half
where it was applied. The counts are read at 999 ns of the pixel, 59 ns after the last one was
added and before the next rst.

``make rtl-check`` compiles the logic and rtl/channel_logic_tb.v with Icarus Verilog (-g2012) and
runs the testbench on tests/cases/logic_vectors.txt. ``make vectors`` (python3 -m
menos.modulator.vectors) writes that file from the cycle model, with the capacitor units, Delta
V_ref and V_cm of specs/channel.toml and an output swing of 0.82 V. It holds 111 pixels:

- a pixel ending on decision 0 and one ending on 1, each followed by v_r = V_cm + 0.15 V, v_s = V_cm
  (design review R1),
- v_r = v_s at V_cm and at V_cm + 0.2 V, and v_s = v_r -/+ 0.3 V (design review R2),
- v_r about 7 mV inside and 10 mV past the HG range k dV / g = 0.267 V on each side, and the second
  review's case 1 (v_r = V_cm + 0.45 V, v_s = V_cm + 0.35 V),
- HG counts of 7 and 8, HG clipped at each end, and the ends of the LG range (v_r - v_s = +/-1.066 V),
- a ramp of v_r - v_s from -0.6 V to 0.6 V in 50 mV steps, up and then down,
- 40 pixels with v_r and v_s drawn from V_cm +/- 0.55 V with a fixed seed.

The testbench drives each decision from 5 ns after the latch edge until 31 ns into the next cycle,
and x otherwise, so a flop that samples at the wrong time reads x. It checks code and dac of both
modulators in every cycle, phia and phib in both phases, and the four counts and sat_hg of every
pixel, and it prints one line. At commit 5a63cc9 ``make rtl-check`` printed
"logic check: 111 pixels, 0 mismatches" with Icarus 13 and with the Icarus 12 of /usr/bin.
The tests also show that one flipped expectation, a garbled or empty vector file, and each of six
faults planted in a copy of the logic (tests/faults) make it fail.

Note that the preset of cycle 0 makes the flag one-sided. Cycle 0 always applies a 1 and is
counted, so the HG count never falls below 1, and D_F = 1 is also the count of inputs well inside
the HG range (about -0.4 V of v_r - v_s). The count can only show the top end, so sat_hg flags
D_F = 8 alone, and a clip at the low end shows in the residue. For v_r = V_cm - 0.45 V and
v_s = V_cm + 0.35 V the clipped HG result is -0.605 V against -0.800 V from LG, and its residue
lies 0.82 V below V_cm, so both the residue test and the disagreement test of the reconstruction
take LG. A first version flagged D_F = 0 as well, a term that no input can reach. The test that
expected the logic to flag a low clip stays in as a listed miss.

The comparator
--------------

Each modulator decides with a double-tail latched comparator (cells/comparator.spice) that
compares its integrator output (inp) with vcm (inn). It has 14 transistors, each of one finger:

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - what it does
   * - clock inverter
     - XMclkn, XMclkp
     - makes latchb for the latch tail
   * - preamplifier
     - XMtail, XMin1, XMin2, XMreset1, XMreset2
     - while latch is low, the reset devices hold dp and dn at vdd. When latch rises, the tail
       pulls both down, the side whose input is higher falling faster.
   * - latch
     - XMtop, XMlatp1, XMlatp2, XMlatn1, XMlatn2, XMdrive1, XMdrive2
     - while latch is low, the drive devices (gates on dp and dn) hold outp and outn at vss. When
       latch rises, XMtop feeds the cross-coupled pair, and the output whose drive device lets go
       first wins.

outp goes high when inp is above inn. Both outputs are low during reset (latch low), and the
decision holds for as long as latch is high, so the decision flop may sample it at any time in
that phase once it is final.

We chose the double tail over a StrongARM latch and over a static preamplifier for three reasons.
Both of its stages draw current only at the latch edge, which fits the 20 uA that the plan gives
the two comparators. The latch sits behind the preamplifier, so its swing does not reach the
input, and only the preamplifier kicks the integrator output. And the 14 devices fit the plan's
allowance for a comparator in the channel's device budget, where a static preamplifier in front of
a StrongARM latch needs about 20.

The sizer (menos.sizing.comparator) gives every device one finger of 1 um (XMclkp 2 um, XMtop
3 um) at the kit's shortest length. Below about 1 um the narrow-channel effect moves the threshold
away from the 10 um devices of the gm/ID tables. The free choice is the tail's length. A longer
tail integrates more slowly, which hands the latch more gain and so less of the latch's own
offset, and kicks the input less, but decides later. The sizer takes the longest tail whose
decision at 1 mV meets half the 5 ns at the worst corner. Past 2 um the latch edge lifts the
floating tail node above vdd at ff_cold (the tail study in Sizing of the OTA and the comparator,
section Sizing of the comparator), so 2 um is the longest it tries, and the row
comparator_tail_margin holds the node below vdd.

The loop needs a decision within 5 ns of the latch edge, at ss_hot, for every input that carries
information. The integrator output is settled to 0.1% of a 1 V step, that is 1 mV, so an overdrive
of 1 mV from the comparator's own threshold is the smallest the bench holds. Below that a decision
may go either way, which the loop absorbs as described below.

Offset allowance
~~~~~~~~~~~~~~~~

The residue and the counts record whatever the comparator decided, so a wrong decision costs
nothing as long as the integrator does not clip. A first-order loop keeps its state within one DAC
step plus one input step of the comparator's threshold. Within the HG range an input moves the
state by at most the DAC step k Delta V_ref in a cycle, so the state stays within 2 k Delta V_ref
of the threshold, and an offset moves that window. With k = 2/3 and Delta V_ref = 0.4 V the window
is +/-0.533 V. The OTA swings from 0.63 to 2.47 V at ss_hot (the sizer's swing_low_v and
swing_high_v), which leaves 0.82 V above vcm, so the allowed offset is 0.82 - 0.533 = 0.287 V either
way. The LG modulator has the same window over its own range, because g times its larger range is
the same k Delta V_ref. The cycle model holds this bound (test_offset_allowance_against_the_cycle_model
in tests/test_comparator.py). The comparator's own offset row allows +/-280 mV. Its 4.5 sigma
offset predicted by the sizer is about 68 mV. The sizer's figures quoted on this page come from its
report in Sizing of the OTA and the comparator, generated by ``make sizing-check`` at the commit
that report names.

Kickback
~~~~~~~~

At the latch edge the tail pulls the input devices' sources down, their channels form, and their
drains fall from vdd. Their gates draw that charge from the inputs. inn is vcm, a low-impedance
reference, but inp is the integrator output. When the comparator latches, the integration phase
has ended and C_f closes the loop around the summing node alone, so the OTA output looks like
1/(beta gm) in series with its load: 2.5 kOhm and 0.31 pF at ss_hot (from the sizer). The bench
drives inp through that source.

The kick does not change the residue that the integrator keeps. The summing node is floating while
the input switches are open, so its charge, and with it the integrator state, is conserved, and
the output returns to its value with the source's time constant of about 0.8 ns. What the kick can
disturb is the hold capacitor, which tracks the output in cycle 7. The hold switch must therefore
open before the latch edge of cycle 7, or at least the recovery time after it (the time for the
kick to decay below 1 mV, recovery_ns of the sizer, 1.58 ns at ss_hot). The timing of the two edges
is set in the channel. The kickback row holds the dip within 100 mV, below the OTA pair's linear
input range (2 I_D/gm = 2/(gm/ID), 126 mV at ss_hot), so that the OTA recovers from it linearly.

Figures
~~~~~~~

The clean-clone ``bash .ci/run`` of commit 266e611 (``signoff run signoff/channel.toml`` whole)
judged the extracted comparator (Magic, C parasitics, 14 transistors, 48.00 x 34.20 um, inside its
guard rings) at every corner with 30 mismatch samples each. The ranges over the 30 samples:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - row
   * - decision at +1 mV from the threshold (ns)
     - 1.64 to 1.67
     - 2.28 to 2.32
     - 1.16 to 1.20
     - at most 5
   * - decision at -1 mV from the threshold (ns)
     - 1.63 to 1.67
     - 2.27 to 2.32
     - 1.15 to 1.20
     - at most 5
   * - decision at vcm + 1 V (ns)
     - 0.83 to 0.85
     - 1.14 to 1.18
     - 0.59 to 0.60
     - at most 5
   * - decision at vcm - 1 V (ns)
     - 1.01 to 1.04
     - 1.39 to 1.44
     - 0.73 to 0.75
     - at most 5
   * - offset (mV)
     - -40.1 to 25.7
     - -39.0 to 25.5
     - -39.0 to 27.5
     - -280 to 280
   * - kick at the integrator output (mV)
     - 3.3 to 5.4
     - 2.5 to 4.1
     - 5.4 to 7.6
     - at most 100
   * - input capacitance in reset (fF)
     - 2.60 to 2.61
     - 2.59 to 2.61
     - 2.59 to 2.60
     - at most 30
   * - supply current at 8 MHz (uA)
     - 3.47 to 3.60
     - 3.26 to 3.38
     - 3.63 to 3.75
     - at most 10
   * - tail node below vdd at the latch edge (V)
     - 1.58 to 1.62
     - 1.45 to 1.48
     - 0.97 to 0.99
     - at least 0

Extraction adds wiring several times the devices' own capacitance, so the extracted comparator
decides about twice as late as the schematic (0.95 ns at tt in the sizing comparison). The offset
has a mean of +1.3 mV at tt, +0.9 mV at ss_hot and +2.6 mV at ff_cold, with a sigma of 17.0 to
17.9 mV (16.2 mV on the schematic at tt in the sizing comparison). The first layout placed the
lines of outp and outn, and of dp and dn, unevenly, and gave a mean of about -28 mV (commit
3867a02). The comparator redrawn inside its guard rings routes the two halves alike, which brought
the mean back near the schematic's. The two views take different mismatch draws, so with 30 samples
each the comparison resolves only a difference beyond about 9 mV (section The comparator in its
rings).

The channel
-----------

cells/channel.spice holds one channel: the HG and LG modulators, the clock inverters they share
and the bias branch. Each modulator is a cell of its own (cells/modulator_hg.spice,
cells/modulator_lg.spice) with its capacitor array, OTA, switches, hold capacitor and comparator.
menos.netlist renders them from menos/templates/channel.spice.j2 and modulator.spice.j2 with the
switch and bias sizes of cells/channel_sizes.toml and the capacitor units of specs/channel.toml
(``make netlist``). The OTAs, the comparator and the arrays are the cells ota, ota_lg, comparator,
cap_array_hg and cap_array_lg, each in a file of its own, and every deck takes the list
``menos.netlist.cell_netlists()``, which defines each cell before the cells that use it. Until the
channel sizer exists the switch and bias sizes are set in the sizes file
itself, and only its [trim] table comes from a sizer (G trim bank below).

The pins are those of the plan, in this order:

.. list-table::
   :header-rows: 1

   * - pin
     - meaning
   * - vdd, vss
     - 3.3 V and ground
   * - vin
     - CSA output, v_r then v_s
   * - vcm
     - bottom-plate and comparator reference, 1.65 V
   * - vcmo
     - OTA non-inverting inputs, tied to vcm by the bench
   * - vrefp, vrefn
     - DAC references, V_cm +/- Delta V_ref
   * - ibias
     - 5 uA reference current into an NMOS diode
   * - phi1e, phi2e
     - unswapped early phases of the top-plate switches
   * - phia, phib
     - delayed phases after the INV swap, for the input and DAC switches
   * - rst
     - integrator reset
   * - hold
     - closes the hold switches in cycle 7
   * - latch
     - comparator clock
   * - dac_hg, dac_lg
     - DAC select, high for vrefn
   * - cmp_hg, cmp_lg
     - comparator decisions
   * - vo_hg, vo_lg
     - residues on their hold capacitors
   * - trim0 to trim3
     - G trim code, static; a high bit joins its units to the HG C_s

Each modulator is a bottom-plate sampled integrator. The sampling and DAC capacitors share their
top plate, which phi1e ties to vcm and phi2e connects to the summing node, so both switches see a
node near vcm and are single NMOS devices. On the bottom plates phia connects vin (sampling) and
the selected reference (DAC), and phib connects vcm. With INV low, v_r is sampled in phase 1 and
integrated non-inverting in phase 2. With INV high, phia and phib swap, vin reaches the bottom
plate while the top plate is on the summing node, and v_s is integrated inverting. The DAC select
inverts with INV (dac = code XOR inv), so the loop stays negative in both halves.

.. list-table::
   :header-rows: 1

   * - switch
     - device
     - why
   * - vin to the C_s bottom plate
     - transmission gate
     - vin spans vcm +/- 0.5 V
   * - mux to the C_dac bottom plate
     - transmission gate
     - vcm +/- 0.4 V
   * - vrefp to the DAC mux
     - PMOS, gate on dac
     - vcm + 0.4 V, where a PMOS alone conducts well
   * - vrefn to the DAC mux, vcm to either bottom plate, both top-plate switches
     - NMOS
     - the node stays at or below vcm
   * - a trim bit's units to vcm
     - PMOS, gate on the trim bit
     - conducts while the bit is clear, so the units never float
   * - integrator reset across C_f
     - NMOS
     - closed only with the OTA in unity gain, both ends near vcm
   * - hold
     - small transmission gate
     - the residue swings, see below

Each capacitor is a number of separate 150 fF cap_cmim units (9.945 um square), so that mismatch
is drawn per unit, with the top plate toward the summing node. The hold capacitor is one 200 fF
unit (11.495 um square). The only clock inverters are one for phia and one for hold, shared by both
modulators. The DAC mux needs none, because its PMOS and NMOS take the same gate. The bias branch mirrors ibias through a PMOS diode into the
ibias input of each OTA, 5 uA each. Every element is a kit device, and the netlist counts, with the
cells it instantiates, one transistor for each finger. menos.netlist refuses a channel over the
plan's budget of 160 (design review T2).

The hold switch sets a gain error of the residue. When it opens, the channel charge of its two
devices goes partly onto the hold capacitor, and that charge follows the residue, because the
NMOS channel shrinks and the PMOS channel grows as the residue rises. With the 2 um and 4 um
devices of the other transmission gates the LG residue read 3% large at tt (figures below), so the
hold switch was cut to 0.5 um and 1 um, which left 0.5% to 0.8%. Half-width dummies on the vo side
(0.3 um NMOS on holdb and 0.5 um PMOS on hold, drain and source both on vo), with the NMOS switch
widened to 0.6 um so that its dummy meets the kit's smallest width, now take back most of that
charge. They were added with the trim bank, whose search reads G from HG residues alone, where the
hold gain error showed in full (Calibration below).

G trim bank
~~~~~~~~~~~

The gain ratio G = g_HG / g_LG joins the two results, so the channel trims it with a bank of
cap_cmim units beside the HG C_s. Bit k of trim[3:0] holds 2^k equal LSB units whose bottom plates
sit on the bottom plate of C_s, and one NMOS switch joins their top plates to the top plate of C_s.
The six HG C_s units are drawn smaller by the eight LSBs of the nominal code 8, so G is nominal
with the MSB alone set. The switch sees a node near vcm, and its gate is static, so it injects no
charge during a conversion. With its bit low, a PMOS of the kit's narrowest size (0.3 um by 0.4 um)
on the same gate holds the units' top plates at vcm. They first floated there, which left the
operating point of the conversion bench singular at those nodes and, through the open switch,
moved a little charge to the summing node (Calibration below). The NMOS switches are the kit's
narrowest too, 0.3 um by 0.45 um. The bank adds 8 transistors and the hold dummies below 4 more.
To make room, the DAC mux lost the NMOS half of its vrefp gate and the two inverters that drove
it, so the channel held 156 of its 160. The OTAs in fewer fingers (Sizing of the OTA and the
comparator, section Fingers) bring it to 134.

The kit scales every MIM together at its corners, so G moves only with mismatch and with the
systematic error of the OTAs' finite gain. menos.sizing.trim (``make trim-sizes``, also run by
``make sizes``) sizes the bank from specs/channel.toml and the kit and writes the [trim] table of
cells/channel_sizes.toml, which menos.netlist reads:

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - from
   * - sigma of G
     - 0.092%
     - the kit's cap_cmim mismatch, 1% over the square root of the area in um2, on the 6 + 6 HG
       and 3 + 6 LG units and the 8 LSB units at the nominal code
   * - systematic G error
     - -0.016%
     - 1/(A beta) of each modulator at the 70 dB gain goal, beta 900/2450 in HG and 900/2000 in LG
   * - range needed on each side
     - 0.43%
     - 4.5 sigma plus the systematic error (design review T5)
   * - LSB
     - 2.150 fF, 0.239% of G
     - the kit's smallest MIM, 1.145 um square (MIM.a width 1.14 um, MIM.f area 1.3 um2)
   * - HG C_s unit
     - 147.11 fF, 9.85 um square
     - 150 fF less 8 LSB over the six units
   * - range reached
     - -1.91% to +1.67%
     - codes 0 and 15 against the nominal code 8
   * - G left after trim, allowed
     - 1.00%
     - the select's 5.33 mV threshold over the 0.533 V that HG spans on each side

An LSB that covered only the needed range with 15 steps would be 0.51 fF, below the smallest MIM,
so the kit sets the LSB and four bits reach about four times the needed range. The 1% allowance is
the G error with which an HG result, reconstructed with the nominal G, would just reach the
select's threshold at the end of the HG range. A G beyond the bank's reach is refused once the
best code leaves more than that. Within the allowance the trim costs nothing in accuracy, because
the calibration fits G at the code applied.

On the schematic, ``signoff sim signoff/channel.toml conversion --schematic --corner
tt,ss_hot,ff_cold --samples 0`` at commit 9e681e5 fits G = 2.00037 at tt and 2.00089 at ff_cold at
code 8, against 2.00040 from the drawn capacitors, so no systematic error beyond the
sizer's shows there. At ss_hot the search reads G 0.9% low, which the range covers with room to
spare (Calibration below).

Conversion bench
~~~~~~~~~~~~~~~~

benches/conversion.sp runs two transients on one Monte Carlo sample. The first is the trim search
of seven pixels (see Calibration below). The deck then sets the trim code it chose with alterparam,
resets, and converts 18 pixels of 1 us at that code. The first two are the calibration pixels, with
(v_r - v_s) = -0.30 V and +0.31 V, and the other 16 are a ramp of (v_r - v_s) = -0.98 + 1.96 i/15 V
in pixel 2 + i, each split evenly about vcm. The ramp spans 92% of the LG full scale and puts v_r
outside the HG range (|v_r - vcm| > 0.267 V) in its outer pixels. Its step is no multiple of a DAC
step, so the residues differ from pixel to pixel. The deck drives the clocks of the plan:

.. list-table::
   :header-rows: 1

   * - signal
     - high, from the start t0 of a cycle or of a pixel
   * - phi1e, phi1d
     - t0 + 2.5 ns to t0 + 59.5 ns and t0 + 60.5 ns
   * - phi2e, phi2d
     - t0 + 65 ns to t0 + 121.5 ns and t0 + 122.5 ns
   * - latch
     - t0 + 123.5 ns to t0 + 163.5 ns
   * - capture
     - t0 + 135 ns to t0 + 155 ns, and low from pixel 2 of the trim search on
   * - rst
     - 2.5 ns to 59.5 ns of the pixel (and from time zero)
   * - inv
     - 499.5 ns to 999.5 ns of the pixel
   * - hold
     - 875.5 ns to 997.5 ns of the pixel, so it closes with cycle 7's sampling phase and opens
       after phi2e and before the latch edge. It is also closed from time zero to 60 ns, because
       the hold capacitors have no DC path otherwise and the operating point fails.

Every node must have a DC path in the state a bench starts from, because a node that floats in
the operating point floats in silicon too. ``make dc-paths`` (menos.dcpath) flattens each bench with
the cells and the XSPICE logic, works out every source, logic output and clock inverter at t = 0,
and lists the nodes that reach no source through a voltage source, a resistor, a logic output or a
conducting MOS channel. A MOS whose gate sits at a logic level is a switch, and one whose gate is
an analog node counts as biased, so as conducting. The conversion bench is checked in the search's
state, at every trim code the conversion may take, and as menos.logic_check and menos.trim_check
run it. Every list is empty. With the trim nodes floating, as before commit a8aae82, it lists
xdut.xmod_hg.t0 to t3 in the search's state (``python3 -m menos dcpath benches/conversion.sp
--cells cells/ota.spice cells/comparator.spice OLD``, with OLD the cells/channel.spice of commit
9dfbf3e, run at commit 49dfe0c). The operating point was singular at t1 and t2
there, and ngspice fell back to its transient operating point. Now both operating points of the
deck converge by ngspice's gmin stepping, without that fallback. At ss_hot ngspice still warns of
a singular matrix at the internal noise node of the LG hold dummy (drain and source both on vo)
before gmin stepping converges.

vin changes to v_s at 490 ns and to the next v_r at 998 ns, while the input switches are open. The
trim inputs change 10 ns into a pixel, while rst and phase 1 hold the top plates at vcm. The XSPICE
part (benches/channel_logic.spice) is the logic of the previous section. The deck writes
conversion.dat in its run folder: the search pixels with their codes and the code chosen, the
average current of vdd, vcm, vcmo, vrefp and vrefn over the conversion, and for each converted
pixel the sampled v_r and v_s, both residues at 999 ns, the counts, the HG flag and the code of
every cycle. benches/conversion.py then checks the counts against the codes (a disagreement voids
the run), checks the trim search, fits G, Delta V_ref and both V_cm from the calibration pixels,
reconstructs (v_r - v_s) of each modulator in every ramp pixel with equation (3), once with the
nominal values and once with the fitted ones, selects as described under The modulator, and
prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - idd_ua
     - sum of the magnitudes of the average currents of vdd (ibias included, its source hangs
       from vdd), vcm, vcmo, vrefp and vrefn
   * - error_nominal_pct_fs
     - largest error of the kept (v_r - v_s) over the ramp, nominal reconstruction, in % of 2.133 V
   * - error_pct_fs, cal_ok
     - the same with the fitted values and 1, or 100 and 0 when the calibration fails, with the
       reason on a line of its own
   * - trim_code
     - the code the deck converted at
   * - gain_ratio_code0, trim_step_min_lsb, trim_step_max_lsb
     - G at code 0 and the smallest and largest code step of the search, in LSB
   * - gain_ratio_search
     - G at the code applied, by the search's measure
   * - gain_ratio, gain_error_pct
     - the fitted G at the code applied, and its error from 2 in %
   * - worst_pixel, lg_pixels
     - where the largest calibrated error is, and how many ramp pixels kept LG

Before the calibration pixels were added, the bench held the ramp alone.
``signoff sim signoff/channel.toml conversion --schematic --corner tt --samples 0`` at commit
550c2a1 printed idd_ua = 239.93 and error_nominal_pct_fs = 0.2844, the largest error in pixel 2
(v_r - v_s = -0.719 V, LG kept), with LG kept in the 8 outer pixels. The HG offset of about -9 mV
on the residue (the top-plate switches and the OTA) is most of what is left, and calibration will
take it out. Over the whole ramp the XSPICE codes of both modulators are those of the cycle model
in every cycle (tests/test_conversion.py::test_ramp_codes_follow_the_model_at_tt). At the other
corners (``--corner ss_hot,ff_cold --samples 0``, commit 327de90, the same netlists) it printed
234.57 uA and 0.2134% at ss_hot, and 246.96 uA and 0.4019% at ff_cold, LG kept in 8 pixels at both.
Until the locked limits were split, signoff ran the bench at tt only, on 30 mismatch samples,
because a row with samples holds them at the typical corner. Each of the two rows is now written
twice: supply_current and reconstruction_error run the bench at tt, ss_hot and ff_cold without
mismatch, and supply_current_mismatch and reconstruction_error_mismatch on 30 samples at tt, so
each row is judged on 33 runs.

The sign-off run of commit 8ccf0d8 (``signoff run signoff/channel.toml``, before the hold switch
started closed) ran the bench on 30 mismatch samples at tt. The supply current was 225.6 to 259.0
uA. The nominal error, printed by each run's post script, was 0.06% to 1.31% of full scale, because
the offsets of the OTAs and comparators are integrated about 13 and 9 times and are not calibrated
out yet. In 21 of the 30 samples HG and LG disagree by more than the 5.3 mV threshold in every
pixel, so LG is kept throughout until calibration fits V_cm per modulator. The CI run of commit
06f636b gave the same figures (225.65 to 259.03 uA, 0.056% to 1.309%).

The fit of the hold switch's gain error above was made on runs of the deck outside signoff (with
the header of menos.opcheck, as menos.logic_check runs it) on the netlists of commits e1cdec1
(large switch) and 5a63cc9 (small switch), where the LG OTA still had the HG sizes. A least-squares
fit of the residue error against an offset, the input term and the DAC term gave input and DAC
gains of 1.030 and 1.030 for LG and 1.016 and 1.014 for HG with the large switch, and 1.008 and
1.008 for LG and 1.005 and 1.005 for HG with the small one.

Calibration
~~~~~~~~~~~

Each modulator's residue, measured from the vcm pin, is

    v_o = V_cm,m + g_m M (v_r - v_s) + A (M - D_F)

where A = 2k Delta V_ref is the residue that one count moves, and V_cm,m holds that modulator's
integrated offsets (about 13 V_os in HG and 9 V_os in LG, design review R3). menos.calibration
takes g_LG at its nominal 0.5, writes g_HG = G g_LG, and solves G, A, V_cm,HG and V_cm,LG from the
two calibration pixels, four linear equations. LG fixes A only if its count changes between the
two pixels, and HG fixes G only if the inputs differ, so the points -0.30 V and +0.31 V were chosen
inside the HG range with counts two (LG) and four (HG) apart. The fit is refused with its reason
when a modulator's count does not change (singular), or when it lands outside physical bounds: G
outside 1.5 to 2.5, A more than 20% from its nominal 0.533 V, or an offset beyond 0.3 V. The ramp
is then reconstructed with the fitted values, and the select compares the HG residue less
V_cm,HG with its 0.7 V range. tests/test_calibration.py holds offsets of +2 and -2 mV (and the
reverse) to within 0.05% of full scale on the cycle model, shows that one shared V_cm would leave
more than 0.5%, compares the fitted G with the capacitor units of cells/channel.spice (a factor of
2 or a swapped HG and LG is refused), and refuses singular, out-of-bound and garbled points.

Before this fit, the trim search chooses the code, and it measures G at code 0 exactly as the fit
does. Its first two pixels convert freely at code 0, at -0.2481 V and +0.2852 V. They lie 0.5333 V
apart, four HG counts and two LG counts, so both modulators change D_F between them and both
residues end about where they started. menos.calibration fits G, A and both V_cm from them with
the four equations above. The five pixels after them run with the decision flops not clocked, so
every cycle applies the preset code, each HG count is 8, and no count can change between codes.
They convert +0.60 V at code 0 and then with each bit alone (codes 1, 2, 4 and 8). A bit's weight
is the HG residue it adds to the code-0 pixel over g_LG M (v_r - v_s), 6 mV of residue for one LSB,
and G at any code is G at code 0 plus the weights of its bits. At +0.60 V the DAC takes about what
the input gives each cycle, so the HG residue stays within 0.4 V of V_cm before offsets and the OTA
stays linear. LG clips in the held pixels, and its residues there are not used. The search takes
7 us, so the bench runs 25 us.

A first version weighed the bits with the decisions running, at +0.415 V, where the cycle model
keeps every state 60 mV from the threshold. ``signoff sim signoff/channel.toml conversion
--schematic --corner tt --samples 30`` at commit 2f56f27 (stopped after 16 samples) showed why that
cannot hold. In sample 1 the integrated offsets (V_cm,HG of -96 mV, refitted from its data file
with menos.calibration) moved a state onto the threshold, so the HG count of code 0 was 6 and
that of the other codes 7. The count change had to be taken out with the DAC step fitted from LG,
531.5 mV, while a first step of one LSB would need 538.5 mV, so the first step read -0.77 LSB and
the calibration failed. Samples 2 to 8, whose post logs were read, calibrated with
error_pct_fs of 0.036% to 0.045%. Holding the decisions removes the count change, so no DAC step
enters the search.

Until commit 0c989c6 the search took G at code 0 from two held pixels (+0.45 V and +0.60 V), so
it read HG's input gain alone and divided it by the nominal g_LG, and it weighed the bits on the
same held pixel at +0.60 V. That search gave these figures (``signoff sim signoff/channel.toml
conversion --schematic --corner tt,ss_hot,ff_cold --samples 0`` at commit 9e681e5, the trim nodes
still floating):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - idd_ua
     - 240.03
     - 234.65
     - 247.05
   * - gain_ratio_code0 (search)
     - 1.96079
     - 1.94400
     - 1.96087
   * - trim_step_min_lsb, trim_step_max_lsb
     - 0.965, 1.078
     - 0.935, 1.064
     - 0.972, 1.062
   * - trim_code
     - 8
     - 12
     - 8
   * - gain_ratio_search
     - 1.99874
     - 1.99951
     - 1.99915
   * - gain_ratio (calibration)
     - 2.00037
     - 2.01600
     - 2.00089
   * - gain_error_pct
     - 0.019
     - 0.800
     - 0.045
   * - error_nominal_pct_fs
     - 0.2476
     - 0.2697
     - 0.3500
   * - error_pct_fs
     - 0.0086
     - 0.0612
     - 0.0132
   * - cal_ok
     - 1
     - 1
     - 1

The drawn capacitors give G = 1.96217 at code 0 and 2.00040 at code 8. At ss_hot that search read
G 0.9% low at code 0, chose code 12, and left the calibrated G 0.8% above 2, inside the 1%
allowance with little to spare (design review U1).

The low reading is HG's incomplete settling at ss_hot. ``python3 -m menos.settling_tail --corner
NAME`` (commit f094769) converts two pixels whose v_r differ by 75 mV, with the decision flops held
and the trim at code 8, and prints the step of HG's output in each cycle, pixel 1 less pixel 0, at
the end of the integration phase. It also fits the time constant of the last part of that step in
cycle 2, from samples every 5 ns:

.. list-table::
   :header-rows: 1

   * - corner
     - step a cycle, least to greatest (mV)
     - share of the input charge
     - tail time constant
     - left at the end of the phase
   * - tt
     - 74.885 to 75.001
     - 99.94%
     - 6.3 ns
     - 0.016 mV
   * - ss_hot
     - 73.990 to 74.489
     - 98.96%
     - 11.5 ns
     - 0.934 mV
   * - ff_cold
     - 74.914 to 75.039
     - 99.99%
     - 3.2 ns
     - below 1 uV

The capacitors give 74.988 mV. At ss_hot every cycle ends about 1% short, and the output is still
moving with an 11.5 ns time constant when phi2e opens. The sampled charge itself is complete.
Runs of decks written for this search and not committed, built like the probe's on the netlist
of commit 0c989c6 at ss_hot, showed the bottom plates and the top plate within 0.2 mV of vin and
vcm at the end of each phase, and a switch from the top plate to the summing node four times as
wide left the output step unchanged. They cannot be rerun from the repository, and the probe's
figures above are the ones to rely on. Linear settling loses the same share of the DAC charge as
of the input charge, because both arrive through the same summing node in the same phase. In the
calibration's fit the count carries most of (v_r - v_s), so a common scale on HG's charge shifts
the fitted G only by the scale error times the residue's share, while the held search saw the
input gain in full. The bit weights of the held pixels read about 2% low at ss_hot for the same
reason (trim_step_min_lsb 0.964 below), well within the 25% step check. Note that an 11.5 ns time constant is twice the 5.8 ns that the
integrator_settling row needs at the slow corner, so that row, whose bench is not built yet, is
expected to fail at ss_hot on today's OTA. The HG time constant at tt, 6.3 ns, is past 5.8 ns too.

The search of seven pixels described above measures G at code 0 as the fit does. The same command
with the current search and the trim nodes held at vcm (``python3 -m menos.xtrtol`` at commit
b441615, whose trtol 1 runs are the committed deck, printed these figures in its run folders):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - idd_ua
     - 239.78
     - 234.54
     - 246.71
   * - gain_ratio_code0 (search)
     - 1.96213
     - 1.96143
     - 1.96233
   * - trim_step_min_lsb, trim_step_max_lsb
     - 0.997, 1.010
     - 0.964, 1.011
     - 0.997, 1.025
   * - trim_code
     - 8
     - 8
     - 8
   * - gain_ratio_search
     - 2.00037
     - 1.99886
     - 2.00086
   * - gain_ratio (calibration)
     - 2.00038
     - 1.99728
     - 2.00090
   * - gain_error_pct
     - 0.019
     - -0.136
     - 0.045
   * - error_nominal_pct_fs
     - 0.2475
     - 0.2012
     - 0.3506
   * - error_pct_fs
     - 0.0075
     - 0.0646
     - 0.0116
   * - cal_ok
     - 1
     - 1
     - 1

The search now agrees with the calibration within 0.08% at every corner, and chooses code 8 at
ss_hot. The steps of the bank are also closer to one LSB at tt and ff_cold, 0.997 to 1.025 against
0.965 to 1.078. The 0.18 to 0.23 mV of residue that each bit lost when turned on, found earlier by
a straight-line fit of the bit weights, is gone with the trim nodes held at vcm, so it came with
the floating nodes. With trim switches 1 um wide that loss had been 0.41 mV at tt and 0.55 mV at
ss_hot (``signoff sim signoff/channel.toml conversion --schematic --corner tt,ss_hot,ff_cold --samples 0``
at commit bafcb21), and 30 samples at tt (``--corner tt --samples 30`` on the same netlists) read
steps of 0.887 to 1.210 LSB, which is why the switches are the kit's narrowest. The bit weights at tt are now 0.997, 2.000,
3.995 and 8.002 LSB (``python3 -m menos.trim_check`` on the netlist and deck of commit e2d8d05,
kept as tests/cases/conversion/search_only.dat).

signoff holds the reconstruction row's mismatch samples at tt only, so the search was also run on
20 Monte Carlo samples at each extreme corner, with a seed that CI does not use::

    signoff sim signoff/channel.toml conversion --schematic --corner ss_hot --samples 20 --seed 2718
    signoff sim signoff/channel.toml conversion --schematic --corner ff_cold --samples 20 --seed 2718

Both ran at commit fd8cb51 (the deck, netlists and post script as committed since e2d8d05). Each
sample's trim code, the calibrated G's error from 2 and the calibrated error of the ramp, read
from the post log of its run, were:

.. list-table::
   :header-rows: 1

   * - sample
     - ss_hot trim_code
     - ss_hot gain_error_pct
     - ss_hot error_pct_fs
     - ff_cold trim_code
     - ff_cold gain_error_pct
     - ff_cold error_pct_fs
   * - 1
     - 7
     - -0.2087
     - 0.0722
     - 7
     - -0.0415
     - 0.0067
   * - 2
     - 7
     - -0.1640
     - 0.0619
     - 7
     - -0.0075
     - 0.0120
   * - 3
     - 8
     - -0.0736
     - 0.0602
     - 7
     - -0.1347
     - 0.0120
   * - 4
     - 8
     - -0.1168
     - 0.0652
     - 8
     - +0.0621
     - 0.0098
   * - 5
     - 8
     - -0.1408
     - 0.0676
     - 8
     - +0.0400
     - 0.0094
   * - 6
     - 8
     - +0.0001
     - 0.0600
     - 7
     - -0.0790
     - 0.0110
   * - 7
     - 9
     - +0.0521
     - 0.0546
     - 8
     - -0.0271
     - 0.0145
   * - 8
     - 8
     - -0.0289
     - 0.0548
     - 7
     - -0.0987
     - 0.0118
   * - 9
     - 8
     - -0.0372
     - 0.0701
     - 7
     - -0.0706
     - 0.0076
   * - 10
     - 9
     - +0.0156
     - 0.0490
     - 8
     - -0.0485
     - 0.0101
   * - 11
     - 9
     - +0.0324
     - 0.0683
     - 8
     - -0.0117
     - 0.0072
   * - 12
     - 9
     - +0.0063
     - 0.0537
     - 8
     - -0.0500
     - 0.0141
   * - 13
     - 8
     - -0.0052
     - 0.0651
     - 7
     - -0.0845
     - 0.0109
   * - 14
     - 8
     - -0.1639
     - 0.0651
     - 8
     - +0.0397
     - 0.0088
   * - 15
     - 8
     - -0.0951
     - 0.0707
     - 8
     - +0.0693
     - 0.0098
   * - 16
     - 8
     - -0.1724
     - 0.0585
     - 8
     - +0.0071
     - 0.0151
   * - 17
     - 8
     - +0.0509
     - 0.0666
     - 7
     - -0.0179
     - 0.0114
   * - 18
     - 9
     - +0.0289
     - 0.0608
     - 8
     - -0.0094
     - 0.0103
   * - 19
     - 8
     - -0.1323
     - 0.0615
     - 8
     - +0.0557
     - 0.0141
   * - 20
     - 8
     - -0.0553
     - 0.0592
     - 8
     - +0.0994
     - 0.0104

Every sample calibrated (cal_ok = 1). At ss_hot the codes are 7 to 9, the G left after trim lies
between -0.209% (sample 1, the worst) and +0.052%, and error_pct_fs between 0.049% and 0.072%
(sample 1, the worst). At ff_cold the codes are 7 and 8, G lies between -0.135% (sample 3, the
worst) and +0.099%, and error_pct_fs between 0.007% and 0.015% (sample 16, the worst). No sample
comes near the 1% allowance, against code 12 and 0.61% to 0.96% in all 20 samples of the old
search at ss_hot (``--seed 5150`` on commit 0c989c6, as the repair issue reports it). The code
steps lie between 0.930 and 1.057 LSB at ss_hot and between 0.956 and 1.072 LSB at ff_cold, and
the supply current between 222.9 and 243.9 uA and between 231.1 and 259.3 uA.

tests/test_trim.py holds the sizer to a hand calculation (LSB, sigma of G, systematic error,
allowance) and the committed [trim] table to the sizer, weighs the bank of cells/channel.spice
from its capacitors against that table, and runs the search and the checks on the cycle model: a
sample at 4.5 sigma either way is trimmed to within half an LSB, a G just inside the reach of
code 0 or code 15 is accepted and one 0.02% past it is refused, the MSB doubled and removed and
an LSB 24%, 26% and 30% off either way are judged, and offsets of (+2, -2) mV and (-2, +2) mV are
trimmed and calibrated to within 0.05% of full scale. A search whose count changed, whose two
points coincide or whose bit pixel lies at another input is refused, and G at code 0 is held to a
hand calculation. The U1 case, a 1% gain error on the HG residues either way, leaves the code
that brings the true G nearest 2. Through the post script, a step 30% off, a G past the range and a code other
than the one chosen print error_pct_fs = 100 with cal_ok = 0, and data without the search or the
trim line, or with a garbled search line, void the run.

The settle bench
~~~~~~~~~~~~~~~~

benches/settle.sp steps each integrator by 1 V in cycle 7 with the hold closed, the load that cycle
7 carries and whose result is kept. It is generated by ``python3 -m menos.settle --write`` from the
capacitor ratios of specs/channel.toml and the [trim] table, and a test holds the committed deck to
its generator. The deck has no XSPICE logic. It drives phia, phib and both DAC selects from the
bench with the codes that the plan of each pixel needs, on the clock edges of the conversion bench,
so the decisions do not steer the steps and the deck keeps the simulator's default trtol.

Each pixel takes its integrators to their start in cycles 0 to 6 with a small input (at most 0.34 V
from vcm) and its DAC codes, and steps one of them in cycle 7:

.. list-table::
   :header-rows: 1

   * - pixel
     - step in cycle 7
     - residue held from the pixel before
   * - hg_up
     - HG from vcm - 0.5 V to vcm + 0.5 V
     - the operating point's
   * - hg_back
     - HG back to vcm - 0.5 V
     - vcm + 0.5 V
   * - lg_up
     - LG from vcm - 0.5 V to vcm + 0.5 V
     - vcm - 0.5 V
   * - lg_back
     - LG back to vcm - 0.5 V
     - vcm + 0.5 V
   * - hg_far
     - HG from vcm + 0.5 V to vcm - 0.5 V
     - HG clipped at the bottom of its swing in lg_back
   * - lg_far
     - LG from vcm + 0.5 V to vcm - 0.5 V
     - vcm - 0.78 V

In cycle 7 the DAC gives a third of the step and the input the rest, 0.733 V from vcm in HG and
1.467 V in LG, whose C_s is half of HG's. In the LG pixels HG takes twice LG's input and clips at
the end of its swing, which leaves hg_far the far residue of the plan's second review case 4 and
design review T3. In hg_far and lg_far the OTA first restores the hold capacitor by 1.2 to 1.3 V in
the sampling phase, and then steps 1 V toward vcm and past it.

Every cycle 7 of the deck is the stretched copy of the plan: its integration phase runs 300 ns
longer, with no latch edge inside it, and the final value is read at its end, where the output must
have moved less than 10 uV over the last 50 ns. Nothing before phi2e falls depends on how long the
phase lasts, so the first 59 ns of the stretched phase are those of a normal cycle 7. The one
difference is the residue that the next pixel's hold capacitor starts from, the settled value
rather than the value 59 ns in, which differs by the held error (under 1 mV at every corner on the
sized channel). A normal pixel beside every stretched one would have cost 6 us more of simulated
time a run for that.

benches/settle.py (menos.settle) reads vo_hg and vo_lg, the residue pins. settle_ns is counted from
the start of the integration half period, 62.5 ns into cycle 7, so the non-overlap gaps lie inside
it as in the sizer's budget, to the last time the output enters the 1 mV band about its final
value, interpolated on the band's edge. The bench prints, for every step, its settling time, its
amplitude (final value less the value at the half period's start) and held_*_mv, the value where
phi2e starts to fall, 59 ns after the half period starts, less the final value. settle_hg_ns and
settle_lg_ns are the worst of each modulator's three steps, and settle_ns the worse of the two. The
locked rows integrator_settling hold settle_ns to 62.5 ns, and the project's rows
integrator_settling_in_phase to 59 ns, because the hold keeps the value of that instant. A step
whose stretched phase is still moving, or whose output never enters the band, prints no figure
and fails the run.

The deck simulates 7.8 us. On this machine (Intel Xeon at 2.0 GHz) one run of the schematic takes
145 to 165 CPU s, 19 to 21 s per simulated us, and one with the modulators extracted about 450 s
(``python3 -m menos.settle --run``, with and without ``--extracted``, at commit 9677b56, eight runs
sharing the machine; doc/ci_budget.rst, The settle bench).

With the sized switches and OTAs, ``python3 -m menos.settle --run --corner tt,ss_hot,ff_cold`` gave
on the schematic and with ``--extracted`` on the channel with both modulators as extracted ("rc"), at
commit 9677b56:

.. list-table::
   :header-rows: 1

   * - corner
     - schematic, HG and LG (ns)
     - modulators extracted, HG and LG (ns)
     - held error, worst (mV, extracted)
   * - tt
     - 35.03, 34.37
     - 42.24, 41.07
     - 0.49
   * - ss_hot
     - 42.87, 42.71
     - 53.74, 50.62
     - 0.63
   * - ff_cold
     - 27.74, 31.83
     - 34.04, 32.72
     - 0.42

HG's slowest step is the up step at tt and ff_cold and the back step at ss_hot. The far pixels settle
as the back steps do (within 0.1 ns), so the restore of 1.2 V in the sampling phase is complete
before the step starts. The steps read 0.964 and -1.036 V at tt on the schematic, because the top
plate switches leave a fixed charge in every cycle (doc/sizing.rst, Switches). On the extracted
channel HG at ss_hot takes 53.7 ns, past the 50 ns we aim for and inside both rows. The CI run's
rows on the schematic are in doc/ci_budget.rst.

Over 30 mismatch samples at tt with the modulators extracted (``python3 -m menos.settle --run --extracted
--corner tt --seeds 1-30``, at commit 9677b56, the kit's mismatch drawn from each seed) settle_ns lay
between 38.69 and 45.49 ns, every sample within 50 ns:

.. list-table::
   :header-rows: 1

   * - seed
     - settle_ns (HG, LG)
   * - 1
     - 41.39 (40.25, 41.39)
   * - 2
     - 41.78 (41.78, 40.74)
   * - 3
     - 41.20 (41.07, 41.20)
   * - 4
     - 42.21 (42.21, 37.51)
   * - 5
     - 42.89 (42.89, 42.81)
   * - 6
     - 41.54 (41.54, 39.94)
   * - 7
     - 41.31 (38.23, 41.31)
   * - 8
     - 43.01 (43.01, 39.65)
   * - 9
     - 42.56 (40.32, 42.56)
   * - 10
     - 43.42 (43.42, 40.63)
   * - 11
     - 42.27 (42.27, 39.56)
   * - 12
     - 44.33 (44.33, 40.79)
   * - 13
     - 43.02 (42.22, 43.02)
   * - 14
     - 45.49 (45.49, 37.70)
   * - 15
     - 40.68 (40.68, 40.19)
   * - 16
     - 42.24 (42.24, 38.80)
   * - 17
     - 42.04 (39.94, 42.04)
   * - 18
     - 43.56 (43.56, 40.67)
   * - 19
     - 45.03 (45.03, 40.51)
   * - 20
     - 43.07 (43.07, 38.12)
   * - 21
     - 41.42 (41.42, 39.77)
   * - 22
     - 44.91 (44.91, 40.91)
   * - 23
     - 43.53 (43.53, 42.98)
   * - 24
     - 42.96 (42.96, 39.94)
   * - 25
     - 42.66 (42.19, 42.66)
   * - 26
     - 41.60 (41.60, 41.47)
   * - 27
     - 41.82 (41.42, 41.82)
   * - 28
     - 38.88 (38.88, 37.74)
   * - 29
     - 38.69 (38.69, 38.30)
   * - 30
     - 42.84 (42.84, 39.69)

A fresh draw of 20 samples at ss_hot and at ff_cold on the schematic, with a seed CI does not use
(``signoff sim signoff/channel.toml settle --schematic --corner ss_hot --samples 20 --seed 4242``,
and the same at ff_cold, with the sizes of commit 75284f0), gave settle_ns from 41.78 to 47.20 ns at ss_hot and from
28.65 to 32.95 ns at ff_cold, every sample within 50 ns:

.. list-table::
   :header-rows: 1

   * - sample
     - ss_hot settle_ns (HG, LG)
     - ff_cold settle_ns (HG, LG)
   * - 1
     - 43.03 (43.03, 42.85)
     - 31.83 (27.61, 31.83)
   * - 2
     - 47.20 (47.20, 44.09)
     - 31.82 (29.52, 31.82)
   * - 3
     - 41.79 (41.79, 39.41)
     - 30.69 (26.40, 30.69)
   * - 4
     - 43.75 (42.50, 43.75)
     - 31.25 (27.26, 31.25)
   * - 5
     - 45.22 (45.22, 43.74)
     - 31.84 (28.96, 31.84)
   * - 6
     - 45.23 (44.43, 45.23)
     - 32.80 (27.95, 32.80)
   * - 7
     - 42.62 (42.62, 40.80)
     - 30.94 (27.28, 30.94)
   * - 8
     - 42.24 (42.16, 42.24)
     - 31.60 (27.26, 31.60)
   * - 9
     - 45.31 (45.31, 42.74)
     - 31.79 (28.54, 31.79)
   * - 10
     - 44.41 (44.41, 39.89)
     - 31.16 (28.49, 31.16)
   * - 11
     - 41.87 (41.87, 40.90)
     - 30.90 (26.09, 30.90)
   * - 12
     - 46.31 (46.31, 38.60)
     - 29.58 (28.35, 29.58)
   * - 13
     - 45.91 (43.29, 45.91)
     - 32.73 (27.46, 32.73)
   * - 14
     - 41.78 (41.78, 38.88)
     - 30.23 (27.11, 30.23)
   * - 15
     - 43.92 (43.13, 43.92)
     - 32.65 (26.92, 32.65)
   * - 16
     - 43.44 (43.44, 39.99)
     - 29.70 (27.80, 29.70)
   * - 17
     - 44.78 (44.78, 44.31)
     - 32.41 (27.73, 32.41)
   * - 18
     - 45.77 (43.76, 45.77)
     - 32.95 (28.59, 32.95)
   * - 19
     - 41.82 (41.82, 38.04)
     - 28.65 (25.73, 28.65)
   * - 20
     - 44.18 (44.18, 43.20)
     - 32.78 (28.74, 32.78)

The INV fault
~~~~~~~~~~~~~

``make logic-check`` (python3 -m menos.logic_check) is the own test that catches the fault
inv_polarity_inverted, a patch in tests/faults that inverts INV in the clock swap of
benches/channel_logic.spice. It runs the conversion deck on the schematic channel at tt with six
pixels in place of the ramp, all inside the HG range: v_r - v_s of 0.3, 0, -0.3, 0.45, -0.25 and
0 V, with v_r = v_s at two levels and pixels whose last decisions differ (design review R1 and R2).
For each pixel and modulator it runs the cycle model on the sampled v_r and v_s and holds the
channel's codes to it cycle by cycle. Where the model's state ends a cycle within 50 mV of the
threshold, either decision is taken and the model goes on from the code the channel applied. It
also checks the counts against the codes and the reconstructed (v_r - v_s) of each modulator
within 1% of full scale, and prints "logic check: N pixels, M mismatches". It tests the logic
against its reference and judges no row of the specification. A fault on the reconstruction row
would rerun its 33 conversions twice (MENOS architecture, section CI budget).

In the sign-off run of commit 8ccf0d8 the fault passed: the clean copy printed "logic check: 6
pixels, 0 mismatches", and the patched copy "logic check: 6 pixels, 93 mismatches" with the line
that the fault entry expects. Every pixel of the patched copy disagrees from cycle 1 on, since its
loop integrates with the wrong sign in the reset half and then runs away. One run of the check
takes about a minute on this machine.

Layout
------

The channel's layout is drawn cell by cell with klayout.db and the kit's SG13_dev PCells, and
each cell is signed off on its own before the level above uses it. This section holds the two
capacitor arrays, the guard ring rule, the latch-up rules, the comparator redrawn inside its rings
and the modulator cells.

Capacitor arrays
~~~~~~~~~~~~~~~~

menos.layout.cap_array draws cap_array_hg and cap_array_lg from the same unit cards as the netlist
(menos.netlist), with the kit's cmim PCell. The netlist renders each array as a subcircuit of its
own (cells/cap_array_hg.spice, cells/cap_array_lg.spice) that the modulator instantiates, so
netlist and layout hold the same cells. The hold capacitor stays in the modulator beside the
array, next to its switch, because it matches nothing in the array.

The units sit on a pitch of 11.75 um both ways, the least that keeps the wide Metal5 bottom plates
0.6 um apart (Mn.f). Every group is point-symmetric about the array's centre, so its centroid is the
centre and a linear gradient leaves C_s/C_f and C_dac/C_f unchanged to first order. LG has an odd
C_s (3 units), so its centre site holds a C_s unit and LG has three columns, like HG. Each array
has two inner dummies as a symmetric pair. Both pictures show the top row first (S C_s, D C_dac,
F C_f, X inner dummy, R ring dummy).

::

    HG            LG
    R R R R R     R R R R R
    R D S F R     R F D F R
    R S F X R     R D F S R
    R F D S R     R X S X R
    R S D F R     R S F D R
    R X F S R     R F D F R
    R F S D R     R R R R R
    R R R R R

A full ring of dummy units tied to vss (both plates) surrounds the active units at the same
1.805 um MIM gap as between them, so every active unit sees a MIM edge at the same distance on all
four sides and at its corners. The ring dummies are 1.2 um of MIM deep and a full unit long, so
that a three-column array stays 40.66 um wide and leaves about 7 um of the 48 um column beside the
plates for the modulator's switches. The HG trim bank (15 LSB units of 1.145 um, top plates t0 to
t3) sits below the main ring in a ring of its own trim-size dummies, one bit to a column, with bits
0 and 1 in the middle columns. It is recalibrated at power-up by the trim search, so it needs no
exact centroid.

Top plates (TopMetal1) reach their nets through TopVia2 onto TopMetal2 lines that run over each
column, and bottom plates (Metal5) reach theirs through Via4 onto 0.5 um Metal4 lines under each
column. Each unit of a group is therefore reached by a via onto the line of its own net, on the
same layer and at the same length. Every port ends on the bottom edge, toward the OTA, from the
left: top, t3, t2, bs, t1, bd, t0, out, vss, sum. The top plate comes first in every cap_cmim card,
so the top plates face the summing node as the netlist has them. The array schematics hold no
dummies, since LVS drops shorted ones.

.. image:: pictures/cap_array_hg.png
   :alt: cap_array_hg, 40.66 x 103.73 um

.. image:: pictures/cap_array_lg.png
   :alt: cap_array_lg, 40.66 x 72.47 um

``make layout-pictures`` draws both pictures from the built GDS. ``signoff run
signoff/channel.toml --only drc,lvs,pex`` passes DRC, LVS and extraction for both arrays (and the
OTA and the comparator). HG is 40.66 x 103.73 um with 314.5 fF of extracted wiring, and LG is
40.66 x 72.47 um with 221.5 fF.

``make centroid-check`` (menos.layout.centroid) reads the built GDS and the array's netlist, traces
each MIM unit's plates to their nets through the metal stack, groups the units as the netlist does,
checks the counts, sizes and the dummy ring, and prints each group's centroid and the error of each
ratio under a gradient of 1% per 100 um. The tolerance is 0.01% for each ratio: a tenth of the
capacitor ratio mismatch line (0.1% at three sigma) of the reconstruction budget, so that a gradient
of that size adds under a tenth of it. At commit 0469423:

.. list-table::
   :header-rows: 1

   * - array
     - C_s centroid offset (um)
     - C_dac offset (um)
     - C_f offset (um)
     - C_s/C_f error, x and y
     - C_dac/C_f error, x and y
   * - HG
     - -0.003, -0.002
     - 0.000, 0.000
     - 0.000, 0.000
     - below 0.0001%
     - below 0.0001%
   * - LG
     - 0.000, 0.000
     - 0.000, 0.000
     - 0.000, 0.000
     - below 0.0001%
     - below 0.0001%

The HG C_s units are 9.85 um, not 9.945 um, and cannot take the half-grid offset of the others,
which leaves the 3 nm. The trim bits sit about 50 um below the centre, so a gradient of that size
moves each bit's ratio to C_f by about -0.5%; the search absorbs it.

``make cap-check`` (menos.layout.capcheck) has signoff extract both arrays and compares each group's
extracted cap_cmim sum with a hand calculation from the drawn MIM, at the kit's cmim_core values of
1.5 fF/um2 of area and 0.04 fF/um of perimeter. It fails past 2%, which catches a unit at twice its
area. At commit 0469423:

.. list-table::
   :header-rows: 1

   * - group
     - HG extracted (fF)
     - HG hand (fF)
     - LG extracted (fF)
     - LG hand (fF)
   * - C_s
     - 882.66
     - 882.66
     - 449.84
     - 449.84
   * - C_dac
     - 599.78
     - 599.78
     - 599.78
     - 599.78
   * - C_f
     - 899.67
     - 899.67
     - 899.67
     - 899.67
   * - trim bits 0 to 3
     - 2.15, 4.30, 8.60, 17.20
     - 2.15, 4.30, 8.60, 17.20
     - 
     - 

The two agree exactly because Magic takes w and l from the same MIM shapes, so the comparison
holds the extraction's units and sizes, not the kit's capacitance. The wiring adds capacitance
between each group's own plates, which counts as part of the group: in HG 3.97 fF across C_s
(0.45%), 2.77 fF across C_dac and 3.68 fF across C_f, which moves C_s/C_f by +0.041% and C_dac/C_f
by +0.053%; in LG 1.89, 2.42 and 3.85 fF, which move them by -0.008% and -0.024%. Those shifts are
systematic and the two-point calibration takes them out. The wiring from top to everything else is
51.95 fF in HG (5.89% of C_s) and 43.74 fF in LG, and sum carries 50.62 and 45.61 fF. That charge
does not reach C_f, but it lowers the integrator's feedback factor, which the settling row must
count once the modulators are extracted. Of it, about 25 fF couples top to sum directly, where the
TopMetal2 lines of the two nets run side by side over each column. It holds vcm less the virtual
ground while the top plates sample and nothing once top and sum are joined, so it moves only the
modulator's offset, which the per-modulator fit takes out.

In the array alone the extracted trim bits weigh 1 : 2.01 : 4.09 : 8.18 of bit 0 with their
wiring. Each is the bit's cap_cmim sum plus the wiring between its plates (t0 to t3 against bs),
read from the netlist that ``make cap-check`` extracts at commit 3cd47b6. The check prints the
bits' sums but not that wiring. In the extracted HG modulator the bank's switches and wiring make
bit 3 heavy. The search on the channel with both modulators extracted reads the step from code 7
to 8 as 1.269 LSB (benches/ci_cost.py --extracted-channel at commit cf4f144). That is past the 25%
step check, so the calibration refuses the trim there until the bank is redrawn.

Guard rings
~~~~~~~~~~~

rules/guard_rings.py is the project's guard ring rule, a KLayout Python script that ``make
guard-rings`` runs on every drawn cell and CI runs before ``signoff run``. Its groups come from
rules/guard_rings.toml, which names devices of the schematic netlists: the OTA input pair (XMin1,
XMin2), every comparator n-device and every comparator p-device, and the comparator's input pair.
The rule extracts the layout's transistors and nets with klayout.db and pairs each schematic device
with its layout device by KLayout's netlist comparer. It uses the pairing only to find the
devices and judges no LVS, which signoff does. A layout generator that drops a ring together with
anything it would declare still fails, because the table names the devices (design review V3).

For each group the rule requires a closed ring of the right tap (ptap around n-devices, ntap
around p-devices) that holds every device of the group and no other device, contacts to Metal1
on each of its four sides, and that Metal1 on the group's supply through the metal alone. Gaps of
up to 0.20 um in the tap are closed first, just under the kit's smallest Activ space (Act.b,
0.21 um), so every gap that DRC allows counts as open. A missing or unreadable GDS, schematic or
table, a device it cannot find and an unknown column all fail, and so does a table row whose devices
are not a list of names. The rule reads the kit's high-voltage MOS and its cmim from the schematic.
An M card naming a kit MOS, and an X call of any other kit model (rhigh or sg13_lv_nmos, for
example), are refused rather than skipped. ``make guard-rings`` at commit
0469423 passes all four groups:

.. list-table::
   :header-rows: 1

   * - cell
     - group
     - ring (um)
     - contacts on the supply, left, right, bottom, top
   * - ota
     - input pair, ptap to vss
     - (11.93, 1.90) to (22.27, 19.55)
     - 49, 49, 28, 28
   * - comparator
     - n devices, ptap to vss
     - (0.70, 0.30) to (47.30, 18.85)
     - 144, 144, 393, 393
   * - comparator
     - p devices, ntap to vdd
     - (0.70, 20.55) to (47.30, 33.50)
     - 96, 96, 393, 393
   * - comparator
     - input pair, ptap to vss
     - (19.42, 4.95) to (28.58, 9.25)
     - 9, 9, 25, 25

The fault guard_ring_removed patches the comparator generator so that its input pair has no ring
of its own. signoff rebuilds the comparator's GDS and runs ``make guard-rings`` on the clean and the
patched copy. The patched one fails, because the only ring left around the pair is that of the
whole n half, which also holds the latch, the drivers, the tail and the clock device. The tests
apply it to a copy of the generator too, with a second patch that takes the OTA input pair's ring away.

Latch-up ties
~~~~~~~~~~~~~

The kit's rules LU.a and LU.b allow at most 20 um from any part of P+Activ inside NWell to an
NWell tie, and from any part of N+Activ outside NWell to a substrate tie. The kit's DRC deck flags
only a diffusion that lies wholly out of reach, so a finger that starts beside a tap passes it
however far it runs. rules/latchup.py judges each part. It grows every tie by a 64-sided polygon
inside the circle of the kit's distance (LU_a and LU_b of the deck's values under $PDK_ROOT), so a
part off the axes and diagonals may be flagged up to 20 um (1 - cos(pi/64)), about 24 nm, early
but never late, and it lists each part left outside. ``make latchup`` runs it on every drawn cell
with transistors, and CI runs it before ``signoff run``. A missing or unreadable GDS, another top
cell, a layout without Activ and a kit value that is no distance all fail. A cell with no
diffusion of a rule's kind prints so for that rule and is not failed by it.

Read off the Activ and pSD shapes of the GDS that ``make layout`` builds at commit 5a6a3e6 (by a
short script that is not committed), the tail device's fingers beside the OTA's input ring reach
31 um (HG) and 37 um (LG) above the vss rail, and the HG switch block's upper n row 31 um, so the
rail alone is not enough. The generators add ptap rows:

- the OTA's n half has a ptap row under each band. The row over the ring's band is joined to the
  vss rail by ptap uprights at both column edges, so the band stands in a ring of its own, as the
  comparator's halves do. The band keeps 0.40 um from the uprights (pSD.j1).
- the switch block has a ptap row between its n rows, joined to the vss rail by uprights in the
  same way. LG has one n row and needs none.

``make latchup`` at commit 5a6a3e6 passes all five cells under both rules.

The comparator in its rings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator now has each half inside a closed ring. The p half sits in an ntap ring made of the
top vdd rail row, the ntap row over the well edge and 1 um ntap uprights at both column edges. The
n half sits in a ptap ring made of a ptap row under the well edge, the bottom vss rail and ptap
uprights. The rows stop 1 um short of each end and the uprights run past them, so the diffusion
merges into one polygon with a hole and the contacts across each joint stay 0.20 um apart. The
devices moved 1.3 um inward, and the cell is 48.00 x 34.20 um (it was 48.00 x 35.20 um).

The redraw also routes the two halves alike. The n latch, the drivers and the inner ring reach vss
in Metal2 out to both uprights. dp and dn share one track, cut between them, and the channel tracks
reach equally far either side of the middle. In the extracted comparator dp and dn now carry
6.84 fF each (8.61 and 9.46 fF before), and outp and outn 11.43 and 11.49 fF (11.44 and
13.58 fF). The mean offset over 30 samples at tt went from -28.6 mV to +1.3 mV, with a sigma of
17.5 mV (``signoff sim signoff/channel.toml comparator --corner tt --samples 30`` at commit 50d33b4,
in the branch that made the change). The ranges of the CI run are in the comparator's Figures above.

The schematic's mean over 30 samples at tt is +1.6 mV, and its sigma in the sizing comparison
16.2 mV. A sample of the extracted cell and the same sample of the schematic take different mismatch
draws, so the two means are not paired. Their difference of -0.3 mV has a standard error of
sqrt(17.5^2/30 + 16.2^2/30), about 4.4 mV, worked out from the two sigmas with no further run. So
the comparison shows only that the views differ by less than about 9 mV (two standard errors), and
a smaller difference between them cannot be resolved with 30 samples. The move of about 30 mV from
the first layout's -28.6 mV is far beyond that.

The modulator cells
~~~~~~~~~~~~~~~~~~~

menos.layout.modulator draws modulator_hg and modulator_lg (``python3 -m menos.layout.modulator
--cell hg|lg``). It builds the array, the OTA (ota, or ota_lg from cells/ota_lg_sizes.toml) and
the comparator through their own generators and places them as instances. The array sits at the
top with its ports on its bottom edge. Below it a switch block holds one p row over one or two n
rows, in columns, so that each p-device stands over the n-devices it shares nets with. The HG trim
switches stand under the array's t0 to t3 ports. The OTA follows, then the comparator, mirrored so
that its inputs face the OTA's output. The hold capacitor (a kit cmim of 11.495 um) sits over the
OTA. Every pin of the modulator runs in Metal4 to the bottom edge and is labelled there, latch on
Metal3, with vdd up the left edge and vss up the right.

The generator counts the gates over diffusion of the flattened cell, instances included, which is
what extraction finds, and refuses a modulator over its share of the channel's 160 transistors. The
shares are 160 less the 9 clock inverter and bias devices of the channel, split in proportion to
the netlist counts of the first drawing (80 and 67): 82 for HG and 69 for LG. tests/test_layout_modulator.py holds a count at the
share (drawn) and one past it (refused) for both.

``signoff run signoff/channel.toml --only drawn`` passes DRC, LVS and extraction (parasitics "rc")
of both, and of every other drawn cell, at commit 5a6a3e6, with the switches and OTAs sized for the
settle bench (doc/sizing.rst, Switches) and the ptap rows of the latch-up rules (Latch-up ties,
above). The switch rows are taller than at first, since the widest switches take fingers of up to
12 um. The resistors are those of signoff's extracted netlist:

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - transistors (layout and netlist)
     - share
     - extracted wiring
   * - modulator_hg
     - 48.00 x 284.82
     - 81
     - 82
     - 1179 fF, 806 resistors
   * - modulator_lg
     - 48.00 x 242.81
     - 68
     - 69
     - 964.4 fF, 534 resistors
   * - ota (HG)
     - 48.00 x 84.00
     - 39
     -
     - 361.4 fF
   * - ota_lg
     - 48.00 x 88.55
     - 34
     -
     - 356.9 fF

The modulators together are 527.63 um high, so the channel will not meet its stretch row of
500 um. At commit 267f2ed, before the settle bench, they were 48.00 x 258.62 and 48.00 x 217.06 um
with 67 and 58 transistors.

The shares were set while the modulators held 80 and 67 transistors, before the finger reduction;
they now leave 1 to spare each. The channel holds 158 transistors of its 160.

The modulator has no differential path of its own. The C_s and C_dac switch columns are alike and
stand side by side, but their lines are not: extracted bs carries 110 fF and bd 86 fF in HG, and bs
also reaches the trim bank. The hold capacitor over the OTA's p half adds capacitance to those nodes,
which no bench has simulated yet. The modulators' rings are those of the OTA and the comparator,
placed unchanged, and the guard ring table holds them again for each modulator (Xota.XMin1 and so
on). The rule reads the modulator's schematic with the cell netlists it calls (``--library``),
passes over the cap_cmim calls, since it extracts no capacitor from the layout either, and finds
the devices in the flattened modulator. ``make guard-rings`` passes all 13 groups of the seven drawn
cells.

The comparator's offset inside the modulator is measured by benches/modulator_offset.sp (and
benches/modulator_lg_offset.sp): the modulator runs with rst and hold closed, so the OTA holds out
at vcmo plus its offset, the plates at vcm and the trim bits clear, and a bisection of vcmo (13
steps over 0.5 V either side, one latch edge each, time steps of at most 20 ps) finds the
comparator's threshold and prints offset_mv = v(out) - v(vcm) there. ``python3 -m menos.cmp_offset
--cell modulator_hg`` runs it through ``signoff sim`` at tt over 30 samples on the extracted
modulator and on the schematic and fails when the two means differ by more than 3 mV, a fifth of
the comparator's sigma of about 17 mV, which the first comparator layout (-28.6 mV) would have
failed by far. At commit 3ea649a on this machine (Intel Xeon at 2.0 GHz, 8 cores, shared with other
runs) it gave:

.. list-table::
   :header-rows: 1

   * - modulator_hg at tt
     - mean of 30 samples (mV)
     - sigma (mV)
     - without mismatch (mV)
   * - extracted
     - +9.25
     - 19.71
     - +5.11
   * - schematic
     - +10.41
     - 18.16
     - +8.65
   * - difference
     - -1.15
     -
     - -3.54

The mean sits about 8 mV above that of the comparator alone, because the latch edge kicks out down
(15.9 mV on the schematic, 6.8 mV extracted, where the wiring on out holds it), and the threshold
follows the kick. The 3 mV figure is weaker than it reads: a sample of the extracted modulator and
the same sample of the schematic take different mismatch draws, so the difference of the two means
has a standard error of about 4.9 mV, which the script prints. About 300 samples a view would bring
it to 1.6 mV. The comparator cell's own comparison (+1.3 against +1.6 mV, section The comparator
in its rings) is limited in the same way, with a standard error of about 4.4 mV. The LG
modulator has no result with the final decks; with 100 ps steps its means were +9.34 mV extracted
and +11.34 mV on the schematic (29 samples, one stopped). No row judges these benches, since 180
extracted runs of them would add about 200 CPU minutes to a CI run already past its budget. The
comparator's outputs load unevenly in a real decision flop: 10 fF on cmp alone moved the threshold
from about +8 to +69 mV in the schematic at tt, so the flop must load cmp and cmpb alike or be
buffered.

The LG OTA is the cell ota_lg, drawn by the OTA's generator from its sizes file, with its own
bench benches/ota_lg_ac.sp (the ota_ac deck with the LG network, held to it line by line by
tests/test_ota_lg_bench.py, since signoff runs one deck for one cell) and the project's rows
ota_lg_dc_gain and ota_lg_dc_gain_mismatch at the specification's 60 dB. ``signoff sim
signoff/channel.toml ota_lg_ac`` on the extracted cell gave 82.52 dB at tt, 82.23 dB at ss_hot and
82.44 dB at ff_cold, and 81.99 to 82.91 dB over 30 samples at tt (commit f1bf399).

Against the VASE paper
----------------------

The paper (A 4-MHz, 256-Channel Readout ASIC for Column-Parallel CCDs With 78.7-dB Dynamic Range,
section II.F and the appendix) prints the same relations for equal input capacitors, that is
g = G/2 and k = 1/2. The tests in tests/test_modulator.py recompute them with the cycle model under
these conventions:

- In (9) to (11), V_o is measured from V_cm. The printed "+ V_cm" belongs to the final residue, not
  to every cycle.
- (11) writes M(2D - 1)/2 with D as the mean decision of the half, which is M/2 - D_R in counts.
- D counts the codes applied, the preset of cycle 0 included, before the INV mapping.

Under these conventions (10), (11), (13), (2) to (7) and the crosstalk figures of section II.G hold
exactly. Two printed equations do not:

- (12) as printed gives (D_S - D_R) dV/2 for the DAC term, which does not lead to (13). The form
  that the model gives, and that leads to (13), is
  V_o[2M] = (M v_r + (M - 2D_R) dV)/2 - (M v_s - (M - 2D_S) dV)/2 + V_cm.
- (1), the MSBs in CMS mode, does not match the model under any reading of its symbols that we
  found. At dV = 0.5 V and N = 3 it gives two counts more than the model. The code does not use it.
  The relation that does hold is D_F = M + g M (v_r - v_s) / (2k dV), to within one count, which
  is (2) with the residue bounded. The test of the printed form stays in as a listed miss.

Crosstalk
---------

A channel's neighbour receives the share C_c / C_in of its charge, where C_in = C_F (1 + A) is the
effective input capacitance of the charge-sensitive amplifier (section II.G of the paper). The
paper's figures, recomputed in tests/test_crosstalk.py, are C_in = 5 fF (1 + 700) = 3.5 pF and an
adjacent ratio of 40/3500, about 1%. For the bondwires, equation (8) gives 64.7 fF/mm at 1.75 mil
and 19.6 fF/mm at 3.5 mil with a = 0.8 mil entered as a in the formula, where the two-wire formula
has the radius. menos.equations.crosstalk holds these equations for the crosstalk row of the
channel pair.

Listed misses
-------------

These tests fail and stay in the suite as expected failures, so that they show when the reason
goes away:

.. list-table::
   :header-rows: 1

   * - test
     - reason
   * - tests/test_modulator.py::test_printed_1_against_the_model
     - printed equation (1) of the VASE paper does not match the model (see above)
   * - tests/test_switches.py::test_one_grid_step_narrower_inverter_misses
     - menos.sizing.switches widens the phiab inverter in steps of 10%, so the width it gives is not
       the narrowest on the 0.05 um grid that meets the 1 ns edge goal (doc/sizing.rst, Switches)
   * - tests/test_settle_prediction.py::test_prediction_against_the_extracted_bench[ff_cold-hg] and
       [ff_cold-lg]
     - the sizer's settling prediction reads 16% long at ff_cold, where the underdamped loop
       approaches its final value faster than the prediction's first-order tail (doc/sizing.rst,
       Switches)
   * - tests/test_settling_tail.py::test_at_tt_each_cycle_takes_the_charge_of_the_capacitor_ratio
     - with the switches sized for the settle bench, HG at tt rings once and is within 0.02 mV of
       its final value 25 ns into the phase, so menos.settling_tail finds no tail to fit and stops
       before it gives the share of each cycle's charge that the test holds
   * - tests/test_rtl.py::test_hg_clipped_low_is_flagged
     - the low end of HG gives D_F = 1, which the count cannot tell from an input inside the range,
       so the logic does not flag it and the reconstruction takes LG (see Digital logic)
