Resistor array
==============

res_array draws matched res_xhigh_po resistors as one row of equal segments,
interleaved, with dummy segments at both ends. Each segment is one instance
of the kit's Magic device generator
(``magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69``, or the 0p35,
1p41, 2p85 and 5p73 device) with its own guard ring turned off, so no kit
geometry is copied. The front end's PTAT string, res_ptat, is a cell of this
generator.

Design
------

Every segment has the same width and length, and the segments stand side by
side with 0.5 µm between their bodies. A drawn segment is l + 4.16 µm tall,
because each contact head adds 2.16 µm and the body between the heads is
l − 0.16 µm. A resistor of n units is n segments in series.

The order along the row comes from the unit counts. The generator spreads
each group's units evenly by always placing the group that is furthest
behind its share. With ``pattern centroid`` the order must also be
symmetric about the row's centre. Where the even spread is not symmetric,
half of each count is spread and mirrored, which needs at most one group with
an odd count (that group takes the middle). A 1:1 pair of single units can
only be interdigitated, so the sweep draws 1:1 as 2 + 2 units.

.. list-table:: Orders of the sweep, left to right (D dummy)
   :header-rows: 1

   * - groups
     - pattern
     - row with one dummy at each end
   * - A 2 B 2
     - centroid
     - D ABBA D
   * - A 1 B 2
     - centroid
     - D BAB D
   * - A 1 B 4
     - centroid
     - D BBABB D
   * - A 2 B 3
     - centroid
     - D BABAB D
   * - A 1 B 1
     - interdigitated
     - DD AB DD (two dummies at each end)
   * - A 10
     - interdigitated
     - D AAAAAAAAAA D

Each group runs up its first segment and then alternates ends. A series
jumper is a metal1 stub from each head to a metal2 track beyond the heads,
with a via1 at each end. Jumpers that do not overlap share a track level, and
the levels are 0.6 µm apart. A resistor's two ports are metal1 pads one level
beyond the last jumper. Every dummy has a metal1 strap over its full length,
which shorts its two heads, and its bottom runs to VSS.

With ``ring 1`` (the default) a closed p-tap ring, painted by the route
primitive, surrounds the row 1 µm from the outer segments and carries the VSS
pin. The segment bodies then sit on VSS. With ``ring 0`` the dummies meet a
metal2 VSS track below the row, and the bodies are on the substrate of the
level above.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - A1, A2, B1, B2, ...
     - metal1
     - the two ends of each resistor, in the order of ``groups``
   * - A_1, A_2, ..., B_1, ... (``taps 1``)
     - metal2
     - the junction after unit k of each resistor, between its two ends
   * - VSS
     - metal1 (ring) or metal2 (no ring)
     - dummies, and with a ring the substrate under every segment

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - values
     - default
   * - groups
     - each resistor's capital letter (not D) and its unit count, for
       example ``{A 1 B 4}``
     - required
   * - w
     - a kit width: 0.35, 0.69, 1.41, 2.85 or 5.73 µm
     - required
   * - l
     - the segment's length, on the 10 nm grid, at least 0.51 µm and at
       least the wiring bound of the row (see Wiring bound)
     - required
   * - pattern
     - interdigitated or centroid
     - interdigitated
   * - dummies
     - dummy segments at each end, at least 1
     - 1
   * - ring
     - 0 or 1
     - 1
   * - taps
     - 0 or 1 (1 needs ``ring 1``)
     - 0
   * - name
     - a Magic cell name
     - res_array

Any other parameter or value is refused before a cell is created, and
tests/res_array.test holds a case for each refusal next to the accepted value
at the limit. Every refusal names the generator and the cell, which is the
name key or else res_array, and then the value (``res_array: cell
res_named: w must be one of the kit widths 0.35 0.69 1.41 2.85 5.73, got
'0.70'``).

