CI budget
=========

CI must end within 60 minutes. Nearly all of its CPU time goes into the transient benches of the
channel, so every bench and fault gets its allowance from one number, the CPU time that ngspice
needs per simulated microsecond. The plan (MENOS architecture, section CI budget) first assumed
2.5 s per microsecond for the extracted channel on 2 cores. It now plans for 8 cores, holds rates as
a ratio to the schematic integrator deck, and records that CI does not fit on 2 cores. This page
holds the measured rate of one switched-capacitor integrator of the HG modulator, the first budget
made from it (for 2 cores, kept as it was), the comparator's cost, the rate of the schematic
channel, the comparison that decides whether the conversion deck may take xtrtol 7, the rate of
the channel with the extracted modulators and the projection of CI made from it, and the wall
time of whole CI runs with the processor they ran on.

The integrator bench
--------------------

benches/integrator_cost.sp is a plain ngspice deck of one HG integrator built around the OTA cell.
It runs the modulator timing with a fixed DAC code instead of the comparator, so it costs what the
switched-capacitor part of a conversion costs, without the comparator and the clock logic.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - in the deck
   * - clock
     - 8 MHz, phases of 62.5 ns with gaps of about 2 ns at each edge. phi1e and phi2e fall 1 ns
       before phia and phib, and INV swaps phia and phib in cycles 4 to 7.
   * - capacitors
     - cap_cmim with mm_ok=1, sampling 0.9 pF, DAC 0.6 pF, feedback 0.9 pF, load 0.2 pF
   * - DAC
     - vrefp = 2.05 V in even cycles, vrefn = 1.25 V in odd cycles
   * - reset
     - across the feedback capacitor, closed in phase 1 of every 8th cycle
   * - switches
     - 10 transmission gates, each with its local clock inverter (40 sg13_hv devices)
   * - input
     - vcm = 1.65 V in cycles 0 to 3, vcm + 0.2 V in cycles 4 to 7
   * - corner
     - mos_tt, cap_typ, 27 C, 3.3 V
   * - transient
     - 4 us (4 pixels, 32 cycles), maximum step 1.25 ns (the phase over 50), trapezoidal
       integration, reltol = 1e-3, no noise sources

The deck prints the first DAC step ``step_v`` (ideal -0.267 V), the residue of the first and of the
last pixel, ``residue_v`` and ``residue_last_v`` (ideal -0.8 V), and the supply current ``idd_ua``.
A run whose steps or residues are more than 10% from the ideal values is not counted. In the runs
below the step was -0.264 V and the residue -0.809 V on the schematic and -0.805 V on both extracted
netlists.

Phase 1 and the reset start high at time zero. With every switch open the capacitor nodes float in
the operating point, and KLU then fails where the default solver still converges.

How the rate is measured
------------------------

benches/ci_cost.py runs the deck in build/ci_cost/VARIANT_SOLVER/ with one ngspice thread, once for
each OTA netlist and solver. The CPU time is the user and system time of the ngspice child, so it
includes reading the models and the operating point. KLU is selected with ``.option klu`` after
the title line, and the log must name the solver used. Each variant runs three times, interleaved
with the others, and the table gives the median and the spread. A failed, incomplete or insane run
makes the script exit with an error and report no rate.

The extracted netlists were written by ``signoff extract`` with parasitics "c" and "rc" from the
layout build/gds/ota.gds of commit 6206cfa. They were extracted in a scratch copy of the project
(signoff/channel.limits.toml, cells/ota.spice, build/gds/ota.gds and a configuration
build/ci_cost/channel_c.toml or channel_rc.toml, which is signoff/channel.toml without the bench and
with ``parasitics`` set on the ota cell), so that build/extracted of the project was not touched::

    signoff extract build/ci_cost/channel_c.toml ota    # copied to build/ci_cost/ota_c.spice
    signoff extract build/ci_cost/channel_rc.toml ota   # copied to build/ci_cost/ota_rc.spice

The "c" netlist is identical to build/signoff/channel/netlists/ota.spice of the sign-off run of
that commit. Magic writes one device per finger, so the extracted OTA holds 122 transistors against
18 in the schematic, with 90 wiring capacitors ("c") or 323 capacitors and 517 resistors ("rc").

Measured rates
--------------

Measured on 2026-12-19 from 21:29 to 21:35 UTC, on the working tree on top of commit 6206cfa
(benches/integrator_cost.sp with sha256 prefix b811e94cb24e, cells/ota.spice 0155a7604b41,
ota_c.spice b41ee5375e78, ota_rc.spice f7458faa5671), with ngspice-45 compiled with KLU::

    PDK_ROOT=/opt/pdk /opt/eda/bin/python3 benches/ci_cost.py --netlist c=build/ci_cost/ota_c.spice

