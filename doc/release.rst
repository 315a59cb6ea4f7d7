Pastrel 1.0 release notes
=========================

Release 1.0 hands over tsense, the nanowatt ΔVBE temperature front end of the
pill's housekeeping analog, as a macro that a chip can place, and the Magic
Tcl library that drew it. ``make release`` builds the package in
build/release/pastrel-1.0 from a clean tree. It signs off every configuration
at the release bars and stops at the first one that is not signed off, makes
the datasheet from the released layout, and writes a manifest with the commit,
each configuration's verdict and the SHA-256 of every file. The package is
built, never committed.

All figures below are from ``make release`` on a fresh clone at commit
71a1835, which took 12 min 2 s on 8 cores and wrote 26 files. Every
configuration ended SIGNOFF PASS at the release bars, and signoff/pending was
empty.

Package
-------

.. list-table::
   :header-rows: 1

   * - path
     - contents
   * - tsense/tsense.gds, tsense/tsense.lef
     - the layout and its abstract, 133.4 x 198.7 µm, pins on metal1 (VDD, VSS) and metal4 (EN, VBE, VBE8)
   * - tsense/tsense.sym, tsense/tsense.spice
     - the xschem symbol and the schematic netlist
   * - tsense/tsense.v, tsense/tsense.lib
     - the Verilog black box with its power pins, and the Liberty stub with the pins' directions and capacitances and no arcs
   * - tsense/model/tsense.va, tsense_fit.vams, tsense.osdi
     - the Verilog-A model, its fitted parameters and the OpenVAF build for ngspice
   * - datasheet/
     - the datasheet of the released layout, made by CACE 2.13.0, with its plots
   * - pastrel/, pastrel/examples/
     - the Tcl package and the cell lists that CI builds, as examples. The library's cells ship as the generators that draw them, not as abstracts.
   * - MANIFEST
     - the commit, each configuration's verdict and the checksum of every file

The port table of the datasheet is the one that the OpenROAD test in CI holds
the abstract and the Liberty stub to (doc/tsense.rst, Views for a digital
flow).

What is signed off
------------------

.. list-table::
   :header-rows: 1

   * - configuration
     - cells
     - specification rows
     - design note
   * - signoff/pnp_array.toml
     - pnp_array for N = 1 to 8 and small-unit arrays at N = 2, 4, 6 and 8
     - ΔVBE slope within ±3 % of (k/q) ln N
     - doc/pnp_array.rst
   * - signoff/res_array.toml
     - 24 ratio arrays and the front end's tapped PTAT string
     - extracted ratio within ±0.5 %
     - doc/res_array.rst
   * - signoff/cap_array.toml
     - arrays from 2x2 to 4x4, the hold capacitors and the smallest units
     - extracted ratio within ±0.5 %
     - doc/cap_array.rst
   * - signoff/mirror.toml
     - 17 mirrors, the front end's PMOS blocks, 3 pairs and the single devices
     - extracted mirror ratio within ±1 % at 100 nA
     - doc/mirror.rst
   * - signoff/tsense.toml
     - the front end, at tt, ss, ff, sf and fs
     - every row of the specification's table for the front end
     - doc/tsense.rst

Every cell is clean in the kit's KLayout deck and Magic's full rules, matches
its schematic in LVS with pins and device sizes, and meets its rows on its
extracted netlist. Every fault of the specification is caught: the 1:7 array
by the slope row, the halved PTAT resistor by the project's sized-current row,
the opened start-up device by the settling row and the ready row, the
dropped, broken and swapped guard ring and units by the geometry check, and
the resistor one square short by LVS.

Rows
----

The margin is the worst figure's distance to its limit.

.. list-table:: Binding rows
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - margin
   * - PNP array ΔVBE slope
     - ±3 %
     - +2.680 %
     - pnp_array_n2_small, ff
     - 0.320 %
   * - resistor array ratio
     - ±0.5 %
     - +0.249 %
     - a cell at the wiring bound, ff
     - 0.251 %
   * - capacitor array ratio
     - ±0.5 %
     - +0.389 %
     - cap_1to3_4x2_min, ff
     - 0.111 %
   * - mirror ratio at 100 nA
     - ±1 %
     - +0.213 %
     - mirror_n_cascode_1to4_w1_l0p5, sf
     - 0.787 %
   * - supply current at 37 °C
     - ≤ 800 nA
     - 268.2 nA
     - ff
     - 531.8 nA
   * - ΔVBE slope
     - ±3 %
     - +0.906 %
     - ff
     - 2.094 %
   * - error after trim, 25 to 45 °C, 40 samples
     - ±1 °C
     - -0.148 °C
     - ff, sample 1
     - 0.852 °C
   * - error after trim at sf and fs
     - ±1 °C
     - -0.014 °C
     - sf
     - 0.986 °C
   * - reading shift, 1.6 to 2.0 V
     - ≤ 0.5 °C
     - 0.103 °C
     - sf, 25 °C
     - 0.397 °C
   * - settling at 500 µs, VBE and ΔVBE
     - ≤ 1 %
     - 3e-5 % and 0.0013 %
     - ss, 25 °C
     - 0.999 %
   * - layout area
     - ≤ 30,000 µm²
     - 26,504 µm²
     -
     - 3,496 µm²
   * - resolution, 3σ reading noise
     - ≤ 1 °C
     - 0.490 °C
     - sf
     - 0.510 °C
   * - Verilog-A model against the extraction, VBE and ΔVBE
     - ≤ 2 mV
     - 0.0033 and 0.0037 mV
     - tt, 45 and 25 °C
     - 1.996 mV
   * - live core, branch current (own)
     - ≥ 44.03 nA
     - 77.8 nA
     - ss
     - 33.8 nA
   * - sized current (own)
     - ≤ 330 nA
     - 268.2 nA
     - ff
     - 61.8 nA
   * - reading error under the ADC load (own)
     - ≤ 0.1 °C
     - 0.018 °C
     - ss
     - 0.082 °C
   * - supply current with EN low (own)
     - ≤ 1000 pA
     - 98.4 pA
     - sf, 55 °C, 2.0 V
     - 901.6 pA
   * - ready time (own)
     - ≤ 100 µs
     - 52.3 µs
     - ss, 0 °C, 1.6 V
     - 47.7 µs