The schematic writer (schematic/primitives.tcl) writes each resistor as its
units in series through the nodes G_1 to G_(n−1), which are ports with
``taps 1``, and each dummy with both ends and its body on VSS, from the same
cells/res_array.txt and with no code shared with the generator.

The writer keeps its own table of widths, shortest lengths and wiring
(schematic/wiring.tcl), and refuses the same values of every parameter as
the generator, the wiring bound included, with the same message after the
cell's name. A missing groups, w or l is refused by name. Each refusal has
a case file of its own in tests/cases, which tests/primitives.test runs
through the writer and tests/res_array.test through the generator, where
the two messages must agree. tests/res_array.test also holds the writer's
wiring table equal to the generator's. A scratch comparison of 17,494
random arrays of one to three groups at every width and at lengths from
0.51 to 41 µm, on the working tree that became commit 6a424d3, found the
writer's bound and the generator's refusing the same 5,558 arrays in the
same words. The script was not kept. Two refusals belong to the drawing
and stay with the generator alone: more than 20 jumper levels at one end,
and a junction with no way out (see Junction taps).

Shortest segment
----------------

The kit's generator accepts lengths from 0.50 µm, but at 0.50 µm it draws a
body of 0.34 µm, which Magic's rules flag as ``uhrpoly resistor width <
0.35um (P+ poly.1a)``. res_array therefore starts every width at 0.51 µm,
where the body is 0.35 µm. The kit also draws the body about its centre and
rounds each half onto the 5 nm grid, so a length of an odd number of 5 nm
steps comes out 5 nm longer than asked (0.505 µm extracts as 0.51 µm, and
LVS passes the 1 % difference). Lengths are therefore held to 10 nm, as the
capacitor array's sizes are. tests/res_array.test shows both on single kit
segments.

We found the limit by building 720 arrays, three forms (1:2 centroid, a
tapped 2 + 2 centroid, and 1:4 interdigitated with ``ring 0`` and two
dummies) at each width and at every 5 nm from 0.50 to 0.70 µm and seven
longer lengths up to 3 µm, and running signoff's DRC on them from a scratch
configuration that is not kept. Only the 0.50 µm cells failed, all on
P+poly.1a, so 0.51 µm is the shortest length at every width.

Five cells at 0.51 µm, one for each width, are signed off with the sweep.
Each is a 1:1 pair of single units with two dummies at each end. Both
resistors carry the same wiring, so the wiring bound below leaves them at
the shortest length.

Wiring bound
------------

Each resistor carries wiring in series with its segments, a port at each
end and a jumper at each junction. Where two resistors carry different
wiring per unit, the difference goes straight into their ratio. At the
sweep's lengths that is a few hundredths of a percent, but at 0.51 µm a
segment is only a few hundred ohms. A 1:2 centroid at 0.51 µm and
w = 5.73 µm reads +3.59 % at ff (the run of ``make resistor-wiring`` below),
because B's jumper adds 19.6 Ω over two units and A has none.

The generator therefore estimates the wiring of each resistor per unit from
its row, and refuses an array whose resistors differ by more than 0.25 % of
the least resistance of one segment. The refusal names the shortest length
that holds for the same groups, pattern and width:

.. code-block:: text

   res_array: cell case_res_wiring: l must be at least 8.85 um at w 5.73 for groups {A 1 B 2} centroid, got '8.84': the wiring per unit of B exceeds that of A by 6.68 ohm, over 0.25 % of a 2671.2 ohm segment at the fast corner

For each resistor the estimate adds up:

- each port and each jumper at the first track level, with the wiring that
  Magic extracts for its width and end (table below),
- 0.6 µm more metal1 stub at each head for each track level further out,
  which is 0.25 Ω on a 0.3 µm stub and 0.30 Ω on the 0.25 µm stub of
  w = 0.35 µm,
- the metal2 track of each jumper over its span, at 0.125 Ω per square and
  0.32 µm wide.