The machine has 8 cores (nproc, AMD EPYC, one thread per core) and was shared with other jobs while
it ran. Three runs of one variant differ by up to 30%.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 18 22 18

   * - OTA netlist
     - solver
     - time points
     - CPU s for 4 us
     - CPU s per us (median)
     - least to greatest
   * - schematic
     - Sparse
     - 5783
     - 7.26
     - 1.82
     - 1.64 to 1.87
   * - schematic
     - KLU
     - 5783
     - 7.14
     - 1.78
     - 1.69 to 2.03
   * - extracted "c"
     - Sparse
     - 5798
     - 23.59
     - 5.90
     - 4.93 to 6.46
   * - extracted "c"
     - KLU
     - 5798
     - 20.36
     - 5.09
     - 5.00 to 5.90
   * - extracted "rc"
     - Sparse
     - 5783
     - 38.07
     - 9.52
     - 9.43 to 10.00
   * - extracted "rc"
     - KLU
     - 5783
     - 24.34
     - 6.09
     - 6.02 to 7.34

The number of time points hardly changes between netlists, so the extracted OTA costs more at every
time point, not through more of them. KLU saves nothing that the spread can show on the schematic,
about 14% on "c" and about 36% on "rc".

What the rates mean for the budget
----------------------------------

The simulated time per CI run is the plan's: 33 runs of each bench, and the fault reruns that the
plan put at 27 CPU minutes, which is 648 us at its 2.5 s per us. The minutes below are that time
multiplied by each rate. The other rows of the plan (18 CPU minutes, 10 of them serial before
signoff starts) are its estimates and are not measured here. The wall time on N cores is taken as
the 10 serial minutes plus the rest divided by N, as in the plan.

.. list-table::
   :header-rows: 1
   :widths: 22 14 13 13 13 13 12

   * - bench
     - simulated us
     - plan, 2.5 s/us
     - schematic, KLU
     - "c", Sparse
     - "c", KLU
     - "rc", KLU
   * - settle
     - 16.5
     - 0.7
     - 0.5
     - 1.6
     - 1.4
     - 1.7
   * - conversion
     - 594
     - 24.8
     - 17.7
     - 58.4
     - 50.4
     - 60.2
   * - noise
     - 1056
     - 44.0
     - 31.4
     - 103.8
     - 89.6
     - 107.1
   * - faults
     - 648
     - 27.0
     - 19.3
     - 63.7
     - 55.0
     - 65.7
   * - all benches, CPU minutes
     - 2314.5
     - 96.4
     - 68.8
     - 227.5
     - 196.4
     - 234.7
   * - CI on 2 cores, minutes
     -
     - 62.2
     - 48.4
     - 127.7
     - 112.2
     - 131.4
   * - CI on 8 cores, minutes
     -
     - 23.1
     - 19.6
     - 39.4
     - 35.5
     - 40.3

The benches are signed off on the extracted netlists, which signoff extracts with "c" unless a
cell asks for "rc". At the measured "c" rate the planned benches need about 200 CPU minutes, twice
the plan, and CI on 2 cores takes close to two hours. The channel will cost more than this bench,
because it holds two modulators, each with its comparator, clock logic and bias, and the trim bank,
while the bench is one integrator with schematic switches. The rate of the extracted channel has
not been measured yet. signoff ran its benches with the Sparse solver in the runs of commit 6206cfa, so KLU
must be set in the project's ``[spice]`` section to get the "c", KLU column.

The comparator bench
--------------------

The comparator's own rows run benches/comparator.sp on the extracted comparator, 30 mismatch
samples at each of the three corners, 90 runs in every CI run. Each run finds the threshold by
bisection (13 transients of 20 ns), decides at four inputs, measures the kick and the input
capacitance, and takes 600 ns for the supply current. On commit 3867a02 one run (ss_hot, sample 1,
the deck that signoff wrote) took 9.1 and 10.4 s of CPU with one ngspice thread, and the schematic
integrator deck (benches/integrator_cost.sp, Sparse, 4 us) took 13.4 s in the same minutes. So a
comparator run costs about 0.7 of that deck, about 2.9 us of it, and the 90 runs about 260 us of
it, some 15 CPU minutes here. The transients take steps of 0.1 ns in the bisection, where only the
final decision counts, and 0.02 ns where a time is measured.

The schematic channel
---------------------

benches/conversion.sp converts a ramp of 16 pixels, 1 us each, through the whole channel
(cells/channel.spice with the ota and comparator cells, and the XSPICE logic of
benches/channel_logic.spice). With ``--channel``, benches/ci_cost.py runs it at tt with one ngspice
thread in build/ci_cost/conversion_tt/, after each round of the integrator deck, so that both rates
come from the same minutes on the same machine. The model and cell lines are put after the title
line as menos.opcheck.header writes them, and four lines before ``.endc`` print the simulated time
and the number of time points. The deck selects KLU itself, and the log must name it. The CPU time is
that of ngspice alone, because the post script runs after it is taken. A run is counted only if
the log shows no ngspice error, the run stopped at 16 us, the data file holds all 16 pixels with
every code, and the post script prints a positive ``idd_ua`` and a number of zero or more for
``error_nominal_pct_fs``. Otherwise the command ends with an error and writes neither rates.csv nor
build/ci_cost/channel.csv. The latter holds the channel's median rate, its spread and its ratio to
each schematic integrator row of the same command.

