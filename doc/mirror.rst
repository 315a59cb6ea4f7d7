Mirrors, pairs and single devices
=================================

The MOS primitives draw rows of nfet_01v8 or pfet_01v8 unit cells, each cell
one instance of the kit's Magic device generator
(``magic::gencell sky130::sky130_fd_pr__nfet_01v8``, or the pfet) with its
own guard ring turned off and its gate contact at the bottom only. The rows,
the dummies, the straps, the routing, the tap ring and the port labels are
Pastrel's own (pastrel/device.tcl). Three generators build on these rows:
``device`` (one device), ``mirror`` (simple or cascode, at a ratio of 1:1
to 1:4 or at unit counts per device) and ``pair`` (a differential pair, on
one source or a source a side). The front end's cascoded PMOS mirror block,
NMOS pair, start-up device and enable switches are cells of these
generators.

Design
------

A unit is one kit cell of ``fingers`` fingers, each w / fingers wide and l
long, so w is the unit's total width. Units stand side by side with 0.4 µm
between their diffusions, and every row has a one-finger dummy of the same
finger width and length at each end (``dummies`` of them). A dummy has its
gate, drain and source on BODY, so it is off.

In each unit the diffusion contacts alternate source and drain from the left,
so a unit with an even number of fingers has source at both ends. Every
drain and source column runs up in metal1 to a metal2 track of its net above
the row, and every unit's gate contact is strapped across its fingers in
metal1 and runs down to a metal2 track below the row. The tracks are
0.6 µm apart. A net with more than one track (a diode-connected gate, for
example) is joined by a metal1 spine left of the rows, and every BODY track
runs into the ring. A closed tap ring surrounds the cell: a p-tap ring for
NMOS cells and an n-tap ring for PMOS cells, whose n-well covers the whole
cell. The ring carries the BODY pin, and each other port is a metal2 pin at
the left end of its net's lowest track. Rows shorter than the widest are
centred on it.

A dummy's drain and source columns both land on the BODY track, one
contact pitch (l + 0.29 µm) apart. Each via landing is 0.32 µm of metal1,
so below l = 0.17 µm two landings would stand closer than the 0.14 µm of
met1.2, and the metal1 between them is filled. Before this fill every cell
at the smallest size the generators accept (w 0.42 µm, l 0.15 µm, one
finger) failed met1.2 in Magic's DRC, and no test had run DRC there. Cells
of l = 0.17 µm and over are drawn as before, so no cell of the earlier sweep
and no cell of the front end changed. tests/mos.test now runs Magic's full
rules on flattened cells at the smallest size (devices, simple and cascode
mirrors, a block by unit counts and both pair patterns) and at two and three
fingers of 0.42 µm at l = 0.26 µm, and expects no error.

