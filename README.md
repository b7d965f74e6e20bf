# MENOS

MENOS (Modulator Equation-driven Noise and Offset Sizer) sizes the column readout of a pitch-matched,
charge-output CCD in IHP SG13G2 at 3.3 V. Each channel is a charge-sensitive amplifier followed by two
first-order switched-capacitor sigma-delta modulators (high gain and low gain) that do correlated
multiple sampling. MENOS turns a channel specification (specs/channel.toml) into sized netlists of
sg13_hv_nmos, sg13_hv_pmos and cap_cmim devices, draws their layouts with KLayout and the kit's PCells,
and signs them off.

This release holds the cells of the two modulators, each sized from gm/ID tables with its netlist,
layout and bench: the integrator OTAs ota and ota_lg (folded cascodes with an NMOS input pair) and
the latched comparator (a double-tail comparator of 14 single-finger devices, each half inside a
guard ring). The two capacitor arrays, cap_array_hg and cap_array_lg, and the two modulators,
modulator_hg and modulator_lg, which place the array, the OTA and the comparator with their
switches, are drawn and signed off as cells of their own. It also holds the netlist of a whole
channel (schematic only), its conversion bench with the digital part as XSPICE models, the
same logic in Verilog, and the cycle model and reconstruction of the two modulators
(doc/design.rst). The settle bench steps each integrator of the channel by 1 V in cycle 7, and the
modulators' switches and clock inverter are sized against it (doc/sizing.rst, Switches).

## Getting started

On a fresh machine with the tools below, two commands are needed:

```
make          # installs the package, then netlists and layouts from the committed sizes files
make test     # installs the test packages as well and runs pytest in parallel
```

Both commands install the package and its dependencies with pip (`pip install -e .`, and
`".[test]"` for the tests) into the Python that runs as `python3`, or as `PYTHON` when it is given.
They do it once for each Python and again when pyproject.toml changes, and keep a stamp for it
under build/python. A venv is the usual place for them. The layouts run in `$PYTHON_EXE`
(/opt/eda/bin/python3 unless set), which needs nothing but the klayout module.

`make test` runs pytest with pytest-xdist, one worker for each core, and `make test TEST_WORKERS=2`
sets the number. Each test file runs whole on one worker, so its module fixtures (a gm/ID sweep, a
sizing or a layout) run once. Every test runs ngspice, Icarus and KLayout in its own temporary
folder, so workers share no run folder. The gm/ID tables in build/gmid are swept once and shared,
and a worker that needs one while another worker sweeps waits for it.

`make sizes` sweeps the gm/ID tables and the switch tables of every corner into build/gmid (once),
sizes the HG and LG OTAs and the comparator from specs/channel.toml and rewrites cells/ota_sizes.toml,
cells/ota_lg_sizes.toml and cells/comparator_sizes.toml. It then sizes the modulators' switches and
the phiab clock inverter for those OTAs (menos.sizing.switches) and rewrites the switches' block of
cells/channel_sizes.toml. It also sizes the G trim bank from the
specification and the kit and rewrites the [trim] table of cells/channel_sizes.toml, which `make
trim-sizes` does alone. The sizers' reports (ota.txt, ota_lg.txt and comparator.txt) go to
build/sizing, because cells/ holds only committed files. Each cell's netlist template and layout
generator read its one sizes file, and the LG OTA is the cell ota_lg, drawn by the OTA's generator
from its own sizes file. `make sizing-check` compares the sizers' predictions with simulations of
the sized schematics, including a 30-sample Monte Carlo of the comparator's offset, and rewrites
doc/sizing_check.inc.

`python3 -m menos sizes --out FOLDER` writes the four sizes files into another folder instead and
the sizers' reports into FOLDER/reports, and leaves cells/ and build/sizing as they are. The folder
is made when it does not exist. A folder without a channel_sizes.toml gets a copy of the committed
one, whose hold, reset, trim switch and bias devices have no sizer, with the switches' block and the
[trim] table written anew, and a folder that has one keeps those devices and gets a new switches'
block and [trim] table. A channel_sizes.toml without the switches' marker lines fails the command. The specification,
the kit and the channel's sizes file are read before anything is written, so a missing or broken
input is refused and the folder stays as it was. The sizers write their sizes files and reports
into a staging folder first, so a sizer that fails leaves nothing behind either. Goals that are not
met fail the command once every file is written.