The least resistance of a segment is a straight line in l for each width,
fitted to the kit's card at ff and 37 °C and rounded down. The wiring takes
one value at every corner, so ff, where the segment is least, sets the
bound.

.. list-table:: Wiring at the first track level and least segment, in Ω, by width
   :header-rows: 1

   * - w (µm)
     - port, bottom
     - port, top
     - jumper, top
     - jumper, bottom, without taps
     - jumper, bottom, with taps
     - least segment
   * - 0.35
     - 17.39
     - 17.21
     - 43.42
     - 43.78
     - 43.78
     - 6269·l − 178
   * - 0.69
     - 22.05
     - 21.96
     - 52.93
     - 33.07
     - 53.11
     - 2681·l − 1
   * - 1.41
     - 10.93
     - 10.89
     - 30.78
     - 21.06
     - 30.87
     - 1255·l + 42
   * - 2.85
     - 5.55
     - 5.53
     - 20.06
     - 15.25
     - 20.10
     - 608·l + 40
   * - 5.73
     - 2.90
     - 2.89
     - 14.78
     - 12.38
     - 14.80
     - 299·l + 28

Three choices keep the bound on the safe side:

- The share is half the specification's ±0.5 %, so the wiring can come out
  at twice its extracted value before the row is missed. The extraction
  gives the wiring one value at every corner and temperature.
- Magic extracts a bottom jumper of an array without taps lower than the
  same wire where its junction is a port (33.07 against 53.11 Ω at
  w = 0.69 µm, and no difference at w = 0.35 µm). The wire is the same, so
  the bound takes the worse of two estimates, one as extracted and one with
  every bottom jumper at its value with taps.
- A single resistor is held against a bare kit segment, as the ratio bench
  reads it, so all of its wiring counts. A tapped string of four units at
  w = 0.69 µm needs 7.65 µm, and res_ptat at 20.01 µm reads +0.0717 % at ff
  (Results).

``make resistor-wiring`` (studies/res_array/wiring.py) checks the estimate.
It draws 100 arrays at 0.51 µm past the bound, 20 plans at every width
(1:1 to 2:10, centroid and interdigitated, with and without the ring, with
two dummies, with taps, and single strings of 1, 3 and 10 units). The
generator's and the writer's bounds are lifted for these arrays alone. It
runs ``signoff sim`` on them at ff with the ratio bench and a deck of bare
kit segments, follows each resistor's chain through the extracted netlist,
and fails on any comparison past its limit.

.. list-table:: Estimate against the extraction, from ``make resistor-wiring`` at commit 5015cb7
   :header-rows: 1

   * - comparison
     - items
     - largest difference
     - limit
   * - table against each extracted port and jumper, less its levels and track
     - 775
     - 0.005 Ω
     - 0.05 Ω
   * - estimate against the extracted wiring of each resistor, per unit
     - 185
     - 0.007 Ω
     - 0.05 Ω
   * - ratio bench at ff beyond the estimate's figure
     - 100
     - +0.0065 points (a string of 3 units at w = 5.73 µm)
     - 0.01 points
   * - least segment against the card at ff
     - 25
     - −0.009 % to −0.193 %, never above
     - 0

The same run gives the 1:2 centroid at 0.51 µm +0.711 %, +1.538 % and
+3.589 % at w = 1.41, 2.85 and 5.73 µm, and the 2:3 row at w = 5.73 µm
+0.647 % with its ring (centroid) and without (interdigitated). 39 of the
100 arrays would be accepted at 0.51 µm.

Five cells stand at the bound and are signed off with the sweep. They are
the arrays that left the row at 0.51 µm, each at the shortest length the
generator takes for it. 10 nm shorter each is refused, which
tests/res_array.test checks for every listed cell whose name ends in
``_min``. The refused cases in tests/cases (1:2 and 2:1 at w = 5.73 µm,
the 2:3 row without its ring and the tapped string of four) go through the
writer and the generator, which must refuse them in the same words.