Between two rows a tap strip of tap and li1 runs across the cell under the
metal2 tracks and joins the ring at both sides. The kit requires every
diffusion to lie within 15 µm of a tap of the other type (LU.2 and LU.3 in
Magic's rules). With 20 µm fingers in two rows the ring alone leaves the top
of the lower row and the bottom of the upper row up to 21 µm from it, which
Magic's DRC flagged on the first build of the front end's block. The strip
keeps no metal1, so the spines cross it, and it sits in the channel between
the lower row's drain tracks and the upper row's gate tracks, so no cell
grows.

The offsets of the kit cell from its placement point (the first contact
column, the diffusion's lower edge and the gate contact's metal1) are
constants of pastrel/device.tcl. They were read from the generator's output
for both device types at widths of 0.42 to 10 µm, one to three fingers and
lengths of 0.15 to 4 µm, and LVS of every cell of the sweep holds them for
the sizes used there. The kit
staggers the gate contacts of multi-finger devices shorter than 0.26 µm
between top and bottom, which this routing does not follow, so such devices
are refused.

Mirror
~~~~~~

The input side (A) and the output side (B) of a 1:N mirror share one
centroid. A row of N + 1 units cannot put a single input unit at the centre
when N is odd, so then both sides are doubled (2 and 2N units), as in the
PNP arrays. The order is symmetric about the row's centre.

.. list-table:: Orders, left to right, without the dummies
   :header-rows: 1

   * - ratio
     - input and output units
     - row
   * - 1:1
     - 2 and 2
     - ABBA
   * - 1:2
     - 1 and 2
     - BAB
   * - 1:3
     - 2 and 6
     - BABBBBAB
   * - 1:4
     - 1 and 4
     - BBABB

A cascode mirror has two rows. The mirror devices form the lower row and
the cascode devices stand over them in the same order. The mirror's gates
hang on IN, the top of the input cascode, which makes it the low-voltage
(wide-swing) cascode: the mirror devices' drain voltage is VB less the
cascode's gate-source voltage, and VB is a port of its own so that the level
above sets it.

Given ``units`` instead of a ratio, the generator draws two or three devices
on one gate (IN, OUT and OUT2, groups A, B and C) at the stated unit counts.
Half of each count is spread along the row by always taking the group
furthest behind its share, and the row is that half followed by its mirror
image, so every device's centroid is the row's centre. A row can hold one
odd count, whose extra unit takes the middle, and two or more odd counts are
refused. A cascode mirror gives its cascode counts in ``cascode_units``, one
for each device, in the same way. The input needs a cascode because the
mirror's gates hang on it, and an output with 0 cascode units is bare, with
its mirror device's drain on its own port. Every cascoded device brings its
inner net out as a port (INNER_IN, INNER_OUT, INNER_OUT2), so that a parent
cell can label it. The front end's benches probe mirror_in and mirror_out,
and under a layout fault only the top cell's labels can be probed (design
review finding L1).

The front end's block, mirror_p_cascode_24_24_6, is M4 (IN), M3 (OUT) and
M7 (OUT2) at 24, 24 and 6 units of 20/1 µm in one row, with the cascodes
M6 and M5 at 10 units each in the row above and M7 bare. Each unit is a
single 20 µm finger, because the extracted netlist has one device per
finger and the front end's benches run about 150 times (design review
finding L3).

.. list-table:: Orders of the blocks, left to right, without the dummies
   :header-rows: 1

   * - cell
     - row
     - order
   * - mirror_p_cascode_24_24_6
     - mirror
     - ABABCABABABABCABABABABCABAB BABACBABABABACBABABABACBABA
   * - mirror_p_cascode_24_24_6
     - cascode
     - ABABABABAB BABABABABA
   * - mirror_p_cascode_8_8_2
     - mirror
     - ABABCABAB BABACBABA
   * - mirror_p_cascode_8_8_2
     - cascode
     - ABAB BABA

Pair
~~~~

A pair has two units a side. ``abba`` places them in one row (ABBA), and
``cross_quad`` in two rows (AB over BA), so each side's centroid is the
cell's centre in both directions. With ``source split`` each side has its
own source net (S1 and S2) instead of the common SOURCE. The front end needs
this, because M1's source is VBE and M2's is the top of the PTAT string, and
a common source would short the string (design review finding L2). The
front end's NMOS pair (four units of 10/4 µm a side) is pair_n_abba_split,
two-finger units of 20/4 µm. pair_n_abba is the same pair on one source.

Ports
-----

.. list-table:: Mirror
   :header-rows: 1

   * - port
     - layer
     - description
   * - IN
     - metal2
     - input current, the mirror's gates
   * - OUT
     - metal2
     - output current, ratio times IN
   * - OUT2
     - metal2
     - second output (unit counts with three devices only)
   * - VB
     - metal2
     - cascode gate bias (cascode only)
   * - INNER_IN, INNER_OUT, INNER_OUT2
     - metal2
     - drains of the cascoded mirror devices (cascode by unit counts only)
   * - SOURCE
     - metal2
     - source rail of the mirror devices
   * - BODY
     - metal1 (ring)
     - body of every device and every dummy terminal

.. list-table:: Pair
   :header-rows: 1

   * - port
     - layer
     - description
   * - G1, G2
     - metal2
     - gates of side A and side B
   * - D1, D2
     - metal2
     - drains of side A and side B
   * - SOURCE
     - metal2
     - common source (shared source only)
   * - S1, S2
     - metal2
     - sources of side A and side B (split source only)
   * - BODY
     - metal1 (ring)
     - body and dummies