The run below was made on 2026-12-20 from 05:58 to 06:12 UTC on commit 2d9b560, with ngspice-45::

    PDK_ROOT=/opt/pdk python3 benches/ci_cost.py --channel

The command runs three rounds by default, each with the integrator deck for 4 us (Sparse, then
KLU) and one conversion. The machine has 8 cores and was shared with other jobs, with one-minute
load averages between 2.2 and 5.2 (uptime, sampled every minute). The LG OTA of cells/channel.spice
still has the provisional sizes, a copy of the HG OTA's, so the rate will be measured again once
the LG sizer has written its own.

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 14 18 16

   * - deck
     - solver
     - time points
     - CPU s a run (median)
     - CPU s per us (median)
     - least to greatest
   * - integrator, schematic OTA, 4 us
     - Sparse
     - 5790
     - 11.82
     - 2.954
     - 2.278 to 3.008
   * - integrator, schematic OTA, 4 us
     - KLU
     - 5790
     - 11.39
     - 2.848
     - 2.676 to 3.339
   * - conversion, schematic channel at tt, 16 us
     - KLU
     - 47841
     - 244.87
     - 15.30
     - 14.53 to 15.31

The schematic channel runs at 5.37 times the integrator deck with KLU and 5.18 times it with
Sparse. The integrator runs spread by up to 30% in this run, and taken against the fastest and the
slowest of them the ratio would lie between 4.6 and 6.7. The first and the last conversion run
gave an error before calibration of 0.26% of full scale and a supply current of 262 uA. The channel holds 105 MOS devices in its schematic (multi-finger devices counted once)
against 58 in the integrator deck. It also takes about 2990 time points per us against 1450, and
ngspice notes in its log that it reduces trtol to 1 for the XSPICE devices. The operating point
of the conversion deck fails gmin and source stepping (singular matrix at xdut.xmod_hg.sum), and
ngspice then starts the transient from its transient operating point. That time is in the rate,
as is reading the models.

The extracted channel does not exist yet, so its rate has not been measured. Extraction will add
a device per finger and the parasitics. The plan's budget of 3 times the integrator deck for the
extracted channel assumed a maximum step of 5 ns, and the conversion deck takes 1.25 ns, but the
schematic channel at 5.4 times is already past that budget.

The rate was measured again once the LG OTA had its own sizes, on 2026-12-20 from 07:01 to 07:09
UTC on commit 550c2a1, with two rounds (``PDK_ROOT=/opt/pdk python3 benches/ci_cost.py --channel
--repeat 2``). One ``signoff sim`` of the conversion bench ran beside it, and nothing else:

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 14 18 16

   * - deck
     - solver
     - time points
     - CPU s a run (median)
     - CPU s per us (median)
     - least to greatest
   * - integrator, schematic OTA, 4 us
     - Sparse
     - 5807
     - 9.98
     - 2.494
     - 2.138 to 2.851
   * - integrator, schematic OTA, 4 us
     - KLU
     - 5807
     - 9.16
     - 2.291
     - 1.976 to 2.605
   * - conversion, schematic channel at tt, 16 us
     - KLU
     - 48115
     - 177.86
     - 11.12
     - 10.83 to 11.40

So the schematic channel runs at 4.85 times the integrator deck with KLU and 4.46 times it with
Sparse, the LG OTA now being the smaller one. In the same runs the post script printed
idd_ua = 239.9 and error_nominal_pct_fs = 0.284. A run with a maximum step of 2.5 ns or 5 ns in
place of 1.25 ns (the deck otherwise the same, outside this tool, on commit 8ccf0d8) took 4% and
10% less CPU time and moved error_nominal_pct_fs by less than 0.003, so the step is not what the
channel's time goes into. The edges of the clocks and of the XSPICE bridges are.

The sign-off run of commit 8ccf0d8 ran the conversion bench 30 times, the 30 mismatch samples at
tt, because its two rows name no corners and so hold their samples at tt alone. At the rate above
that is 30 x 16 us x 11.1 s/us, 89 CPU minutes, and 133 CPU minutes once the run is 24 us. The
table below was made from the first measurement and for 33 runs, so it is high by about a third.
The two calibration pixels added since make the run 18 us, and the trim search of 6 us before
them makes it 24 us, the plan's budget, about 133 CPU minutes at that rate. benches/ci_cost.py
then timed the conversion alone (it set ``let search_pixels = 0``), since the search runs the same
channel with the same clocks. It now times the deck whole, search included (The extracted channel,
below). The search now takes seven pixels, two converted freely for the fit
of G at code 0 and five held, so the run is 25 us (Design, section Calibration).

