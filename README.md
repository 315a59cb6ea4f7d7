# Pastrel

Pastrel is a Magic Tcl library of parameterised layout primitives for SKY130
(sky130A), and the nanowatt ΔVBE temperature front end of an ingestible sensor
pill's housekeeping analog, drawn only from those primitives. The front end
gives VBE and ΔVBE of a 1:8 pnp_05v5 pair to an external ADC, and a per-chip
lookup table turns the reading into a correction of the pill's crystal-less
oscillator.

Six primitives are built. pnp_array is a common-centroid 1:N array of
pnp_05v5 units for N = 1 to 8, with a dummy ring and a closed p-tap guard ring
on VSS. res_array is a row of interleaved res_xhigh_po segments with dummy
ends and, where asked, each series junction on a port of its own, and
cap_array a grid of cap_mim_m3_1 units in two groups, with or without its tap
ring. mirror, pair and device draw rows of nfet_01v8 or pfet_01v8 units with
dummies and a tap ring: simple and cascode mirrors at 1:1 to 1:4 or at unit
counts per device, differential pairs on one source or a source a side, and
single devices. The front end is an xschem schematic with its testbenches,
sizing script and readout model, and a layout drawn only from these cells by
layout/tsense.tcl. It is clean in DRC and LVS and meets every binding row on
its extracted netlist at all five corners (tt, ss, ff, sf and fs), and its
Verilog-A model, LEF abstract and Liberty stub are held to the extraction and
the layout.
Every part not built yet is a row of signoff/pending.

| part | state | design note |
|---|---|---|
| pnp_array, N = 1 to 8 and small-unit arrays at N = 2, 4, 6 and 8 | built, SIGNOFF PASS | doc/pnp_array.rst |
| res_array, 24 ratio cells (five at the shortest length, 0.51 µm, and five at the wiring bound) and the front end's tapped PTAT string | built, SIGNOFF PASS | doc/res_array.rst |
| cap_array, 2x2 to 4x4, the front end's hold capacitors with and without the tap ring, and three cells at the smallest unit (4.5 µm with dummies, 11 µm without) | built, SIGNOFF PASS | doc/cap_array.rst |
| mirror, pair, device: 17 mirrors (one of them a cascode 1:4 of 1/0.5 µm units), the front end's PMOS block and a smaller one, 3 pairs, the front end's 10 single devices, and a device of each polarity, a mirror and a pair at the smallest size | built, SIGNOFF PASS | doc/mirror.rst |
| tsense front end: schematic, layout, benches, sizing and readout | SIGNOFF PASS: every row met after extraction | doc/tsense.rst |
| duty-cycled use: the current with EN low, the ready time and the energy to a ready reading | built, SIGNOFF PASS (the energy stretch row is missed at 2.0 V) | doc/tsense.rst (Duty-cycled use) |
| hand-over views: xschem symbol, LEF abstract, Verilog-A model, Verilog black box and Liberty stub | built: schematic/tsense.sym, views/tsense.lef, views/tsense.va, views/tsense.v, views/tsense.lib; OpenROAD places and routes the abstract in CI | doc/tsense.rst (Abstract, Views for a digital flow) |
| CACE datasheet (cace/tsense.yaml, generated from the limits file and the duty-cycle rows), its Tcl runner for machines without CACE (cace/runner.tcl), and the 400-sample Monte Carlo | built: doc/datasheet.md from `make datasheet`, doc/tsense_mc400.rst from `make mc400` | doc/tsense.rst (Datasheet, 400 mismatch samples) |
| release 1.0: the hand-over package and its manifest | built by `make release` (SIGNOFF PASS for all five configurations at 71a1835) | doc/release.rst |

A row of each configuration reads every cell through a bench, except the
device cells and pnp_array_n1, whose 1:1 ratio gives no ΔVBE. Those are
signed off on DRC, LVS and extraction alone. tests/bench_cells.test fails on
any other listed cell that no deck of its configuration places and prints a
figure for.

## Commands

Both commands start from a fresh clone and build what they need.