A single device has DRAIN, GATE and SOURCE on metal2 and BODY on the ring.
The ports are numbered in the order of these tables, which is the order of
the schematic's subcircuit.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - generators
     - values
     - default
   * - polarity
     - all
     - n (nfet_01v8) or p (pfet_01v8)
     - required
   * - w
     - all
     - a unit's total width in µm, up to 100, in digits with an optional
       decimal point (2, 2. and 2.5, not .5 or +2), with each finger 0.42
       to 20 µm wide and on the 0.01 µm grid
     - required
   * - l
     - all
     - gate length in µm, 0.15 to 100, written as w is, on the 0.01 µm grid
     - required
   * - fingers
     - all
     - 1 to 16 a unit, more than one only with l of at least 0.26 µm
     - 1
   * - dummies
     - all
     - one-finger dummies at each end of every row, 1 to 4
     - 1
   * - type
     - mirror
     - simple or cascode
     - required
   * - ratio
     - mirror
     - integer 1 to 4
     - ratio or units
   * - units
     - mirror
     - 2 or 3 unit counts (IN, OUT, OUT2), each 1 to 48, at most one odd
     - ratio or units
   * - cascode_units
     - mirror, cascode with units
     - one count for each device, 0 to 48, at least 1 for IN, at most one
       odd
     - required there
   * - source
     - pair
     - shared or split
     - shared
   * - pattern
     - pair
     - abba or cross_quad
     - required
   * - name
     - all
     - cell name, a letter followed by letters, digits or underscores. In a
       cell list the line's first word names the cell, and a name key on
       the line gives way to it.
     - the generator's name

Any other key, a missing required key, or a value out of these ranges is
refused with a message and no cell is written. Fingers are kept to 20 µm
because the kit generator's estimate of its 15 µm diffusion-to-tap rule
never ends for a finger over 28 µm wide and 28 µm long. Sizes are read as decimals, so a
leading zero is not octal. The schematic writer (schematic/primitives.tcl)
writes each cell from the same line of cells/mirror.txt and shares no code
with the generators. It refuses the same lines, with a message that names
the cell and the bad value, and tests/mos.test draws the cell of every
refusal case of the writer's tests (tests/cases/cells_mos_bad_*.txt) with
the generators, which must refuse it too. The writer writes every finger as
a device of the finger's width, with m counting fingers, and the dummies as
devices with every terminal on BODY.

Sweep
-----

cells/mirror.txt holds 35 cells, all built and signed off in CI:

- the 16 mirrors, simple and cascode, NMOS and PMOS, at ratios 1 to 4, with
  units of 20/1 µm in two fingers,
- the front end's PMOS block mirror_p_cascode_24_24_6 and a smaller block of
  the same kind, mirror_p_cascode_8_8_2 (8 + 8 + 2 units with 4 + 4
  cascodes), both of single 20/1 µm fingers,
- pair_n_abba (units 20/4 µm in two fingers), its split-source twin
  pair_n_abba_split (the front end's NMOS pair) and pair_p_cross_quad (units
  20/1 µm in two fingers),
- the ten single devices that the front end's schematic uses: NMOS 0.42/2,
  0.42/1, 0.5/0.5, 1/1 and 5/4 µm, and PMOS 0.42/1, 0.42/2, 0.42/20, 1/0.5
  and 2/4 µm,
- four cells at the smallest size that the generators accept, one finger of
  0.42/0.15 µm a unit: device_n_w0p42_l0p15, device_p_w0p42_l0p15,
  mirror_n_simple_1to3_w0p42_l0p15 and pair_p_cross_quad_w0p42_l0p15.