.. list-table:: Cells at the wiring bound, ratio error after extraction, from ``signoff run signoff/res_array.toml -j 2`` at commit 6a424d3
   :header-rows: 1

   * - cell
     - groups and pattern
     - w (µm)
     - l (µm)
     - tt (%)
     - ss (%)
     - ff (%)
   * - res_1to2_w1p41_min
     - A 1 B 2, centroid
     - 1.41
     - 1.56
     - +0.2106
     - +0.1836
     - +0.2469
   * - res_1to2_w2p85_min
     - A 1 B 2, centroid
     - 2.85
     - 3.6
     - +0.2110
     - +0.1837
     - +0.2478
   * - res_1to2_w5p73_min
     - A 1 B 2, centroid
     - 5.73
     - 8.85
     - +0.2117
     - +0.1842
     - +0.2489
   * - res_2to3_w5p73_min
     - A 2 B 3, centroid
     - 5.73
     - 2.67
     - +0.1242
     - +0.1079
     - +0.1461
   * - res_2to3_w5p73_min_ringless
     - A 2 B 3, interdigitated, ring 0
     - 5.73
     - 2.67
     - +0.1242
     - +0.1079
     - +0.1461

The 1:2 cells read 0.25 % at ff, where the estimate puts them. The 2:3 row
(D BABAB D in both cells) reads less, because its bound comes from the
estimate with every bottom jumper at its value with taps, which the
extraction of an array without taps does not give.

Junction taps
-------------

The front end's benches probe the nine junctions of the PTAT string, and
under a layout fault only nets labelled in the top cell can be probed. With
``taps 1`` every junction is therefore a port of its own. The junction
between unit k and unit k + 1 of group G is the port G_k, so a group of n
units has the ports G1, G_1 to G_(n−1) and G2, in that order, and VSS comes
last. The same order holds in the .mag port indices and in the schematic.

The pin of a junction is a 0.32 µm square on the jumper's own metal2 track.
A parent reaches it with its own metal2 run straight out from the row, which
may cross the p-tap ring because the ring holds only tap, li1 and metal1.
Where a longer jumper on a level further out covers part of the track, the
pin moves along the track to the first place where a 0.32 µm wire keeps
0.14 µm from every track further out. A junction with no such place is
refused. In ``{A 2 B 5}`` with ``pattern centroid`` (D BABBBAB D), for
example, the top jumper of A spans the whole of B_3's. Taps need ``ring 1``,
because the metal2 VSS track of ``ring 0`` runs below the bottom jumpers.

res_ptat is drawn with ``taps 1``. Its ten segments alternate ends, so A_1,
A_3, A_5, A_7 and A_9 sit on the top jumpers and A_2, A_4, A_6 and A_8 on
the bottom ones. Each end has one track level, so every pin is in the middle
of its jumper.

.. list-table:: Ports of res_ptat
   :header-rows: 1

   * - index
     - port
     - layer
     - front-end net
   * - 1
     - A1
     - metal1
     - rtop
   * - 2 to 10
     - A_1 to A_9
     - metal2
     - ptat1 to ptat9
   * - 11
     - A2
     - metal1
     - VBE8
   * - 12
     - VSS
     - metal1 (ring)
     - VSS

tests/res_array.test builds tapped cells, reads their ports in order,
extracts them to find the net under each junction port, and draws a parent
whose metal2 runs from every junction pin out past the ring. That parent is
clean in Magic's DRC, and each of its labels lands on its own junction.

Results
-------

The ratio bench (build/bench/res_array_ratio.sp, written by
benches/res_array/ratio.tcl from the cell list) puts 0.1 V per unit across
each resistor of the extracted netlist, wire resistance included
(``parasitics = "rc"``), so that every segment sees the same voltage and the
model's voltage coefficient cancels. It prints
100·((R_B/n_B)/(R_A/n_A) − 1) for each pair. res_ptat, which holds one
resistor, is held against one kit segment of the same size simulated beside
it, with the ratio 10. The specification's row is ±0.5 %.

