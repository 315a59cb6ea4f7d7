PNP array
=========

pnp_array draws a common-centroid 1:N array of pnp_05v5 devices for ΔVBE
circuits. Side A is the unit side and side B the N side. Every device is an
instance of the kit's fixed PNP cell, placed through the kit's Magic device
generator (``magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40``, or
the W0p68L0p68 cell), so no kit geometry is copied.

Design
------

The units sit on the kit's own array pitch (6.44 µm for W3p40L3p40, 3.72 µm
for W0p68L0p68), where the collector rings of neighbouring cells abut into
one p-tap grid. The core holds the A and B units in the patterns below, and a
full ring of dummies surrounds it. Where a single A unit cannot sit on the
centroid of the B units (odd N), both sides are doubled, so the array holds k
units on side A and k·N on side B with k = 2. The cell records n, k and unit
in its ``parameters`` property.

.. list-table:: Core patterns, bottom row first (A unit side, B N side, D dummy)
   :header-rows: 1

   * - N
     - k
     - core rows
     - units with the dummy ring
   * - 1
     - 2
     - AB BA
     - 16
   * - 2
     - 1
     - BAB
     - 15
   * - 3
     - 2
     - BABB BBAB
     - 24
   * - 4
     - 1
     - DBD BAB DBD
     - 25
   * - 5
     - 2
     - BBBB BAAB BBBB
     - 30
   * - 6
     - 1
     - BBD BAB DBB
     - 25
   * - 7
     - 2
     - BBBB BABB BBAB BBBB
     - 36
   * - 8
     - 1
     - BBB BAB BBB
     - 25

The base of every unit is strapped to its collector in li1 and metal1 at the
bottom of the cell, so bases and collectors are both on VSS, as the ΔVBE core
needs. A dummy also has its emitter strapped down, so every dummy terminal is
on VSS. Each core column carries one metal2 line per side, with a via1 onto
the emitter of each unit of that side. The lines rise over the guard ring to
two metal3 buses, EA and EB, above the array.

The guard ring is a closed p-tap ring painted in the array's own top cell,
0.4 µm outside the unit cells, with li1 and metal1 over its full length. It
carries the VSS pin.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - EA
     - metal3
     - emitters of the k units of side A
   * - EB
     - metal3
     - emitters of the k·N units of side B
   * - VSS
     - metal1
     - guard ring, collectors, bases and dummies

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - values
     - default
   * - n
     - integer from 1 to 8
     - required
   * - unit
     - W3p40L3p40 or W0p68L0p68
     - W3p40L3p40
   * - name
     - a Magic cell name
     - pnp_array_n\ *N*

Any other parameter, or a value outside these, is refused before a cell is
created. cells/pnp_array.txt lists the cells that CI builds, and both the
layout driver (layout/build.tcl) and the schematic writer
(schematic/primitives.tcl) read it. The writer derives k from N on its own and
shares no code with the generator, so LVS compares two independent
descriptions.

Geometry check
--------------

check/geometry.tcl runs in batch Magic on a built array (``make geometry``).
It extracts the cell for connectivity only and follows the top cell's merge
lines to find which port each unit's emitter is on. The unit positions are the
centres of the instance boxes in the saved layout. The centroids of side A and
side B must lie within 5 nm of each other.

The guard ring is judged on the tap painted in the top cell alone, because
the abutted collector rings of the kit cells form a closed grid of their own.
The tap must be one piece, overlap no unit cell, and cut every unit cell,
dummies included, off from the outside. Pieces that touch only at a corner
count as neither joined nor closed. A missing or damaged layout file, an
unparsed line and a missing extraction fail the check.

tests/geometry.test runs the check on every built array, compares the N = 3
centroids and the offset of a swapped N = 8 array with hand calculations, and
makes it fail on an erased ring, a gap in one side, an open corner, swapped
units, and missing, garbled and truncated files. The four faults of
signoff/pnp_array.toml plant the same errors in the generator and expect
``make geometry`` to fail.

Results
-------

The dvbe bench drives equal emitter currents into both sides of every array
with N of 2 or more, 150 nA for the W3p40L3p40 arrays and 6 nA for the
W0p68L0p68 arrays, which is the same current density. It sweeps 25 to 45 °C
and fits the slope of VBE(A) − VBE(B) against (k/q)·ln N. The specification's
row is ±3 %. The deck is written from cells/pnp_array.txt by
benches/pnp_array/dvbe.tcl (``make`` puts it in build/bench/pnp_array_dvbe.sp),
so an array added to the list is measured without an edit to the bench. The
1:1 array has no VBE difference and is left out, so it is signed off on DRC,
LVS and extraction alone.

.. list-table:: Slope error after extraction, from ``signoff run signoff/pnp_array.toml -j 2`` at commit 3b18896 (SIGNOFF PASS)
   :header-rows: 1

   * - cell
     - area (µm²)
     - tt (%)
     - ss (%)
     - ff (%)
   * - pnp_array_n1
     - 860.7
     - (no slope at N = 1)
     -
     -
   * - pnp_array_n2
     - 833.2
     - 1.291
     - 1.253
     - 1.328
   * - pnp_array_n3
     - 1252.8
     - 1.108
     - 1.052
     - 1.163
   * - pnp_array_n4
     - 1280.3
     - 1.222
     - 1.178
     - 1.266
   * - pnp_array_n5
     - 1517.8
     - 1.045
     - 0.983
     - 1.107
   * - pnp_array_n6
     - 1280.3
     - 1.178
     - 1.130
     - 1.227
   * - pnp_array_n7
     - 1782.8
     - 1.000
     - 0.934
     - 1.067
   * - pnp_array_n8
     - 1280.3
     - 1.146
     - 1.094
     - 1.198
   * - pnp_array_n2_small
     - 334.5
     - 2.513
     - 2.350
     - 2.680
   * - pnp_array_n4_small
     - 491.5
     - 2.281
     - 2.095
     - 2.472
   * - pnp_array_n6_small
     - 491.5
     - 2.127
     - 1.925
     - 2.334
   * - pnp_array_n8_small
     - 491.5
     - 2.008
     - 1.795
     - 2.228

Every array is clean in the kit's DRC (KLayout and Magic's full rules) and
matches its schematic in LVS in the same run. The slope errors sit about 1 %
above (k/q)·ln N for the large unit, close to the +1.1 % that the design
review found for the kit's model alone with ideal equal currents at 100 nA.

The small unit reads 0.9 to 1.2 points higher than the large unit at the
same N at tt, and among the arrays of even N the error of both units grows as
N falls. The small-unit arrays range from 1.795 % (N = 8 at ss) to
2.680 % (N = 2 at ff), so the 1:2 array keeps 0.32 points of the ±3 % limit
at its worst corner. With 150 nA on the small unit,
``signoff sim signoff/pnp_array.toml dvbe --corner tt`` gave 3.89 % for
pnp_array_n8_small, because its current density was 25 times higher. The
small unit is therefore benched at the large unit's density and must be
biased that way in use.

The solver tolerance study of design review finding 1 is in
doc/pnp_array_tolerance.rst.

Open points
-----------

- The bases are tied to VSS inside the array. A circuit that needs the base
  on another net needs a new option of the generator.
- The dvbe bench uses ideal current sources, so its figure is the array's own
  and leaves out the mirror error of a real core.
- Mismatch is not simulated for the arrays. The front end's 40-sample runs
  cover the PNP mismatch that matters to the sensor.