What one CI run then costs for the conversion bench, at this rate and at tt only (signoff runs
it at three corners and 30 samples, 33 runs in all), next to the comparator rows:

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 14 20

   * - bench
     - simulated us
     - us of the integrator deck (KLU)
     - CPU minutes
     - minutes on 8 cores
   * - conversion, 33 runs of 16 us
     - 528
     - 2837
     - 135
     - 17 (20 alone)
   * - conversion, 33 runs of 24 us, with the calibration pixels
     - 792
     - 4256
     - 202
     - 25 (31 alone)
   * - comparator rows, 90 runs
     -
     - about 260 (Sparse)
     - 13
     - 1.6

The minutes on 8 cores are the CPU minutes over 8, which holds while other benches fill the cores.
The conversion bench alone needs 5 rounds of runs on 8 cores, which gives the figure in
parentheses. The comparator rows are the ones measured on commit 3867a02, scaled with the Sparse
integrator rate of this run.

xtrtol 7 on the conversion deck
-------------------------------

Any XSPICE device makes ngspice set trtol to 1 for the whole circuit, and ``set xtrtol=7`` in the
control block restores the SPICE default. A deck takes it only after runs at trtol 1 and with
xtrtol 7 agree at all three corners within a tenth of each figure's margin to its row's limit and
in every decision inside the bench (design review V1). The conversion deck is the only deck of
signoff's that holds XSPICE devices, and menos.logic_check and menos.trim_check build theirs from
it. ``python3 -m menos.xtrtol`` writes the deck twice under build/xtrtol, once as it is and once
with ``set xtrtol=7`` as the first line of its control block, runs both through ``signoff sim ...
conversion --schematic --corner tt,ss_hot,ff_cold --samples 0`` side by side, and compares:

.. list-table::
   :header-rows: 1

   * - what
     - agreement
   * - idd_ua, error_pct_fs
     - within a tenth of the margin of the trtol 1 run to 400 uA and 0.5%
   * - cal_ok and the trim code
     - equal
   * - counts of every search and conversion pixel, code of every cycle
     - equal
   * - HG or LG kept in each ramp pixel
     - equal
   * - each of the 15 code steps of the bank
     - the same outcome of the 25% check, and within a tenth of its margin to that bound

A run that ngspice aborts at xtrtol 7 is a disagreement. ``python3 -m menos.xtrtol`` at commit b441615 (the
deck as committed since e2d8d05) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - trtol 1
     - xtrtol 7
     - verdict
   * - tt
     - idd_ua 239.782, error_pct_fs 0.0075, code 8
     - aborted at 6.8737 us, "Timestep too small", in the last search pixel
     - disagree
   * - ss_hot
     - idd_ua 234.544, error_pct_fs 0.0646, code 8
     - idd_ua 234.629, error_pct_fs 0.0663, code 8, steps within 0.0171 LSB, but the counts or
       codes of calibration pixel 1 differ
     - disagree
   * - ff_cold
     - idd_ua 246.707, error_pct_fs 0.0116, code 8
     - aborted at 0.41415 us, "Timestep too small", in the first search pixel
     - disagree

The conversion deck therefore stays at trtol 1, and so do the decks of the logic and trim checks.
A first run of the same command on the working tree of commit 39c8623 aborted at the same two
times. The same deck with the capture clock gated by a second voltage source in place of the
behavioural source, run with the search alone through a script that is not committed (it built the
deck as menos.trim_check does), aborted at tt at the same time, so the gating is not the cause. At 6.8737 us the comparators have just latched at the end of cycle 6,
and ngspice cuts its step without end there. The ss_hot pair shows why the rule asks for every
decision: the figures moved by less than a tenth of their margins, yet a decision in a calibration
pixel changed.

This takes away the lever that the plan counts on first. The plan puts CI with the extracted
channel at about 85 minutes on the slower machine with every bench at xtrtol 7 and at about 120
with every bench at trtol 1, and the conversion bench is the largest of them. Until a deck that
converges with xtrtol 7 passes this comparison, the budget for the extracted channel must be made
at trtol 1, and the other levers (fewer fingers in each OTA, single NMOS switches where the node
stays near vcm, shared clock inverters) must bring it under 120 minutes.

The extracted channel
---------------------

``--extracted-channel`` runs benches/conversion.sp as committed, the trim search of 7 us and the
conversion of 18 us, on two channels at tt. One is the schematic channel. In the other the
subcircuits modulator_hg and modulator_lg are the netlists that ``signoff extract
signoff/channel.toml modulator_hg modulator_lg`` writes to build/extracted with parasitics "rc".
They are flat and hold their OTA, comparator and capacitor array, so only the channel's own clock
inverters and bias branch (9 devices) stay as drawn in the schematic. Each extracted netlist must be
newer than its layout in build/gds and have the name and ports of its schematic, or the command
stops. The deck prints the length of the search right after its transient, and a run is counted
only if the search stopped at 7 us, the conversion at 18 us, and the data file holds every search
pixel, the trim line and every pixel. The post script must print ``idd_ua``, both errors, the trim
code and ``cal_ok``, and ``gain_error_pct`` exactly when ``cal_ok`` is 1. A failed calibration is
written as ``cal_ok`` = 0 and does not stop the command, because the rate is still sound.