.. list-table:: Ratio error after extraction, from ``signoff run signoff/res_array.toml`` at commit 51a52e5, and for the cells at the wiring bound at commit 6a424d3
   :header-rows: 1

   * - cell
     - area (µm²)
     - tt (%)
     - ss (%)
     - ff (%)
   * - res_1to1_w0p35
     - 107.1
     - -0.0001
     - -0.0001
     - -0.0001
   * - res_1to2_w0p35
     - 91.5
     - +0.0177
     - +0.0154
     - +0.0208
   * - res_1to4_w0p35
     - 118.5
     - +0.0206
     - +0.0173
     - +0.0252
   * - res_2to3_w0p35
     - 123.8
     - +0.0016
     - +0.0010
     - +0.0025
   * - res_1to1_w0p69
     - 168.6
     - -0.0010
     - -0.0009
     - -0.0012
   * - res_1to2_w0p69
     - 143.4
     - +0.0216
     - +0.0188
     - +0.0254
   * - res_1to4_w0p69
     - 188.5
     - +0.0032
     - +0.0021
     - +0.0047
   * - res_2to3_w0p69
     - 195.3
     - -0.0276
     - -0.0245
     - -0.0319
   * - res_1to1_w1p41
     - 344.5
     - -0.0024
     - -0.0021
     - -0.0028
   * - res_1to2_w1p41
     - 291.4
     - +0.0239
     - +0.0208
     - +0.0281
   * - res_1to4_w1p41
     - 390.2
     - +0.0171
     - +0.0142
     - +0.0211
   * - res_2to3_w1p41
     - 400.0
     - -0.0119
     - -0.0108
     - -0.0134
   * - res_1to1_w2p85
     - 526.9
     - +0.0000
     - +0.0000
     - +0.0000
   * - res_1to4_w5p73
     - 1572.0
     - +0.0757
     - +0.0652
     - +0.0900
   * - res_1to1_w0p35_l0p51
     - 73.4
     - +0.0000
     - +0.0000
     - +0.0000
   * - res_1to1_w0p69_l0p51
     - 92.0
     - +0.0000
     - +0.0000
     - +0.0000
   * - res_1to1_w1p41_l0p51
     - 131.4
     - +0.0000
     - +0.0000
     - +0.0000
   * - res_1to1_w2p85_l0p51
     - 210.2
     - +0.0000
     - +0.0000
     - +0.0000
   * - res_1to1_w5p73_l0p51
     - 367.8
     - +0.0000
     - +0.0000
     - +0.0000
   * - res_1to2_w1p41_min
     - 134.6
     - +0.2106
     - +0.1836
     - +0.2469
   * - res_1to2_w2p85_min
     - 252.4
     - +0.2110
     - +0.1837
     - +0.2478
   * - res_1to2_w5p73_min
     - 615.8
     - +0.2117
     - +0.1842
     - +0.2489
   * - res_2to3_w5p73_min
     - 609.0
     - +0.1242
     - +0.1079
     - +0.1461
   * - res_2to3_w5p73_min_ringless
     - 467.7
     - +0.1242
     - +0.1079
     - +0.1461
   * - res_ptat
     - 513.8
     - +0.0570
     - +0.0461
     - +0.0717

Every cell is clean in the kit's DRC and matches its schematic in LVS in
both runs. The ratios are exact to within the wiring, because every segment
is the same device. Of the sweep's cells the largest error is
res_1to4_w5p73, whose 5.73 µm segments are only 5 squares long, so the
jumpers' few ohms weigh most there. The five cells at 0.51 µm read zero
because their two resistors are wired alike, and the five at the wiring
bound read up to +0.2489 % at ff, as the bound puts them. The run at commit
6a424d3 gave every other cell the same figures as the run at commit
51a52e5. The rows other than those at 0.51 µm and at the bound are the same
as at commit 08163a1.

