Capacitor array
===============

cap_array draws two matched capacitors as a grid of equal cap_mim_m3_1
units, from 2x2 to 4x4, with an optional ring of dummy units. Every unit is an
instance of the kit's Magic device generator
(``magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1``), so no kit geometry
is copied. The front end's hold capacitors, cap_hold, and their variant
without a tap ring, cap_hold_ringless, are cells of this generator.

Design
------

The pattern gives each unit's group as a capital letter, bottom row first,
and must hold exactly two letters. The units stand on a grid whose metal3
bottom plates abut in x (pitch w + 1.86 µm). Between rows is a routing
channel of 2.7 µm, so the row pitch is l + 3.1 µm. The bottom plates of all
rows, dummies included, are one net (BOT), joined by metal3 bridges across
every channel at each column edge and at the left edge. The channels carry
no other metal3, to keep the top-plate wiring off the bottom plate.

The top plates are routed in metal4 alone, so the two groups must never
cross. One group's fingers start from a spine on the left of the array and
the other group's from a spine on the right. Every channel holds two tracks,
1.0 µm apart and 0.35 µm from the plates. The upper track serves the row
above it and belongs to the left group, and the lower track serves the row
below and belongs to the right group. Each unit has one metal4 stub of the
same size into its group's track, down for the left group and up for the
right, so every row has at most one finger of each group and nothing
crosses.