With ``--side-by-side`` the integrator deck runs in one lane (``--reference-repeat`` times) and
each channel in a lane of its own, all at once, one ngspice thread each. The CPU time of each run
is that of its own ngspice process, taken from wait4. The transistor count is that of the deck as
the simulator holds it. In the schematic one instance counts once and its fingers (ng) are given
beside it, while the extracted netlists hold one device per finger.

Every run below is at tt with trtol 1, since the conversion deck failed the xtrtol 7 comparison
above, so no run with xtrtol 7 was made. Both runs were made on this machine (lscpu: Intel(R)
Xeon(R) Processor @ 2.00GHz, 8 cores, one thread each, under KVM), the slower of the two kinds,
with ngspice-45, while other jobs shared it.

The first run was made on 2026-12-20 from 23:06 to 23:29 UTC on commit 985a60e, with the OTAs as
they were before the finger reduction. The layouts were drawn with ``make layout`` and extracted
with signoff on the same commit. The one-minute load average lay between 2.5 and 8.2::

    PDK_ROOT=/opt/pdk python3 benches/ci_cost.py --extracted-channel --side-by-side --repeat 1 --reference-repeat 9

The second run was made from 23:31 to 23:53 UTC on commit cf4f144, which holds both OTAs in 30
fingers or fewer, with layouts and extraction redone on that commit. It also timed the integrator
deck on the OTA extracted before and after the reduction. The load average lay between 4.0
and 8.3, higher than in the first run, and every rate of that run came out higher except the
extracted channel's::

    PDK_ROOT=/opt/pdk python3 benches/ci_cost.py --before-after --extracted-channel --side-by-side --repeat 1 --reference-repeat 9

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 10 10 10 10 10

   * - deck, commit
     - transistors (fingers)
     - time points
     - CPU s
     - CPU s per us
     - to integrator, KLU
     - to integrator, Sparse
     - to schematic channel
   * - integrator, schematic OTA, 4 us, 985a60e (KLU, Sparse)
     - 58 (83)
     - 5807
     - 9.57, 11.29
     - 2.393, 2.822
     - 1
     - 1
     -
   * - conversion, schematic channel, 25 us, 985a60e
     - 111 (156)
     - 74620
     - 329.9
     - 13.20
     - 5.52
     - 4.68
     - 1
   * - conversion, extracted modulators, 25 us, 985a60e
     - 156
     - 77688
     - 1351.1
     - 54.05
     - 22.59
     - 19.15
     - 4.10
   * - integrator, schematic OTA, 4 us, cf4f144 (KLU, Sparse)
     - 58 (70)
     - 5794
     - 13.75, 14.08
     - 3.438, 3.521
     - 1
     - 1
     -
   * - conversion, schematic channel, 25 us, cf4f144
     - 111 (134)
     - 74725
     - 434.6
     - 17.38
     - 5.06
     - 4.94
     - 1
   * - conversion, extracted modulators, 25 us, cf4f144
     - 134
     - 77818
     - 1287.4
     - 51.49
     - 14.98
     - 14.63
     - 2.96

The integrator rows are the median of 9 runs, which spread from 1.95 to 3.19 s/us in the first run
and from 1.85 to 4.06 s/us in the second. Each channel ran once. The extracted channel takes about
4% more time points than the schematic one, so nearly all of its cost is spent at each time point.
With the finger reduction its ratio to the schematic channel fell from 4.10 to 2.96 and its ratio
to the integrator deck from 22.6 to 15.0, while the extracted devices fell by 14%, from 156 to 134.

Both channels convert, as the post script shows:

.. list-table::
   :header-rows: 1

   * - channel, commit
     - idd_ua
     - error_nominal_pct_fs
     - error_pct_fs
     - gain_error_pct
     - trim code
     - cal_ok
   * - schematic, 985a60e
     - 239.782
     - 0.2480
     - 0.0082
     - 0.0191
     - 8
     - 1
   * - extracted modulators, 985a60e
     - 241.600
     - 1.3929
     - 0.1562
     - 0.1045
     - 11
     - 1
   * - schematic, cf4f144
     - 239.567
     - 0.2508
     - 0.0083
     - 0.0170
     - 8
     - 1
   * - extracted modulators, cf4f144
     - 241.551
     - 1.6022
     - 100 (no calibration)
     -
     - 10
     - 0