res_ptat read +0.0443 % at tt at commit 86d1ed5, before its taps. The
geometry is the same, but Magic's resistance extraction now gives each of
the four bottom junctions 53.6 Ω of wiring between its two segments, like
the top ones, where it gave 33.5 Ω when they carried no port. The 80 Ω
added to 631 kΩ is the 0.013 % rise. We read these values as the effective
resistance of each junction's extracted wiring, from the netlists that
``signoff extract`` wrote for res_ptat with and without taps.

One square short
----------------

The specification's fault, square_short, draws the first segment of
resistor A in res_1to1_w0p69 one square short, so A has 19 squares where the
schematic has 20 (−5 %). signoff's LVS fails it: ``XRA1 is res_xhigh_po
W=0.69 L=13.8 in the schematic and W=0.69 L=13.11 in the layout``. This was
the first run of the fault, and it shows that LVS compares resistor lengths
after merging series segments.

The same fault on the PTAT string, ptat_square_short, leaves res_ptat at 289
of 290 squares (−0.34 %). Before res_ptat had taps, LVS merged its ten
segments and passed the fault within its 1 % tolerance, so the fault stood
in signoff/pending as a 'tool:' row, with our own check as the stand-in.
The junction ports now keep the segments apart, so LVS compares each one
and fails the fault: ``XRA1 is res_xhigh_po W=0.69 L=20.01 in the schematic
and W=0.69 L=19.32 in the layout`` (−3.4 % on that segment). The 'tool:'
row is therefore closed and has left signoff/pending.

Our own length check is ``make resistor-lengths``. It runs ``signoff extract`` on
every resistor array, then check/resistor_lengths.tcl follows each
resistor's series chain in the extracted netlist from X1 to X2 and holds
every segment and every chain to the cell's l within 2.5 nm. It also
requires every port the cell has and no other, every port on a net of its
own, the dummies on VSS, and with a ring every body on VSS. With taps each
junction port G_k must sit on the net after unit k of its chain, and a port
on another junction, on an end or on no segment fails. It stays the
stand-in for any string of more than 100 squares without taps, whose
merged length LVS holds only to 1 %. No listed cell is such a string now.
The fault entry ptat_square_short_lengths, which planted the PTAT fault
under this command, was dropped with the 'tool:' row: ``signoff extract``
runs the LVS match first, so the command stopped on the LVS message above
before the check read a netlist, and the entry tested signoff rather than
the check. tests/resistor_lengths.test runs the check on small
netlists written for it, on a cut-down extraction of res_1to4_w0p69 and on
the whole extraction of res_ptat with its taps.

Hand check
----------

``make hand-check`` extracts res_ptat and simulates its resistor at tt,
27 °C, against the kit's equation for one segment, 2000 Ω·(l − 0.0592)/(w −
0.056) plus two heads of 188.2 Ω·µm/(w − 0.056 + 1.41 µm) with the heads'
temperature coefficient, ten times.

.. list-table:: Hand check, from ``make hand-check`` at commit 86d1ed5
   :header-rows: 1

   * - figure
     - kit equations
     - extracted, ngspice tt 27 °C
     - difference
     - held to 2 %
   * - res_ptat, A (10 x 20.01 um at w = 0.69 um)
     - 631.2 kOhm
     - 631.5 kOhm
     - +0.04 %
     - yes

The 0.04 % is the extracted wiring of the jumpers and ports. These figures
predate the taps. studies/hand_check.py now reads the ports of the extracted
subcircuit, puts A1 and A2 on the bench and leaves each junction tap on a
node of its own. At commit 08163a1 it gave 631.6 kΩ for the tapped res_ptat
against 631.2 kΩ from the kit's equations, +0.06 %.