The smallest mirror is 1:3 rather than 1:1 because the match bench takes
one 1:1 mirror of each kind. It is held by the ratio row like the other
mirrors, and ``signoff run signoff/mirror.toml --out build/signoff/mirror.mos``
at commit 51a52e5 gave it an error under 1e-6 % at tt, ss and ff, with the
four cells clean in both DRC decks and in LVS. In the same run the
smallest pair's offset had a standard deviation of 24 mV at tt over the 39
samples in which the offset bench found it, and in sample 37 it lay outside
the bench's ±50 mV sweep. That sample then gives no value, and the offset
rows, which read the same runs, print as not measured. The smallest
mirror's output error reaches 160 % at 1.5 V from its rail (range bench,
ff), so it sets the range_simple figure.

The unit of the 16 ratio mirrors is the front end's PMOS mirror unit. At
100 nA a unit the headroom bench (``signoff sim signoff/mirror.toml
headroom``, commit 03fbc8d, on the extracted simple 1:2 mirrors, whose
input is one unit) gives these gate voltages and gm/Id:

.. list-table:: Unit at 100 nA, 37 °C
   :header-rows: 1

   * - corner
     - NMOS VGS (V)
     - NMOS gm/Id (1/V)
     - PMOS VSG (V)
     - PMOS gm/Id (1/V)
   * - tt
     - 0.406
     - 24.9
     - 0.814
     - 18.8
   * - ss
     - 0.422
     - 24.9
     - 0.827
     - 18.8
   * - ff
     - 0.391
     - 24.9
     - 0.801
     - 18.8

Sign-off
--------

signoff/mirror.toml includes the locked mirror.limits.toml (tt, ss, ff, sf and
fs at 1.8 V and 37 °C, with high resistors and capacitors at ss, low at ff and
typical at the skewed corners sf and fs) and
sets reltol = 1e-5 and vntol = 1e-8 (design review finding 1). The ratio
bench (benches/mirror/ratio.tcl writes build/bench/mirror_ratio.sp from the
cell list) drives 100 nA into IN of every mirror on its extracted netlist.
A simple mirror's OUT is held at IN's own voltage by a voltage-controlled
source. A cascode's OUT is held 1.2 V from its source rail (1.2 V for NMOS,
VDD − 1.2 V for PMOS), and VB is held 0.25 V beyond IN towards OUT's rail
(IN + 0.25 V for NMOS, IN − 0.25 V for PMOS). ratio.error_pct is the OUT
current against N times 100 nA. A block's outputs are each held against
their unit count over the input's. A bare output of a cascode block (the
front end's M7) is held at the input device's drain voltage (INNER_IN), the
analogue of a simple mirror's OUT at IN, and prints a second error_pct.

Results
-------

``signoff run signoff/mirror.toml`` in the clean-clone CI run at commit
fc554f4 (.ci/run on 2 cores, README) ended with SIGNOFF PASS: the 35 cells
are clean in the kit's KLayout deck and Magic's full rules, all 35 match
their schematics in LVS, and the ratio row holds at all five corners. The
tt, ss and ff errors are those of commit 08163a1 to three decimals. The
ratio errors, from the run's logs, with each row's margin to the ±1 % of
the specification:

.. list-table:: ratio.error_pct, 100 nA in (%)
   :header-rows: 1

   * - mirror
     - tt
     - ss
     - ff
     - sf
     - fs
     - margin
   * - NMOS simple, 1:1 to 1:4, and 1:3 at 0.42/0.15 µm
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 1.000
   * - NMOS cascode 1:1 and 1:3
     - +0.137
     - +0.131
     - +0.144
     - +0.145
     - +0.129
     - 0.855
   * - NMOS cascode 1:2 and 1:4
     - +0.129
     - +0.124
     - +0.135
     - +0.136
     - +0.122
     - 0.864
   * - PMOS simple, 1:1 to 1:4
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 1.000
   * - PMOS cascode 1:1 and 1:3
     - +0.013
     - +0.012
     - +0.013
     - +0.011
     - +0.014
     - 0.986
   * - PMOS cascode 1:2 and 1:4
     - +0.011
     - +0.010
     - +0.012
     - +0.010
     - +0.013
     - 0.987
   * - mirror_p_cascode_24_24_6, OUT (M3)
     - +0.020
     - +0.019
     - +0.022
     - +0.019
     - +0.022
     - 0.978
   * - mirror_p_cascode_24_24_6, OUT2 (M7)
     - −0.009
     - −0.009
     - −0.009
     - −0.010
     - −0.009
     - 0.990
   * - mirror_p_cascode_8_8_2, OUT
     - +0.016
     - +0.015
     - +0.017
     - +0.014
     - +0.018
     - 0.982
   * - mirror_p_cascode_8_8_2, OUT2
     - −0.004
     - −0.004
     - −0.004
     - −0.004
     - −0.004
     - 0.996
   * - mirror_n_cascode_1to4_w1_l0p5 (added at commit a383cd4)
     - +0.197
     - +0.186
     - +0.210
     - +0.213
     - +0.182
     - 0.787