The parasitics of the extracted modulators lower G by enough that the search picks code 11 or 10
in place of 8, and the error before calibration grows from 0.25% to 1.4% and 1.6% of full scale.
On commit cf4f144 the calibration then fails its own trim check: the step from code 7 to 8 is
1.269 LSB, more than 25% from one LSB. In the search of both runs code 8 adds about 50.3 mV to
the HG residue of pixel 2, and codes 1, 2 and 4 add about 43.0 mV together, so the step from 7 to
8 is 7.1 mV (first run) and 7.3 mV (second run) against about 6.1 mV a code. The MSB is heavy on
both extracted layouts, and only the first stayed inside the 25%. Until the bank's weights hold on the extracted
modulator, the conversion row will fail on the extracted channel.

The OTA before and after the finger reduction
---------------------------------------------

In the second run the integrator deck ran on the schematic OTA, on the OTA extracted on commit
985a60e (build/ci_cost/ota_before_c.spice, from ``signoff extract signoff/channel.toml ota``, kept
with a copy of its layout) and on the OTA extracted on commit cf4f144, both with parasitics "c".
``--before-after`` selects these three and checks each netlist against its own layout.

.. list-table::
   :header-rows: 1

   * - OTA netlist
     - transistors in the deck
     - CPU s per us, KLU
     - CPU s per us, Sparse
     - to schematic, KLU
   * - schematic
     - 58 (70 fingers)
     - 3.438
     - 3.521
     - 1
   * - extracted before, 43 devices in the OTA
     - 83
     - 5.182
     - 5.010
     - 1.51
   * - extracted after, 30 devices in the OTA
     - 70
     - 4.085
     - 4.478
     - 1.19

So the finger reduction takes a fifth of the integrator deck's time (KLU), with 13 devices fewer
in its 83.

Projection of CI at trtol 1
---------------------------

Each bench is costed at the plan's simulated time and at the rate of its deck in the second run:
the extracted channel for the channel's benches and faults, the schematic channel for the own
tests of the two logic faults, and the integrator deck (Sparse) for the comparator rows as above.
The settle and noise benches are not written yet, so they take the channel's rate. One run of
ota_ac or ota_lg_ac at tt takes about 1 CPU s on either OTA netlist (python3 with
menos.opcheck.run_bench on commit cf4f144, 0.9 to 1.1 s including Python), so the 66 runs of
both rows add about a minute. The serial part (install, build, pytest on 8 workers, DRC, LVS and
extraction of eight cells) is the plan's 10 minutes. The wall time is the serial part plus the CPU
time over 8 cores, and the faster machine (AMD EPYC) is taken at 93/218 of the slower one's time, the ratio of the CPU
time of the same run of commit 0c989c6 on both.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - item
     - simulated us
     - s per us
     - CPU minutes
     - share
   * - conversion, 33 x 25 us
     - 825
     - 51.49
     - 708
     - 51%
   * - settle, 33 x 2 us
     - 66
     - 51.49
     - 57
     - 4%
   * - noise, 33 x 21 us
     - 693
     - 51.49
     - 595
     - 43%
   * - ota_tail_halved, 6 x 2 us
     - 12
     - 51.49
     - 10
     - 0.7%
   * - inv_polarity_inverted and g_trim_out_of_range, 4 x 6 us
     - 24
     - 17.38
     - 7
     - 0.5%
   * - comparator rows, 90 runs
     - 260 of the integrator deck
     - 3.52
     - 15
     - 1.1%
   * - ota_ac and ota_lg_ac rows, 66 runs
     - (ac)
     -
     - 1
     - 0.1%
   * - all benches
     -
     -
     - 1393
     - 100%

That is 10 + 1393/8 = 184 minutes on the slower machine and about 79 on the faster one, past the
120 minutes on the slower machine, where no change can land, and past the 60 minutes on both.
The rates of the second run are high because of the load. Taken as ratios to the references of the
first run, the extracted channel would run at 36 s/us (15.0 times 2.393) or 39 s/us (2.96 times
13.20), and CI would take 131 or 142 minutes on the slower machine and 56 or 61 on the faster one.
Either way it is past 120 minutes at trtol 1. The conversion bench alone runs in 5 rounds of
8 runs, 107 minutes at the measured rate, so the serial part and the conversion set a floor near
two hours, whatever the other benches cost.

To get under 120 minutes on the slower machine the CPU time of the benches must fall to about
880 minutes, so the extracted channel must run at about 32 s/us at this load, 38% below the
measured rate. xtrtol 7 cuts a third where a deck passes the comparison, so the conversion deck
must first converge with it (its abort at tt comes right after a comparator latch edge),
and the noise and settle benches must be written so that they pass it. With every bench at
xtrtol 7 the projection falls to about 127 minutes at the measured rate and to 92 to 99 at the
rates scaled from the first run. The remaining levers of the plan come on top: single NMOS switches
where the node stays near vcm and clock inverters shared per phase in the modulators, each of which
removes transistors from every run, and "c" in place of "rc" on the modulators, which took about
a sixth of the OTA's time in the first measurement on this page but changes what the sign-off
extracts and so is the plan's decision.