The capacitor array row is from signoff run signoff/cap_array.toml on the
working tree of 47232c9, which balances the capacitance into BOT that the
row names.

The rows with the smallest margins are the slope of the small-unit PNP
array at N = 2 (11 % of its limit left), the layout area (12 %), the
project's sized-current row (19 %) and the capacitor ratio of the smallest
units (cap_1to3_4x2_min, 22 %). The slope and the capacitor ratio are
library cells at the edge of their parameters, which the front end does not
use. Its hold capacitors are
within ±0.005 % and its 1:8 array at +1.20 % (doc/cap_array.rst,
doc/pnp_array.rst).

.. list-table:: Stretch rows, which gate nothing
   :header-rows: 1

   * - row
     - limit
     - worst
     - met
   * - error over 0 to 55 °C, 40 samples
     - ±1 °C
     - -0.440 °C (ff, sample 1)
     - yes
   * - 3σ ΔVBE offset, 40 samples at tt
     - σ ≤ 0.333 mV
     - 0.286 mV
     - yes
   * - PSRR of VBE at 1 kHz
     - ≥ 40 dB
     - 52.6 dB (ss)
     - yes
   * - energy to a ready reading (own)
     - ≤ 0.05 nJ
     - 0.0585 nJ (ss, 0 °C, 2.0 V)
     - no, met at 1.6 V and missed at 2.0 V at every corner
   * - Verilog-A model over 0 to 55 °C and 1.6 to 2.0 V (own)
     - ≤ 0.5 mV
     - 0.024 mV
     - yes
   * - Verilog-A model's recovery after an ADC sample (own)
     - ≤ 1 mV
     - 0.841 mV (25 °C)
     - yes
   * - mirror output range, cascodes (own)
     - ≤ 1 %
     - 0.290 %
     - yes
   * - mirror output range, simple mirrors (own)
     - ≤ 1 %
     - 160.5 %
     - no, a simple mirror holds ±1 % only near its input voltage
   * - 3σ output error of the 1:1 mirrors, 40 samples (own)
     - ±1 %
     - -9.07 %
     - no, the sweep's units are 40 µm² a side
   * - 3σ input offset of the pairs, 40 samples (own)
     - ±3 mV
     - +80.8 mV (the 0.42/0.15 µm pair), -3.42 mV (pair_p_cross_quad)
     - no for those two, yes for the NMOS pairs
   * - headroom of the cascode mirrors' devices (own)
     - ≥ 0.15 V
     - 0.153 V (sf)
     - yes

What the models and the extraction leave out
--------------------------------------------

- Wire resistance. The front end is extracted with capacitance only, because
  Magic's resistance extraction splits the PNP array. At 88 nA a branch the
  wires drop microvolts (doc/tsense.rst, Sign-off after extraction).
- The resistor's temperature coefficient. ngspice drops res_xhigh_po's
  coefficient, so the simulated PTAT resistor is flat with temperature. With
  the model card's coefficient the trim error grows to about +0.2 °C, and the
  worst of the 40 samples at ss reads +0.36 °C against ±1 °C (make
  resistor-tc at commit 51a52e5, doc/tsense_resistor_tc.rst). Coefficients
  fitted on such a part bring it back, so silicon needs the batch fit on
  measured parts.
- The current with EN low is mostly ngspice's minimum junction conductance
  (gmin), so the 98 pA errs on the safe side.
- Layout-dependent effects and the stress of the metal over the mirror are
  not in the models, so the dummies' benefit shows in no figure.
- The PNPs' flicker noise sets the resolution. It follows the kit's forward
  gain per corner (6.7 at sf against 13.7 at tt), which silicon may not
  (doc/tsense.rst, Noise by device).
- The Verilog-A model covers 0 to 55 °C and 1.6 to 2.0 V, its recovery after
  a sampler only for a 1 pF sample at 1.8 V, and it starts up more slowly
  than the netlist (within 1 % of its final values 25 µs after EN). It holds
  no corner, mismatch or noise.
- The abstract's signal pins are not on one metal4 track grid. The router
  reached them in the OpenROAD test, but a flow that snaps the macro to
  another grid may not.
- At 0 °C the EN-low operating point does not converge on the extracted
  netlist at the configured tolerances, so the ready and settle benches start
  from initial conditions at the zero state (doc/tsense.rst, Duty-cycled use).

Using the release
-----------------

Place tsense with views/tsense.lef and views/tsense.lib, and simulate the
system with the Verilog-A model. Raise EN at least 100 µs before the first
sample, sample each output with at most 1 pF for at least 100 µs, and lower
EN after the second sample (doc/tsense.rst, ADC interface and Duty-cycled
use).

The library loads in batch Magic with the kit's magicrc: put the package's
parent folder on ``auto_path`` and ``package require pastrel``. Each line of
the example lists names a cell and its generator's parameters, and the
generators refuse a parameter set that cannot meet its rows, with the cell's
name, the value and the bound.