The last row is from ``signoff run signoff/mirror.toml`` at commit 6d2981d,
which ended SIGNOFF PASS with 36 cells and gave every other row above to
three decimals. That mirror's units have a tenth of the W/L of the 20/1 µm
units, so they carry 100 nA at a far higher current density, the cascode's
output resistance is lower and the error larger.

The skewed corners move the NMOS cascodes' error by at most 0.008 points
from tt, up at sf and down at fs, and the PMOS cascodes' the other way.
The simple mirrors print zero to within 1e-7 % because both sides are the
same devices at the same bias, so at this point the row tests the wiring and
the unit count more than the accuracy. The cascodes' error is the output
cascode's finite output resistance with OUT 0.8 V (NMOS) or 0.2 V (PMOS)
away from IN. What sets a real mirror's accuracy is mismatch, below.

In the cascodes of the ratio sweep at this bias, every mirror device keeps
0.198 to 0.201 V of drain-source voltage and every cascode device at least
0.153 V (NMOS input cascode at sf, 0.165 V at ff), which is more than five
times kT/q, so every device is in saturation. The blocks' cascodes carry 2.4
(24_24_6) and 2 (8_8_2) times the mirror units' current density, so their
larger gate-source voltage leaves the mirror devices 0.169 V and 0.173 V at
every corner, still over six times kT/q. The figures are from the headroom
bench in the CI run at commit fc554f4, and at tt, ss and ff they are those
of commits 03fbc8d and 08163a1:

.. list-table:: Smallest drain-source voltage in the cascode mirrors (V)
   :header-rows: 1

   * - corner
     - mirror devices
     - NMOS cascode devices
     - PMOS cascode devices
   * - tt
     - 0.198
     - 0.181
     - 0.582
   * - ss
     - 0.198
     - 0.197
     - 0.595
   * - ff
     - 0.198
     - 0.165
     - 0.570
   * - sf
     - 0.198
     - 0.153
     - 0.625
   * - fs
     - 0.198
     - 0.209
     - 0.539

.. list-table:: Drain-source voltages in the PMOS blocks (V)
   :header-rows: 1

   * - corner
     - 24_24_6 mirror devices
     - 24_24_6 cascodes
     - 8_8_2 mirror devices
     - 8_8_2 cascodes
   * - tt
     - 0.169
     - 0.505
     - 0.173
     - 0.546
   * - ss
     - 0.169
     - 0.517
     - 0.173
     - 0.558
   * - ff
     - 0.169
     - 0.492
     - 0.173
     - 0.533
   * - sf
     - 0.169
     - 0.547
     - 0.173
     - 0.588
   * - fs
     - 0.169
     - 0.462
     - 0.173
     - 0.503

Output range
~~~~~~~~~~~~

The range bench sweeps OUT from 0 to 1.8 V with VB still held 0.25 V beyond
IN, and reads the error at fixed distances of OUT from the source rail
(``signoff sim signoff/mirror.toml range``, commit 54045e7). Every mirror's
OUT hangs on one swept source through its own sense source, so one sweep of
181 points serves all 19 mirrors. The deck swept each mirror on its own
before, and every point of every sweep then solved the other 18 mirrors as
well. At commit fc554f4 a run takes about 12 s of one core where it took
about 157 s, and every error of the 19 mirrors at the five corners agrees
with the earlier deck within 1e-5 points. A trial of the earlier deck with
the cascode NMOS 1:4 of 1/0.5 µm units added needed gmin stepping at every
point of that mirror's sweep at ss and took 29 min 34 s, against the 30
minutes that sign-off allows a run. The one-sweep deck with that mirror in
the list (commit 6d2981d) solved every point at ss without gmin stepping, and
the ngspice run took 7.1 s of wall time on this machine. The table gives the
1:1 mirrors at tt. The other ratios are within 0.8 points of these, and ss, ff, sf and fs
within 0.7 points of tt (CI run at commit fc554f4).