The settle bench
----------------

benches/settle.sp simulates 7.8 us a run: six pixels, each with its cycle 7 stretched by 300 ns. It
has no XSPICE device, so it keeps the default trtol, and it runs at reltol 1e-4, since it resolves
1 mV of a 1 V step. Its four rows (integrator_settling and integrator_settling_in_phase, at three
corners and over 30 samples at tt) share 33 runs, and the ota_tail_halved fault's command, ``make
settle-check``, runs the bench at the three corners on a faulty and a clean copy, 6 runs more. That
is 304 us a CI run, against the 66 and 12 us the plan allowed for settle and its fault with runs of
2 us.

The fault was first a [[fault]] with fails = "spec:integrator_settling". signoff 1.6c ran its faulty
copy with ``--only =spec --items=integrator_settling``, the row's 3 runs, but its clean copy with
``--only =spec --items=`` and no item, that is every row of the specification at ``-j 2``. In the
run of ``signoff run signoff/channel.toml --only faults`` on commit 606eaaa the clean copy had gone past the settle bench's three corners into its samples when
it was stopped. The whole specification took 3172 s on 8 cores in the CI run of commit 60420a6, so
on 2 it would take about three hours, past the 120 minutes of CI. ``make settle-check``
(menos.settle.check) stands in: the settle bench at the row's corners, each held to the row's
62.5 ns. The faulty copy gave 55.8, 71.6 and 42.9 ns at tt, ss_hot and ff_cold in that run, so the
check fails it at ss_hot. ``signoff run signoff/channel.toml --only faults`` on commit ce6974c, with the
fault on ``make settle-check``, caught all four faults in 363 s, the clean copy's check at 35.0,
42.9 and 31.8 ns and the faulty one's past the row at ss_hot (71.6 ns). The plan's runs of 2 us would
hold one step each; the bench needs six pixels of 1.3 us for the three steps of each modulator.

Measured on commit 9677b56, this Intel Xeon at 2.0 GHz with 8 cores, eight ngspice runs sharing it:

.. list-table::
   :header-rows: 1

   * - deck
     - CPU s per simulated us
     - to the integrator deck
   * - benches/integrator_cost.sp, schematic, KLU (``python3 benches/ci_cost.py --variant schematic
       --solver klu --repeat 3``)
     - 3.55
     - 1
   * - settle on the schematic channel (``python3 -m menos.settle --run``)
     - 18.6 to 20.5
     - 5.2 to 5.8
   * - settle on the channel with both modulators extracted ("rc", ``--extracted``)
     - 55 to 60
     - 15.6 to 17.0

On the schematic the 39 runs take about 100 CPU minutes, some 13 minutes of a CI run on 8 cores.
Once the rows move onto the extracted channel they would take about 300 CPU minutes at today's
rate of the extracted modulators, which the levers of the CI budget issue must bring down with
the rest. The normal pixel beside each stretched one, which the plan's "copy" suggests, would add
6 us a run, 77% more.

Wall time of the whole run
--------------------------

The first two runs were made on 2026-12-19 on this machine with 8 cores, while other jobs shared
it, on commit 6206cfa, where the channel has the OTA cell and its open-loop bench only. The others
were made on 2026-12-20 on the same kind of machine, on the commits they name.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - command
     - wall time
     - CPU time (user and system)
     - cores
   * - ``signoff run signoff/channel.toml``
     - 11 s
     - 68 s
     - 8
   * - ``bash .ci/run`` in a clean clone, with CI=true and an empty HOME
     - 35 s
     - 90 s
     - 8
   * - ``signoff run signoff/channel.toml`` on commit 3867a02, with the comparator
     - 112 s
     - 840 s
     - 8
   * - ``bash .ci/run`` in a clean clone of commit b09460a, with CI=true and an empty HOME
     - 393 s
     - 1210 s
     - 8
   * - ``bash .ci/run`` in a clean clone of commit 06f636b, with the channel's conversion bench
       (30 runs) and the INV fault, CI=true and an empty HOME
     - 1587 s
     - not taken
     - 8
   * - ``bash .ci/run`` in a clean clone of commit 9b0b53e, with the trim search in every
       conversion run (24 us) and the trim fault, CI=true and an empty HOME
     - 1078 s
     - 6214 s
     - 8
   * - ``bash .ci/run`` in a clean clone of commit 0c989c6, CI=true and an empty HOME, on AMD EPYC
       cores
     - 967 s
     - 5567 s
     - 8
   * - the same clean-clone run of commit 0c989c6 on Intel Xeon cores at 2.0 GHz, as the repair
       issue reports it (pytest 7.5 minutes in one process)
     - 2274 s
     - 13080 s
     - 8
   * - ``bash .ci/run`` in a clean clone of commit 8aa6c14, CI=true and an empty HOME, on Intel
       Xeon cores at 2.0 GHz (lscpu: Intel(R) Xeon(R) Processor @ 2.00GHz, 8 cores, one thread
       each), with the rows at three corners and 30 samples, the 25 us conversion and pytest on 8
       workers
     - 2155 s
     - 13143 s
     - 8
   * - ``bash .ci/run`` in a clean clone of commit 266e611, CI=true and an empty HOME, on the same
       Intel Xeon cores at 2.0 GHz, with the two capacitor arrays signed off as cells, the guard
       ring rule, the centroid check and the guard_ring_removed fault; helpers' builds and a few
       ngspice runs shared the machine
     - 2437 s
     - 14136 s
     - 8
   * - ``bash .ci/run`` in a clean clone of commit 60420a6, CI=true and an empty HOME, on the same
       Intel Xeon cores at 2.0 GHz, with the settle bench's four rows (33 runs) and the
       ota_tail_halved fault; four to five ngspice runs of the extracted channel shared the machine
       for its first 35 minutes
     - 3978 s
     - 22398 s
     - 8