A finger first runs from its spine to the furthest unit that it serves.
The routing then adds the same wiring capacitance per unit to both groups,
because any difference shows up directly in the ratio. The first cut, with
one finger per channel (``signoff run signoff/cap_array.toml`` at commit
2d52f4b), missed the specification's ±0.5 % on four of seven cells (down to
−1.56 % at ff), because one group carried one more finger than the other. The generator now estimates each group's wiring from the lengths
of its fingers and spines, weighted by what lies beside each piece of wire
(its own plates, the other group's plates, the other track, the guard ring).
It then extends the fingers of the group with less wiring per unit as dead
ends along their own tracks, and where they run out of track, adds dead-end
balance wires on free tracks beside the dummy rows or in an extra channel
outside them. The weights are a least-squares fit to Magic extractions of
170 random arrays and the seven listed cells (``make cap-weights``,
studies/cap_array/weights/fit.py, which also checks the balance on 85 fresh
arrays). The committed block is one round of the fit, at commit c450f8b.
Because the routing depends on the weights, a refit moves them. In the run of
``make cap-weights`` at commit afaf680 the block with dummies came back the
same to two decimals, and the block without dummies moved by up to 0.08 on its
terms per µm of wire, by 0.21 on the first-column term and by 0.09 on the
outer-row term. That run gives a bare finger 0.114 fF/µm with
dummies and 0.126 fF/µm without. Arrays without dummies whose small group is
sparse can run out of free track before they balance. In the same run 10 of
30 such arrays stayed unbalanced, between −0.45 % and +0.17 %, while all 55
arrays with dummies balanced to within ±0.05 %. The generator now refuses a
plan that it cannot balance (see Smallest unit and unbalanced plans). The cell records each
group's weighted wiring per unit, in µm of bare finger, in its ``routing``
property.

With ``dummies 1`` a ring of dummy units surrounds the core. Each dummy's
top plate is tied to its own bottom-plate strip in metal4, so LVS drops it.
A closed p-tap ring painted by the route primitive, 1 µm outside the spines
and the outer channels, carries the VSS pin. The cell also records each
group's unit count and centroid in its ``centroids`` property.

.. list-table:: Ports, in this order
   :header-rows: 1

   * - port
     - layer
     - description
   * - first group's letter
     - metal4
     - top plates of the first group, on its spine
   * - second group's letter
     - metal4
     - top plates of the second group, on its spine
   * - BOT
     - metal3
     - the shared bottom plate, on the left bridge of the lowest channel
   * - VSS
     - metal1
     - the guard ring and the substrate (only with ``ring 1``)

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - values
     - default
   * - rows, columns
     - integers from 2 to 4
     - required
   * - w, l
     - the unit's MIM width and length, on a 10 nm grid, from 4.5 µm with
       dummies or 11 µm without, to 30 µm
     - required
   * - pattern
     - one string of capital letters per row, bottom first, two letters in all
     - required
   * - dummies
     - 0 or 1
     - 1
   * - ring
     - 0 or 1, and 0 only with ``dummies 0``
     - 1
   * - name
     - a Magic cell name
     - cap_array_\ *rows*\ x\ *columns*

Sizes are held to 10 nm because the kit draws a unit about its centre on the
5 nm grid, so an odd number of 5 nm steps comes out 5 nm larger than asked
(w = 7.005 extracts as 7.01). Any other parameter or value is refused before
a cell is created, and tests/cap_array.test holds a case for each refusal.
Every refusal names the generator and the cell, which is the name key or
else the default of the array's size, and then the value
(``cap_array: cell cap_array_2x3: w must be at least 4.5 um with dummies 1,
got '4.49'``).

The schematic writer writes each group as one device with m equal to its
unit count, and the dummies as one device with both plates on BOT, from the
same cells/cap_array.txt and with no code shared with the generator. It
leaves VSS out of the subcircuit of an array with ``ring 0``. It refuses the
same rows, columns, sizes (the smallest unit included), patterns, dummies,
ring values and cell names as the generator, and the patterns that cannot
be balanced. For the balance it plans the routing as the generator does,
from its own copy of the geometry and the weights (schematic/balance.tcl),
which tests/cap_array.test holds equal to the generator's.
tests/cap_array.test runs both on each line of
tests/cases/cells_cap_limits.txt, which holds every limit, the value just
past it and two unbalanced patterns, and requires the same words after each
one's own prefix. A scratch comparison of 3,553 random arrays of 2x2 to
4x4, with and without dummies and from the smallest unit to 30 µm, on the
working tree that became commit de5a27e, found the writer and the generator
refusing the same 872 arrays in the same words. The script was not kept.

Smallest unit and unbalanced plans
----------------------------------

The balance can only add wire to the group with less wiring per unit. Where
the small group's units lie far apart, its spine and fingers carry more
wiring per unit than the free tracks can add to the other group, and the
plan stays unbalanced. The shortfall grows with the unit, so the error falls
only as about one over the unit's side. Two examples at 30 µm, measured as
below with ``--size 30 --unchecked`` and the pattern, on the working tree that became commit 51a52e5:

- two units in opposite corners of a 4x4 with dummies (``BBBA BBBB BBBB
  ABBB``) stay 73 µm of bare finger per unit apart and come to −0.443 %,
  at the row's edge once the fast corner is added,
- two units at opposite ends of a 4x4 without dummies (``BBAB BBBB BBBB
  BABB``) stay 91 µm apart and come to −0.693 %, outside the row.

The generator therefore refuses every plan whose groups still differ by
0.1 µm of bare finger per unit or more, and names the wiring of both:

.. code-block:: text

   cap_array: cell cap_unbalanced: pattern 'BBBA BBBB BBBB ABBB' cannot be balanced at w 20 l 20 with dummies 1, routing per unit A 131.9 um against B 81.8 um

Of the 1870 patterns of the search below, most of them sparse, it refuses
308 with dummies at 4.5 µm and 1295 without dummies at 11 µm. Without
dummies the outer channels hold the only free tracks, so a sparse small
group seldom balances there. The weights fit draws such arrays past the
refusal, and its validation counts them as unbalanced.

A balanced plan still carries the error of the fitted weights, which shrinks
more slowly than the unit's capacitance, so small units miss the row too.
The generator refuses a w or l under 4.5 µm with dummies and under 11 µm
without. We set these bounds with studies/cap_array/weights/bound.py, which
builds and extracts each pattern at w = l as the weights fit does and gives
the error of B per unit against A at the card's typical value. Its search
holds every pattern of the arrays of up to nine units (one of each pair that
swaps the letters) and every pattern of the 3x4, 4x3 and 4x4 arrays with up
to three units in the small group, 1870 in all, which is where the single
and sparse groups lie. Larger small groups of the big arrays are left out. A
sample of 240 of them, measured once at 2 µm with a scratch script before the
bound was set, came out within ±1.07 % where balanced, against +1.85 % for
the worst pattern of the search at that size.

.. list-table:: Hardest balanced pattern at each bound and just below it, at the card's typical value, from ``python3 studies/cap_array/weights/bound.py`` on the working tree that became commit 51a52e5
   :header-rows: 1

   * - options
     - patterns measured
     - hardest pattern
     - error (%)
   * - ``--size 4 --dummies 1 --unchecked --pattern 'ABB BAB'``
     - 1
     - ABB BAB
     - +0.515
   * - ``--size 4.5 --dummies 1``
     - 1562
     - ABB BAB
     - +0.393
   * - ``--size 10 --dummies 0 --unchecked --pattern 'ABBB BBBB BBBB ABBB'``
     - 1
     - ABBB BBBB BBBB ABBB
     - −0.486
   * - ``--size 11 --dummies 0``
     - 575
     - ABBB BBBB BBBB ABBB
     - −0.405

The hardest pattern with dummies is a 2x3 with the two units of the small
group on a diagonal at the left edge. Without dummies it puts both units of
the small group in the first column, where the first-column term of the
weights, fitted at 20 and 27 µm, carries most. The fast corner's smaller
unit raises these figures by 13 to 15 % (the limiting cells in the sign-off
run below), so 4 µm and 10 µm miss the row and 4.5 µm and 11 µm hold it. We
tried no finer step than 0.5 µm with dummies and 1 µm without. bound.py
cannot measure an array without its ring, because it counts VSS among the
ports. The limiting cells stand in the cell list and are signed off with the
others: cap_1to2_2x3_min (``ABB BAB`` at 4.5 µm), and cap_1to7_4x4_min and
cap_1to7_4x4_min_ringless (the hardest pattern without dummies with its
letters swapped, at 11 µm, with and without the ring).

Sign-off runs of a scratch copy of the tree, which were not kept, covered
the eight worst patterns at each bound with their letters swapped, both
rings without dummies, units of the smallest side by 30 µm each way, and
larger units. All held the row, the worst at +0.461 % at ff, on the pattern
of cap_1to7_4x4_min. Scratch extractions of the 285 patterns that balance
only at sizes above a bound (5 to 30 µm) stayed within ±0.2 % at the card's
typical value.

Array without its ring
----------------------

With ``ring 0`` the p-tap ring and the VSS pin are left out, and nothing
else changes. The units, bridges, stubs, fingers and spines are the same as
with the ring, and so is the routing plan. The cell's own paint is then
metal3 and metal4, and the kit's unit cells add via3 and the MiM layers
(mimcap and mimcapcontact in Magic). tests/cap_array.test lists the painted
layers of the built cap_hold_ringless, subcells included, and fails on any
other layer. An array without its ring must be drawn without dummies. A ring
of dummies would only cost area where the array stands over other circuits,
and no such cell has been built or signed off, so the generator and the
schematic writer refuse it.

.. list-table:: Ports of an array with ``ring 0``, in this order
   :header-rows: 1

   * - port
     - layer
     - description
   * - first group's letter
     - metal4
     - top plates of the first group, on its spine
   * - second group's letter
     - metal4
     - top plates of the second group, on its spine
   * - BOT
     - metal3
     - the shared bottom plate, on the left bridge of the lowest channel

The variant was drawn so that the front end could stand its hold capacitors
over the MOS rows, with every wire below on metal2 or lower and BOT tied to
VSS (design review finding L4). It has no substrate contact of its own, so
signoff's extraction ties the substrate under it to ground. In the sign-off
run of the results below, cap_hold_ringless covers 7354.5 µm² against
cap_hold's 8074.1 µm², 719.6 µm² (8.9 %) less.

The metal3 plates shield only the units. The three routing channels of
2.7 µm and the two spines carry the top-plate wiring in metal4 over no
metal3 apart from the bridges, so a wire below a channel or a spine is not
shielded from VBE and VBE8.

Over other circuits the array is held by the capm rules of the SKY130
periphery rules (section capm). Only part of them is checked by the decks
that signoff runs, Magic's rules and the kit's KLayout manufacturing deck.

- capm.10: capm must not straddle nwell, diff, tap, poly, li1 or met1, so
  no edge of such a shape may cross the capm outline of a unit (27 by 27 µm
  in cap_hold_ringless). Neither deck that signoff runs checks it. The kit's
  older KLayout deck, which signoff does not run, flags every edge of those
  layers inside a capm, which would leave only metal2 and whole-covering
  layers such as a shared n-well under a unit.
- capm.8: no via1 under or near a capm (0.14 µm in the older deck, not
  checked by signoff). Magic's rules hold via2 0.1 µm from a capm under the
  same name.
- capm.11 and capm.2b: other metal3 keeps 1.34 µm from a capm (Magic) and
  1.2 µm from the bottom plate (KLayout), so a parent's own metal3 stays off
  the array.

No rule in either deck relates metal3 or metal4 to MOS devices, and signoff
runs the density rules only on a finished tile.

Front-end floorplan
~~~~~~~~~~~~~~~~~~~

We keep the hold capacitors beside the devices. Every MOS row, the PNP
array and the resistor string are full of diffusion, poly, li1 and metal1
edges, so by capm.10 no 27 µm unit can stand over them, and metal2 wiring
alone is the only circuit that may run under a unit. The overlap would also
rest on a rule that no deck of the sign-off checks. Side by side costs the
whole capacitor area. The cells of the front end add up to 10,472 µm²
without the hold capacitors (mirror_p_cascode_24_24_6 6066.5,
pair_n_abba_split 880.7, pnp_array_n8 1280.3, res_ptat 513.8 and the single
devices 1730.3 µm², from the cells built at commit 08163a1), and to
17,826 µm² with cap_hold_ringless or 18,546 µm² with cap_hold. The
review's side-by-side estimate of about 24,400 µm² with routing is 19 %
under the specification's 30,000 µm², against about 16,000 µm² with the
overlap, so the decision costs about 8,400 µm² of the margin. The front end
can use cap_hold_ringless beside cells whose own tap rings tie the
substrate, which saves its ring's 719.6 µm², and can run metal2 wiring
under its units.

Results
-------

The ratio bench (build/bench/cap_array_ratio.sp, written by
benches/cap_array/ratio.tcl from the cell list) holds two copies of each
extracted array. In each copy one group's top plate is driven with 1 V at
1 MHz and every other port is held at ground, so the current gives that
group's capacitance to everything, wiring included. It prints
100·((C_B/n_B)/(C_A/n_A) − 1). The specification's row is ±0.5 %.

.. list-table:: Ratio error after extraction, from ``signoff run signoff/cap_array.toml`` at commit 51a52e5
   :header-rows: 1

   * - cell
     - area (µm²)
     - tt (%)
     - ss (%)
     - ff (%)
   * - cap_1to3_2x2
     - 8727.2
     - -0.0102
     - -0.0091
     - -0.0115
   * - cap_1to8_3x3
     - 13744.7
     - +0.0057
     - +0.0051
     - +0.0064
   * - cap_1to3_4x4
     - 19148.1
     - +0.0004
     - +0.0004
     - +0.0005
   * - cap_1to15_4x4
     - 19890.1
     - +0.0057
     - +0.0051
     - +0.0064
   * - cap_1to2_3x4
     - 16344.9
     - +0.0018
     - +0.0016
     - +0.0020
   * - cap_1to1_2x4
     - 4114.3
     - -0.0010
     - -0.0009
     - -0.0011
   * - cap_hold
     - 8074.1
     - +0.0005
     - +0.0005
     - +0.0006
   * - cap_hold_ringless
     - 7354.5
     - +0.0041
     - +0.0037
     - +0.0046
   * - cap_1to2_2x3_min
     - 1185.3
     - +0.3935
     - +0.3440
     - +0.4524
   * - cap_1to7_4x4_min
     - 3608.5
     - +0.4069
     - +0.3612
     - +0.4614
   * - cap_1to7_4x4_min_ringless
     - 3167.6
     - +0.3746
     - +0.3325
     - +0.4247

Every cell is clean in the kit's DRC and matches its schematic in LVS in the
same run. The last three rows are the limiting cells of the smallest unit,
which come within 0.04 % of the row at ff. The hold capacitors of the front end are drawn without dummies to
save area. The routing weights were not refitted for ``ring 0``. The outer
term was fitted beside the ring, but in cap_hold's pattern the two groups
run nearly the same length of wire in the outer channels, so the term
almost cancels, and cap_hold_ringless stays within ±0.005 % at every
corner.

The fault unit_moved wires the bottom-row, third-column unit of cap_hold to
the other group. signoff's LVS fails it on the merged group sizes: ``XCA is
cap_mim_m3_1 area=2916 in the schematic and area=2187 in the layout``.

Hand check
----------

``make hand-check`` extracts cap_hold and simulates group A at tt, 27 °C,
against the kit's card, 2 fF/µm²·(w + 0.15 µm)·(l + 0.15 µm) per unit. The
card's 0.15 µm growth of each side is its perimeter term.

.. list-table:: Hand check, from ``make hand-check`` at commit 86d1ed5
   :header-rows: 1

   * - figure
     - kit equations
     - extracted, ngspice tt 27 °C
     - difference
     - held to 2 %
   * - cap_hold, A (4 units of 27 x 27 um), devices
     - 5.897 pF
     - 5.897 pF
     - +0.00 %
     - yes
   * - cap_hold, A, devices and extracted wiring
     - 5.897 pF
     - 6.198 pF
     - +5.10 %
     - no

The devices match the card. The extracted wiring adds 5.1 %, and nearly all
of it is not ours. Magic extracts 64.3 fF of metal4-to-metal3 capacitance
beside the device on a lone kit unit of 27 x 27 µm, with no wiring of ours at
all (4.4 % of its 1.474 pF, from studies/cap_array/lone_unit.tcl). The
array's own wiring, balance wires included, is the remaining 0.7 %.
Every unit carries the same term, so ratios do not see it, but an absolute
capacitance read from signoff's netlists is about 5 % above the card. The
design review records this.