.. list-table:: Output error against OUT's distance from the source rail, tt (%)
   :header-rows: 1

   * - mirror
     - 0.3 V
     - 0.6 V
     - 0.9 V
     - 1.2 V
     - 1.5 V
   * - NMOS simple 1:1
     - −1.63
     - +4.15
     - +9.40
     - +14.46
     - +19.43
   * - NMOS cascode 1:1
     - −0.03
     - +0.05
     - +0.09
     - +0.14
     - +0.18
   * - PMOS simple 1:1
     - −2.70
     - −0.85
     - +0.52
     - +1.68
     - +2.73
   * - PMOS cascode 1:1
     - −0.03
     - −0.01
     - +0.00
     - +0.01
     - +0.02

The simple NMOS mirror of 1 µm devices changes by about 17 % per volt of
output, and the PMOS by about 4.5 %, so a simple mirror meets ±1 % only
within about 60 mV (NMOS) or 0.2 V (PMOS) of its input voltage. Every
cascode stays within ±0.2 % from 0.3 to 1.5 V.

Mismatch
~~~~~~~~

Four stretch rows of the project's own print the 3σ output error of each
1:1 mirror over 40 fixed-seed mismatch samples at tt. They miss ±1 %
(signoff run, commit 016b65d):

.. list-table:: 3σ output error of the 1:1 mirrors, tt, 40 samples (%)
   :header-rows: 1

   * - mirror
     - lower 3σ
     - upper 3σ
   * - NMOS simple
     - −6.13
     - +6.33
   * - NMOS cascode
     - −6.23
     - +7.10
   * - PMOS simple
     - −7.42
     - +8.33
   * - PMOS cascode
     - −9.07
     - +8.14

Each side of these mirrors is two units of 20/1 µm, 40 µm² of gate, and in
weak inversion a threshold difference goes straight into the current
through gm/Id. The spread falls as one over the square root of the gate
area, so ±1 % at 3σ needs roughly 40 to 80 times the area a side. The front
end's mirror has 24 units a side, twelve times the sweep's, which predicts
about ±2.5 % at 3σ. Its ratio error enters ΔVBE as (kT/q)·δ and is
a constant offset that the 37 °C trim removes, and the front end's trim row
is met over its own 40 samples on the schematic (doc/tsense.rst).

The offset bench (benches/mirror/offset.tcl) holds both drains of each
pair at one voltage, with 200 nA in the tail, and finds the gate difference
at which the drain currents are equal. Every G2 sits on one swept step above
its own G1, so one sweep serves all four pairs. The deck of commit fc554f4
gave the 3σ offsets of the earlier deck, which swept each pair on its own,
to the seven digits printed over the 40 samples, and samples 1, 2, 17 and 40
compared one by one agree to every digit. Over 40 fixed-seed samples at tt
(``signoff sim signoff/mirror.toml offset --samples 40``, commit 54045e7)
the standard deviation is 0.418 mV for pair_n_abba and 1.10 mV for
pair_p_cross_quad, so the 3σ input offset is 1.25 mV and 3.3 mV. The same
run at commit 08163a1 gave the same two figures, and 0.402 mV (1.21 mV at
3σ) for pair_n_abba_split with its two sources joined at the tail.

Rows of the project's own
~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench that the configuration builds is read by a row, so ``signoff
run`` measures and prints each of them. The rows beside the specification's
ratio row are stretch rows, which gate nothing. The ratio row holds a simple
mirror with OUT at IN's voltage, where its systematic error is zero by
construction, so the range rows show the error over the stated output range,
where the cascode's output resistance tells.