In the run of commit 60420a6 pytest took 542 s on 8 workers (1171 passed, 6 listed misses),
the spec check 3172 s and the fault check 221 s. Every row item on the schematic was met, the 33
conversion runs among them with no abort: the settle rows at 35.0, 42.9 and 31.8 ns at the three
corners and 33.1 to 42.9 ns over 30 samples, the supply current 300 to 352 uA and error_pct_fs
0.03 to 0.06%. The spec check took 18 minutes more than in the run of 2819299: the settle bench's
33 runs at about 150 CPU s each, and the conversion runs on the wider switches and OTAs. The run
failed on the fault check, since the ota_tail_halved patch gave a finger width of 13.875 um, off
the 0.01 um grid that the sizes files hold, so the fault's build refused it. The patch now halves
the tail to 13.88 um fingers and tests/test_fault_tail.py applies it and renders the OTA.

In the run of commit 266e611 pytest took 233 s on 8 workers (881 passed, 2 listed misses), the
spec check of signoff 1975 s and its fault check 197 s (three faults, each on a patched and a clean
copy). DRC, LVS and extraction of the two arrays added about 10 s. The conversion bench's sample 29
at tt aborted with "Timestep too small" at 0.999 us, just after a latch edge, in a comparator
decision. Its rows are pending, so the verdict stayed OPEN. The arrays' move into subcircuits had
changed the Monte Carlo draw of that seed. Its deck, rerun alone to 1.3 us, also stopped there, and
it ran through with method=gear, with rshunt = 1e12 and with abstol = 1e-11 in place of 1e-12.
The bench now takes abstol = 1e-11 (commit 2849ebf). Whole 25 us runs of the two decks with that
change alone gave, at tt, error_pct_fs 0.0082% (0.0075% before) and gain_error_pct 0.0191%
(0.0189%), and in sample 29 error_pct_fs 0.0081%, with cal_ok = 1 and trim code 8 in both. It did
not make the deck robust. In the clean-clone run of commit 2819299, after the OTAs were resized,
sample 28 at tt stopped the same way at 14.124 us, so one conversion run in about 30 still gives no
value. Both rows are pending, so the run stayed OPEN, but the deck needs a real cure before the rows
can pass.

The clean-clone ``bash .ci/run`` of commit 2819299 (CI=true, empty HOME, this Intel Xeon at
2.0 GHz with 8 cores, nothing else running) took 2659 s wall and 15835 s CPU: pytest 302 s on 8
workers (1022 passed, 2 listed misses), the guard ring rule on seven cells, DRC, LVS and extraction
of seven cells in about a minute, the spec check 2096 s (the conversion bench 33 times, ota_ac and
ota_lg_ac 33 times each, the comparator 90 times) and the fault check 210 s.

In the run of commit 8aa6c14 pytest took 221 s on 8 workers (727 passed, 2 listed misses), the
spec check of signoff 1680 s and its fault check 220 s, and nothing else ran on the machine. The
conversion bench ran 33 times, once for each corner and sample, and its two rows were judged on the
same runs. The ota_ac bench ran 33 times and the comparator bench 90 times. ``/usr/bin/time -v``
around .ci/run gave the CPU time, the user and system time of all its children, and 6.5 GB as the
largest resident set of one process. Against the run of 0c989c6 on the same kind of processor, the
wall time fell by 2 minutes while the rows gained 6 runs (ota_ac and conversion at the three corners) and every
conversion gained a microsecond, because pytest now runs on every core.

In the run of commit 06f636b pytest took 447 s (it now converts the ramp once, for the test that
holds the XSPICE codes to the model), the spec check of signoff 964 s and its fault check 148 s.
In the run of commit 9b0b53e, with nothing else on the machine, pytest took 254 s, the spec check
728 s and the fault check 79 s (both faults, each on a patched and a clean copy). Wall times of
different runs compare only roughly, since they differ in content and machines of this kind
differ by up to 2 times.