| command | does |
|---|---|
| `make signoff` | the main job: builds every layout (build/mag, build/gds) and schematic netlist (build/spice) from source, and runs `signoff run` on every configuration |
| `make check` | the tests: the Tcl unit tests and the pytest cases, then `make signoff`, then `make cace-op` and `make runner-op`, then prints signoff/pending |

.ci/run installs the Debian packages it uses where they are missing (tcllib
among them, for the runner's YAML reader) and the Python packages numpy,
scipy, pytest, PyYAML, matplotlib and CACE 2.13.0 with pip, checks that the
tools below are present, and runs `make check`. CI runs the datasheet's op
parameter (the operating point at the five corners) twice. `make cace-op`
runs it through CACE on CACE's own extraction of the layout, and holds its
supply current to the front end's sign-off report within 0.5 %. `make
runner-op` hides CACE from Python, checks that the datasheet step then takes
the Tcl runner and says so, and holds the runner's supply current to CACE's
and to the sign-off report within 0.5 %. The whole datasheet stays out of CI.

Release 1.0 is built with `make release` from a clean tree: every
configuration at the release bars (`signoff run --release`), stopping at the
first that is not signed off, then the datasheet of the released layout, then
the package build/release/pastrel-1.0 with its manifest (views/package.py).
Its notes are doc/release.rst.

The datasheet is made with or without CACE:

| command | makes doc/datasheet.md with |
|---|---|
| `make datasheet` | CACE where `python3 -m cace` runs, and the Tcl runner cace/runner.tcl where it does not |
| `make datasheet RUNNER=tcl` | the Tcl runner, whether CACE is installed or not |
| `make datasheet RUNNER=cace` | CACE, which must then be installed |

The step prints which of the two made the page and why, and the page names
it too. The runner gives no verdicts, so its page has none, and the page's
own comparison of each worst value with its limit is the same for both.

Other targets are `make` (build only), `make geometry` (the PNP array
geometry check), `make tolerance` (the solver tolerance studies of design
review finding 1, which rewrite doc/pnp_array_tolerance.rst and
doc/tsense_tolerance.rst), `make sizing` (rewrites model/design.json),
`make calibrate` (rewrites model/coefficients.json from the typical temp run),
`make resistor-tc` (the study of finding 7, with the trim row's mismatch
samples, doc/tsense_resistor_tc.rst),
`make resistor-lengths` (the extracted length of every resistor against its
parameters, which stands in where LVS cannot see one square), `make
resistor-wiring` (the resistor array's wiring estimate against the
extraction and the ratio bench at ff, on 100 arrays drawn past its bound),
`make
hand-check` (one extracted resistor and one capacitor group against the
kit's equations, and the extracted 1:4 mirror against the same mirror from
separate devices), `make cap-weights` (the fit of the capacitor array's
routing weights), `make picture` (rewrites doc/tsense_layout.png from the
built layout with KLayout), `make views` (copies the rebuilt LEF abstract to
views/tsense.lef), `make liberty` (rewrites views/tsense.lib from the pin
capacitances of the extracted netlist), `make place-macro` (OpenROAD places
the abstract in a small top level and routes to its pins, as the tests do), `make va-fit` (refits the Verilog-A model's parameters on
the extracted netlist, views/tsense_fit.vams), `make pull-up` (M12's current
at ff, 55 °C and 2.0 V, for doc/tsense.rst), `make noise-share` (the
reading's noise by device at sf, ff, tt and fs, for doc/tsense.rst), `make datasheet` (every
parameter of cace/tsense.yaml through CACE or the runner on the extracted
netlist, which rewrites doc/datasheet.md and its plots; it runs the front
end's sign-off first where build/signoff/tsense/report.json is missing or
older than the design), `make cace-op` and `make runner-op` (CI's runs of
the op parameter), `make mc400` (the temperature bench
with 400 mismatch samples at each corner, which rewrites
doc/tsense_mc400.rst; not part of CI) and `make clean`. `python3
cace/generate.py` rewrites cace/tsense.yaml and cace/templates after a change
to the limits file, the configuration or a bench.

## Tools

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the benches on the extracted netlists at every corner, and the faults |
| Magic | layout generation, the geometry check, and the Tcl tests |
| Netgen, KLayout | called by `signoff` |
| ngspice | the benches, the sizing script and the studies |
| OpenVAF | compiles the front end's Verilog-A model for ngspice |
| OpenROAD, with the sky130hd platform of OpenROAD-flow-scripts under `$FLOW_HOME` | places the front end's abstract in a small top level and routes to its pins |
| xschem | netlists the front end's schematic and testbenches with the kit's xschemrc |
| CACE 2.13.0 (pip) | the datasheet: runs the front end's testbenches over the limits file's corners and conditions |
| tcllib (Debian package) | its yaml package reads cace/tsense.yaml for the Tcl runner |
| Python 3 with numpy, scipy, pytest, PyYAML and matplotlib | the sizing script, the readout model and its calibration, the benches' figures, the datasheet and its plots, the tests |
| tclsh 8.6 with tcltest | the schematic writer, the datasheet's Tcl runner and the tests |
| sky130A under `$PDK_ROOT` | devices, models and rule decks |

`signoff` is the project's sign-off and must be installed. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in signoff/pending with its reason, and nothing on that
list is signed off.

## Layout of the repository

| folder | holds |
|---|---|
| pastrel/ | the Tcl package: route primitives and generators (device.tcl holds the MOS rows that mirror and pair use) |
| cells/ | the parameter lists of the cells that CI builds |
| layout/ | the layout drivers: build.tcl for the library's cells, tsense.tcl for the front end, and picture.py for its picture |
| schematic/ | the schematic writer of the primitives, independent of the generators, and the front end's xschem schematic and symbol |
| model/ | the front end's sizing script, readout model and calibration, with their committed outputs design.json and coefficients.json, the Verilog-A model's fit and the Liberty stub's writer |
| check/ | the project's own checks: the PNP array geometry, the resistor lengths, the front end's probe labels, the cells that each configuration's benches read, the ports of the front end's views and its placement in OpenROAD |
| views/ | the front end's hand-over views: the LEF abstract, the Verilog-A model with its fitted parameters, the Verilog black box and the Liberty stub, and package.py, which gathers the release package |
| benches/ | the testbench decks and xschem testbenches that a sign-off configuration names, and their figures script |
| studies/ | the studies behind the design notes' figures: solver tolerances, the resistor array's wiring, the resistor's coefficient, M12's pull-up, the reading's noise by device, the 400-sample run, the hand check and the capacitor weight fit |
| signoff/ | sign-off configurations, the locked limits copied from the shared lock, and the pending list |
| cace/ | the CACE datasheet and its templates, both written by generate.py, the scripts that CACE runs and that write doc/datasheet.md, and the Tcl runner that stands in for CACE |
| tests/ | tcltest and pytest files, test inputs (cases), fault patches (faults) |
| doc/ | design notes, the release notes and the design review table |

## Run times

Measured on this machine with `time`, or with the per-configuration times
that `make signoff` prints. Each kind of run is given at the last commit at
which it was measured, in commit order. The rows marked 2 cores ran under
`taskset -c 0,1`. The 2-core run at 925d874, as the issue that asked for
five corners gives it (it was not rerun here), took 33 min 48 s, with 568 s for
mirror, 635 s for tsense, 204 s for pnp_array, 189 s for cap_array and 129 s
for res_array. Two changes brought it under 30 minutes with every row,
corner, sample and fault kept: the mirror's range and offset benches solve
all their cells in one sweep, where a sweep a cell solved every other cell at
each of its points too, and each configuration's faults rebuild only the
cells of their own list (`make layout-pnp_array` and the like) on their
copy, where `make layout` rebuilt every cell of every list and the front
end.
The 2-core run at 5b36086 took 19 min 29 s, and the one at 5f40b14
26 min 43 s. Neither the configurations nor the benches changed between the
two, and every configuration took 22 to 90 % longer in the second, which ran
after the machine had been restarted; the cause was not measured further.
The capacitor arrays gained two cells at 47232c9. Three 2-core runs on
this machine, at 2253c94, 6c112cb and 15e0247, whose trees differ only in
tests and documents, took 32 min 37 s, 29 min 39 s and 29 min 56 s (the
table gives the last). In the first, pnp_array took 68 s, res_array 90 s,
cap_array 129 s, mirror 237 s and tsense 973 s, and in the second 59, 85,
128, 224 and 813 s; pnp_array, res_array, mirror and tsense did not change
from 5f40b14, and took 3 to 54 % longer in the three runs than there. No
other job of ours ran on cores 0 and 1 during any of them. The 2-core CI
stood at the 30 minutes with no margin on that machine, and was over them in
the slowest of the three runs. The next 2-core run, at 93c29be on a new
machine of the same kind, took 19 min 20 s (the table gives its parts). At
15e0247 pnp_array took 61 s, res_array 84 s, cap_array 102 s, mirror 205 s
and tsense 874 s, make cace-op about 54 s and make runner-op about 43 s. The
configurations and benches did not change between the two, so the
difference is the machine's. A second 2-core run on the new machine, at
10e8606, whose tree differs from 93c29be only in documents, took 19 min
43 s (pnp_array 36 s, res_array 56 s, cap_array 76 s, mirror 144 s, tsense
586 s).

| run | commit | wall time |
|---|---|---|
| `make cap-weights` (builds and extracts 381 arrays, 8 workers) | 47232c9 | 1 min 58 s |
| `make mc400` on a fresh clone (the build, then 1,200 temp runs on 8 cores) | 1c5b6b0 | 33 min 13 s |
| `.ci/run` on a clean clone with an empty HOME, on 8 cores, CACE installed by it | 07898eb | 21 min 58 s |
| `make va-fit` after `make` (the fit's own decks, including the six recovery runs on the netlist and on the model) | c60ac43 | 2 min 25 s |
| `signoff sim signoff/tsense.toml recovery --corner tt --at temp=25,37,45 -j 1` | 3aea795 | 9.4 s |
| `make datasheet` on a fresh clone (the build, the front end's sign-off and 230 ngspice runs in CACE on 8 cores, beside another project run on up to 4) | cf6161c | 10 min 50 s |
| `make liberty` after `make` (the extraction, the EN charge run and two AC runs) | 7c69238 | 9.9 s |
| `python3 check/place_macro.py` (OpenROAD's floorplan, placement and routing of the abstract, and the check) | 33bb601 | 2.3 s |
| `python3 -m pytest -q tests/test_view_ports.py tests/test_liberty.py tests/test_place_macro.py` on two cores (`taskset -c 2,3`), of which 10.9 s is the stub's extraction and measurement | 33bb601 | 17.0 s |
| `make -j4 datasheet RUNNER=tcl` on a fresh clone under `taskset -c 2-5` (the build, the front end's sign-off, and the runner's extraction and 231 runs with 4 jobs) | bd3337b | 12 min 6 s |
| the runner's own run inside it (from the time in its run folder's name to its record's) | bd3337b | 6 min 27 s |
| `make -j4 datasheet RUNNER=cace` next, in the same clone with its extracted netlists removed (CACE's extraction and 231 runs with 4 jobs) | bd3337b | 5 min 3 s |
| `make release` on a fresh clone (every configuration at the release bars, the CACE datasheet and the package, on 8 cores) | 71a1835 | 12 min 2 s |
| `.ci/run` on a clean clone with an empty HOME, on 2 cores | 93c29be | 19 min 20 s |
| `signoff run signoff/pnp_array.toml`, inside that run | 93c29be | 35 s |
| `signoff run signoff/res_array.toml`, inside that run | 93c29be | 45 s |
| `signoff run signoff/cap_array.toml`, inside that run | 93c29be | 59 s |
| `signoff run signoff/mirror.toml`, inside that run | 93c29be | 135 s |
| `signoff run signoff/tsense.toml`, inside that run | 93c29be | 577 s |
| `make cace-op`, inside that run (CACE's extraction and five op runs, from sign-off's report to CACE's summary) | 93c29be | about 27 s |
| `make runner-op`, inside that run (the runner's extraction and five op runs, from the time in its run folder's name to its log) | 93c29be | about 28 s |