.. list-table:: Stretch rows, from ``signoff run signoff/mirror.toml`` in the CI run at commit fc554f4
   :header-rows: 1

   * - row
     - figure
     - bound
     - worst
     - met
   * - range_simple
     - largest error of each simple mirror, OUT 0.3 to 1.5 V from its rail
     - 1 %
     - 160.5 % (ff, the 0.42/0.15 µm mirror), 20.05 % of the 20/1 µm ones
     - no
   * - range_cascode
     - the same for each cascode mirror and block
     - 1 %
     - 0.290 % (sf, the cascode 1:4 of 1/0.5 µm units, commit 6d2981d), 0.185 % of the 20/1 µm ones
     - yes
   * - headroom_mirror
     - smallest drain-source voltage of the cascode mirrors' mirror devices
     - ≥ 0.15 V
     - 0.169 V (every corner)
     - yes
   * - headroom_cascode
     - the same of their cascode devices
     - ≥ 0.15 V
     - 0.153 V (sf)
     - yes
   * - unit_gm_over_id
     - gm/Id of the 20/1 µm unit at 100 nA
     - ≥ 15 /V
     - 18.75 /V (ss)
     - yes
   * - offset_n_abba
     - 3σ input offset of pair_n_abba, 40 samples at tt
     - ±3 mV
     - −1.29 mV
     - yes
   * - offset_n_abba_split
     - the same of pair_n_abba_split, sources joined
     - ±3 mV
     - −1.32 mV
     - yes
   * - offset_p_cross_quad
     - the same of pair_p_cross_quad
     - ±3 mV
     - −3.42 mV
     - no
   * - offset_p_smallest
     - the same of pair_p_cross_quad_w0p42_l0p15
     - ±3 mV
     - +80.8 mV
     - no
   * - match_n_simple to match_p_cascode
     - 3σ output error of the 1:1 mirrors, 40 samples at tt
     - ±1 %
     - as in Mismatch above
     - no

The 0.15 V of the headroom rows is the plan's rule for every device of the
front end's core, and 15 /V keeps the unit in weak or moderate inversion.
The offset rows' ±3 mV is our own bound for a pair of 40 µm² a side. The
offset bench sweeps G2 0.2 V either side of G1 in 0.5 mV steps, which holds
the smallest pair's samples (σ of about 25 mV), and the balance point is
interpolated between steps. The
statistic is the mean plus or minus three standard deviations, so these
figures differ a little from the three standard deviations quoted above.

Checks
------

- ``make hand-check`` simulates the extracted 1:4 NMOS simple mirror and the
  same mirror written as one input device and four separate output devices,
  both at 100 nA with OUT at IN's voltage, in plain ngspice at tt and
  37 °C, and holds them within 0.5 %. At commit 03fbc8d both gave 400 nA,
  a difference under 0.01 %.
- The fault output_unit_open (tests/faults/output_unit_open.patch) puts the
  last output unit of every 1:4 NMOS mirror on a net of its own, so the
  ratio is 1:3. It fails the ratio row (signoff run at commit 016b65d).
- tests/mos.test refuses the bad parameters of every generator, holds the
  orders to a common centroid, and extracts built cells. tests/primitives.test
  holds the schematic writer's MOS cells.

Open points
-----------

- The extraction and the models give no layout-dependent effects, so the
  dummies' benefit (equal surroundings for every unit) does not show in
  any figure here.
- A PMOS cell has no substrate tap of its own. The level above must tie the
  substrate around its n-well.
- The ratio bench holds the front end's M7 (OUT2) at its input's drain
  voltage, about 0.17 V from VDD. In the front end its drain, nbias, sits at
  M8's gate-source voltage above VSS, near 1.2 V from VDD. The range table
  above puts the bare PMOS 1:1 mirror 4.4 points higher there than 0.3 V
  from the rail. nbias only biases the cascode, and the front end's rows are
  held with it on the schematic.
- The device cells have no row that reads them, so they are signed off on
  DRC, LVS and extraction alone.
