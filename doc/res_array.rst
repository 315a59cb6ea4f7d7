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
     - the segment's length, at least 0.5 µm, on the 5 nm grid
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
   * - name
     - a Magic cell name
     - res_array

Any other parameter or value is refused before a cell is created, and
tests/res_array.test holds a case for each refusal next to the accepted value
at the limit. The schematic writer (schematic/primitives.tcl) writes each
resistor as its units in series and each dummy with both ends and its body on
VSS, from the same cells/res_array.txt and with no code shared with the
generator.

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

.. list-table:: Ratio error after extraction, from ``signoff run signoff/res_array.toml`` at commit 86d1ed5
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
   * - res_ptat
     - 513.8
     - +0.0443
     - +0.0351
     - +0.0568

Every cell is clean in the kit's DRC and matches its schematic in LVS in the
same run. The ratios are exact to within the wiring, because every segment is
the same device. The largest error is res_1to4_w5p73, whose 5.73 µm segments
are only 5 squares long, so the jumpers' few ohms weigh most there.

One square short
----------------

The specification's fault, square_short, draws the first segment of
resistor A in res_1to1_w0p69 one square short, so A has 19 squares where the
schematic has 20 (−5 %). signoff's LVS fails it: ``XRA1 is res_xhigh_po
W=0.69 L=13.8 in the schematic and W=0.69 L=13.11 in the layout``. This was
the first run of the fault, and it shows that LVS compares resistor lengths
after merging series segments.

The same fault on the PTAT string, ptat_square_short, leaves res_ptat at 289
of 290 squares (−0.34 %). LVS passes it, because the merged lengths agree
within its 1 % tolerance, so the fault entry fails and stands in
signoff/pending as a 'tool:' row. The stand-in is our own check,
``make resistor-lengths``. It runs ``signoff extract`` on every resistor
array, then check/resistor_lengths.tcl follows each resistor's series chain
in the extracted netlist from X1 to X2 and holds every segment and every
chain to the cell's l within 2.5 nm. It also requires every port on a net of
its own, the dummies on VSS, and with a ring every body on VSS. The fault
entry ptat_square_short_lengths plants the same patch and expects the check
to print ``A is 199.410 um long, not 200.100``, which follows ``res_ptat
FAIL: a segment is 19.32 um long, not 20.01``.
tests/resistor_lengths.test runs the check on small netlists written for it
and on a cut-down extraction of res_1to4_w0p69.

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

The 0.04 % is the extracted wiring of the jumpers and ports.