`make rtl-check` runs the channel's digital logic (rtl/) in Icarus Verilog against vectors from the
cycle model, and `make vectors` rewrites those vectors (tests/cases/logic_vectors.txt). `make test`
runs the check as well, through tests/test_rtl.py. `make logic-check` converts six pixels through
the schematic channel at tt with the XSPICE logic and holds its codes, counts and results to the
cycle model (about a minute). `make trim-check` runs the trim search of the conversion bench on the
schematic channel at tt and checks every step of the G trim bank (under a minute). `make dc-paths`
lists every node without a DC path in the state each bench starts from, and fails on any.
benches/settle.sp, the settle bench, is generated: `python3 -m menos.settle --write` rewrites it
from the specification and the [trim] table, and `signoff sim signoff/channel.toml settle
--schematic` runs it. `make settle-check` runs it at the integrator_settling row's three corners on
the schematic and fails past the row's limit (the halved-tail fault's test, a few minutes).
`python3 -m menos.settling_tail --corner NAME` shows how much of each cycle's input charge the HG
integrator takes at a corner, and `python3 -m menos.xtrtol` runs the conversion bench at trtol 1
and with `set xtrtol=7` at the three corners and reports whether they agree (doc/ci_budget.rst).

`make guard-rings` runs the project's guard ring rule (rules/guard_rings.py) on every drawn cell.
The device groups that need a ring come from rules/guard_rings.toml, which names devices of the
schematic netlists, and the rule finds them in the GDS on its own. `make latchup` runs the kit's
latch-up rules LU.a and LU.b (rules/latchup.py) on every drawn cell with transistors, for each part
of a diffusion rather than each diffusion as the kit's deck does. `make centroid-check` prints the
centroid of each capacitor group of both arrays and the error of C_s/C_f and C_dac/C_f under a linear
gradient, and fails past its tolerance. `make cap-check` has signoff extract the arrays and compares
each group's extracted capacitance with a hand calculation from the drawn MIM. `make
layout-pictures` rewrites the pictures of the arrays in doc/pictures. `python3 -m menos.cmp_offset
--cell modulator_hg` holds the mean offset of the comparator inside the extracted modulator to that of
the schematic over 30 samples at tt, and `python3 benches/ci_cost.py --extracted-channel
--side-by-side` times the conversion deck on the channel with the extracted modulators beside the
schematic channel and the integrator deck (doc/ci_budget.rst).

## Tools

| tool | use |
|---|---|
| Python 3.11 with numpy, scipy, pandas, jinja2, spicelib, optuna, matplotlib, pytest, pytest-xdist | the package and its tests |
| ngspice 45 with the kit's .spiceinit | gm/ID tables and benches |
| Icarus Verilog 12 or 13 (iverilog, vvp) | the testbench of the channel logic |
| KLayout 0.30 (klayout.db in `$PYTHON_EXE`) and the kit's SG13_dev PCells | layouts |
| Magic and Netgen | extraction and LVS, run by signoff |
| the ihp-sg13g2 kit under `$PDK_ROOT` | models, PCells and rule decks |
| `signoff` | the sign-off of the project |

The sign-off is the command `signoff`, run as `signoff run signoff/channel.toml`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which holds every figure, cell and fault of the specification not met or
not built yet.

signoff runs a row that has mismatch samples at the typical corner alone, so the locked limits
(signoff/channel.limits.toml, a copy of the project's lock) write each simulated row twice. NAME
runs at tt, ss_hot and ff_cold without mismatch, and NAME_mismatch runs 30 fixed-seed samples at
tt, which makes the 33 runs a row that the specification asks for. The project's own rows in
signoff/channel.toml (the comparator's) name all three corners and take 30 samples at each of them.

## Layout of the repository

| path | contents |
|---|---|
| menos/ | the Python package |
| specs/ | channel specifications, the default one included |
| cells/ | the sizes files and the sized netlists generated from them |
| benches/ | ngspice decks for signoff with their post scripts, the XSPICE logic, and the CI cost probe |
| rtl/ | the channel logic in Verilog and its Icarus testbench |
| rules/ | the guard ring rule and its table of device groups, and the latch-up rules |
| signoff/ | channel.toml, the locked limits copy, pending |
| doc/ | design review, sizing, CI budget |
| tests/ | pytest suites, tests/cases (inputs we wrote), tests/faults (planted bugs) |

CI runs `.ci/run`, which builds every netlist and layout from source, runs `make test`, `make
guard-rings`, `make latchup` and `make centroid-check`, runs `signoff run signoff/channel.toml`
whole and prints signoff/pending.
