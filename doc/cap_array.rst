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
The routing then gives both groups the same wiring capacitance into BOT per
unit. That is the capacitance that a circuit using BOT as the common node of
the ratio sees (a switched-capacitor gain, a charge-redistribution divider):
a step on one group's top plate puts onto BOT the charge of the group's units
and of its wiring's capacitance into BOT, while the wiring's capacitance to
VSS and to the other group never reaches BOT. The generator estimates each
group's wiring capacitance into BOT, in fF, from the lengths of its fingers
and spines, weighted by what lies beside each piece of wire: its own group's
top plates, the other group's or a dummy's (whose top plate is BOT), the
plates across a free track, the other track, the guard ring, and the metal3
bridges of the bottom plate that a finger crosses. A finger beside the other
group's plates also shades their fringe into BOT, which is charged to that
group, and a spine beside a channel has no plate beside it. Without dummies
the units of the first column have no neighbour's bottom-plate strip on
their left and those of the outer rows no wire beyond them, and each carries
a term per µm of its side. The generator then extends the fingers of the
group with less wiring per unit as dead ends along their own tracks, and
where they run out of track, adds dead-end balance wires on free tracks
beside the dummy rows or in an extra channel outside them.

The weights are a least-squares fit to Magic extractions of random arrays
and of the listed cells with a ring, every extracted capacitor between a
group's top plate and BOT summed (``make cap-weights``,
studies/cap_array/weights/fit.py). The fit draws 250 arrays, at 4.5, 10 and
20 µm with dummies and at 11, 20 and 27 µm without, and then checks the
balance on 120 fresh arrays. Because the routing depends on the weights, a
refit moves them, and the committed block is the output of one round. With
it a bare finger comes to 0.100 fF/µm into BOT with dummies and
0.013 fF/µm without, a µm of finger over a bridge adds 0.20 and 0.33 fF,
and a µm of finger beside a dummy's top plate adds 0.032 fF, so much of the
wiring's capacitance into BOT lies at the bridges and the dummies. The run
of ``make cap-weights`` on the working tree that became commit e3392c1 routes
with the committed block. Its next round moves no term by more than
0.0035 fF/µm apart from the spine beside a channel (0.014 fF/µm with
dummies, 0.009 without), and it gives the validation below. The validation
draws every array past the generator's refusal and counts the generator's
own decision on it.

.. list-table:: Validation of the weights on fresh arrays, error of B per unit against A at the card's typical value, from the same run of ``make cap-weights``
   :header-rows: 1

   * - w = l (µm)
     - dummies
     - arrays
     - accepted
     - worst accepted (%)
     - median (%)
   * - 4.5
     - 1
     - 20
     - 20
     - −0.244
     - 0.070
   * - 10
     - 1
     - 15
     - 15
     - +0.043
     - 0.013
   * - 20
     - 1
     - 30
     - 30
     - −0.026
     - 0.011
   * - 27
     - 1
     - 10
     - 10
     - −0.012
     - 0.005
   * - 11
     - 0
     - 15
     - 15
     - −0.093
     - 0.028
   * - 20
     - 0
     - 20
     - 20
     - −0.052
     - 0.004
   * - 27
     - 0
     - 10
     - 10
     - −0.060
     - 0.004

The generator accepts all 120 arrays. Without dummies some of them keep a
difference between the groups that the balance cannot take out, within the
limit given under Smallest unit and unbalanced plans, and these give the
worst figures at 20 and 27 µm without dummies. The generator refuses a plan
whose groups stay further apart than that limit. The cell records each group's weighted
wiring capacitance into BOT per unit, in fF, in its ``routing`` property.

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
ring values and cell names as the generator, and the plans that the balance
leaves too far apart. For the balance it plans the routing as the generator
does, from its own copy of the geometry, the weights, the card's unit and
the limits (schematic/balance.tcl), which tests/cap_array.test holds equal
to the generator's. tests/cap_array.test runs both on each line of
tests/cases/cells_cap_limits.txt, which holds every limit, the value just
past it, five common-centroid patterns that must be accepted and two
unbalanced patterns, and requires the same words after each one's own
prefix. A scratch comparison of the balance alone on the 1870 patterns of
the search below, on the working tree that became commit e3392c1, found the
writer and the generator refusing the same arrays in the same words at
4.5 µm (41), 20 µm (18) and 30 µm (6) with dummies and at 11 µm (130),
20 µm (1) and 30 µm (none) without. The script was not kept.

Smallest unit and unbalanced plans
----------------------------------

The balance can only add wire to the group with less wiring per unit, and
where the free tracks run out it leaves the groups apart. Where the small
group's units lie far apart, its spine and fingers carry more wiring per
unit than the free tracks can add to the other group. Without dummies the
outer channels hold the only free tracks, and a bare finger there adds only
0.013 fF/µm into BOT, so even a common-centroid pattern can end a fraction
of a fF per unit apart: ``ABAB BABA ABAB BABA`` at 11 µm stays 0.250 fF per
unit apart.

The ratio error that such a difference makes is about the difference over
the unit's own capacitance, which the generator takes from the card at the
typical corner, 2 fF/µm²·(w + 0.15 µm)·(l + 0.15 µm). The difference in fF
falls only in proportion to the unit's side, while the unit falls with its
area, so the same plan comes nearer the row at a smaller unit. The generator
and the schematic writer therefore hold each plan's difference against its
unit. They refuse a plan whose groups differ by 0.05 % of the unit or more
with dummies, or by 0.25 % or more without, and name the wiring of both:

.. code-block:: text

   cap_array: cell cap_unbalanced: pattern 'BBBA BBBB BBBB ABBB' cannot be balanced at w 20 l 20 with dummies 1, routing per unit A 8.70 fF against B 7.25 fF, 0.178 % of the unit against the limit of 0.05 %

A plan's error into BOT is the difference's share of the unit plus the
error of the fitted weights, which is largest at the smallest unit allowed
(below). Each limit leaves room for that error:

- With dummies the hardest pattern at 4.5 µm comes to +0.337 % at tt and
  +0.389 % at ff. A difference at the limit adds about 0.06 % at ff, so an
  accepted plan stays within about 0.45 %.
- Without dummies the weights' error at 11 µm is −0.097 % on the hardest
  pattern that balances, and no accepted pattern of the search at 11 µm has
  a larger error once its difference's share of the unit is taken out. With
  a difference at the limit an accepted plan stays within about
  (0.097 + 0.25) × 1.15 = 0.40 % at ff.

The limit with dummies is set at the 4.5 µm unit and holds at every size.
Larger arrays with dummies are therefore refused some plans that would hold
the row (the last two rows below).

.. list-table:: Examples of the rule, from ``python3 studies/cap_array/weights/bound.py --size S --dummies D`` with the patterns (``--unchecked`` in the runs that hold a refused pattern) on the working tree that became commit e3392c1; error into BOT of B per unit against A at the card's typical value
   :header-rows: 1

   * - pattern
     - w = l (µm)
     - dummies
     - apart (fF per unit)
     - of the unit (%)
     - decision
     - error (%)
   * - ABAB BABA ABAB BABA
     - 11
     - 0
     - 0.250
     - 0.101
     - accepted
     - +0.087
   * - ABBA BAAB BAAB ABBA
     - 11
     - 0
     - 0.250
     - 0.101
     - accepted
     - −0.087
   * - AB BA AB BA
     - 11
     - 0
     - 0.512
     - 0.206
     - accepted
     - +0.178
   * - BBBA BBBB BBBB BBBA
     - 11
     - 0
     - 1.204
     - 0.484
     - refused
     - −0.525
   * - ABAB BABA ABAB BABA
     - 30
     - 0
     - 0.553
     - 0.030
     - accepted
     - +0.032
   * - BBAB BBBB BBBB BABB
     - 30
     - 0
     - 1.520
     - 0.084
     - accepted
     - −0.079
   * - AAA BAB AAA
     - 20
     - 1
     - 0.328
     - 0.040
     - accepted
     - −0.064
   * - BBBA BBBB BBBB ABBB
     - 20
     - 1
     - 1.446
     - 0.178
     - refused
     - −0.200
   * - BBBA BBBB BBBB ABBB
     - 30
     - 1
     - 2.137
     - 0.118
     - refused
     - −0.134

Refusals come from small groups spread far apart, whose spines and fingers
the free tracks cannot match: the refused pattern without dummies above puts
its two units of A at the ends of the last column. Of the 1870 patterns of
the search below, bound.py's decision step finds the generator refusing 41
with dummies at 4.5 µm and 130 without dummies at 11 µm. In none of them
does the small group hold more than a third of the units (a scratch listing
of the plans' residuals on the same tree, not kept), but the search holds
no 4x4 pattern with more than three units in the small group, so it does not
show that larger groups are never refused. The weights fit draws refused
arrays past the refusal.

The generator refuses a w or l under 4.5 µm with dummies and under 11 µm
without. studies/cap_array/weights/bound.py builds and extracts each pattern
at w = l as the weights fit does and gives the error of the capacitance
into BOT of B per unit against A at the card's typical value. Its search
holds every pattern of the arrays of up to nine units (one of each pair that
swaps the letters) and every pattern of the 3x4, 4x3 and 4x4 arrays with up
to three units in the small group, 1870 in all, which is where the single
and sparse groups lie. Larger small groups of the big arrays are left out.
The search is not held out from the fit: the fit's 60 random arrays at
4.5 µm hold some of its patterns, among them the hardest one below.

.. list-table:: Hardest accepted pattern at each bound and below it, error into BOT at the card's typical value, from ``python3 studies/cap_array/weights/bound.py`` on the working tree that became commit e3392c1
   :header-rows: 1

   * - options
     - patterns measured
     - hardest pattern
     - error (%)
   * - ``--size 4 --dummies 1 --unchecked --pattern 'BB BB AA BB'``
     - 1
     - BB BB AA BB
     - +0.407
   * - ``--size 4.5 --dummies 1``
     - 1829
     - BB BB AA BB
     - +0.337
   * - ``--size 10 --dummies 0 --unchecked --pattern 'BBAB BBBB BBAB' --pattern 'AB BB BB'``
     - 2
     - BBAB BBBB BBAB
     - −0.307
   * - ``--size 11 --dummies 0``
     - 1740
     - BBAB BBBB BBAB
     - −0.274

The hardest pattern with dummies is a 4x2 whose small group is the two units
of its third row, and the next ones put one or two units of the small group
in the last column. Its plan balances, and the fit leaves its largest errors
on such arrays at 4.5 µm; we did not find the term that would take them out.
Without dummies the hardest accepted pattern, ``BBAB BBBB BBAB``, is a plan
left 0.618 fF per unit apart, 0.249 % of the unit and just inside the limit.
Of the patterns that balance without dummies, ``AB BB BB`` is the hardest,
at −0.097 % at 11 µm and −0.120 % at 10 µm. bound.py adds the extracted
capacitors into BOT to the card's unit, and the ratio bench simulates the
extracted netlist in ngspice. For cap_1to3_4x2_min and cap_1to5_3x2_min (the
patterns ``BB BB AA BB`` and ``AB BB BB``) the two agree at tt, +0.337 %
against +0.3367 % and −0.097 % against −0.0971 % (results below). The fast
corner's smaller unit raises these figures by about 15 % (the limiting cells
in the sign-off run below), so ``BBAB BBBB BBAB`` at 11 µm would come to
about −0.32 % at ff. It is not a cell of the list and has not been signed
off. The bounds were set when the weights were fitted on each group's
whole-port capacitance, and they are kept: at 4 µm the hardest pattern
would come to about +0.47 % at ff by that rise, too near the row to drop
the bound with dummies, and a smaller bound without dummies would be a new
size that no cell of the library needs. bound.py cannot measure an array
without its ring, because it counts VSS among the ports. The limiting cells
stand in the cell list and are signed off with the others:
cap_1to3_4x2_min (the hardest pattern at 4.5 µm with dummies),
cap_1to5_3x2_min (the hardest pattern that balances at 11 µm without
dummies), cap_1to2_2x3_min (``ABB BAB`` at 4.5 µm) and cap_1to7_4x4_min with
cap_1to7_4x4_min_ringless (``BAAA AAAA AAAA BAAA`` at 11 µm, with and
without the ring), which were the hardest patterns of the earlier fit.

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
1 MHz and every other port, BOT among them, is held at ground by a source.
The current of BOT's source gives the capacitance from the driven group's
top plate into BOT, and the bench prints its error
100·((C_B/n_B)/(C_A/n_A) − 1) as error_pct, against the specification's
row of ±0.5 %. It prints beside it, as whole_port_error_pct, the same error
of the driven source's current, which is the group's capacitance to every
other port. The routing does not balance that figure, and it is not a row:
it is the load that a driver of a top plate sees. The wiring to VSS and to
the other group moves it from the capacitance into BOT, most on the arrays
without dummies whose small group lies at the edge, by up to 2.2 %.

.. list-table:: Ratio error after extraction, from ``signoff run signoff/cap_array.toml`` on the working tree that became commit 47232c9
   :header-rows: 1

   * - cell
     - area (µm²)
     - tt (%)
     - ss (%)
     - ff (%)
     - whole port, ff (%)
   * - cap_1to3_2x2
     - 8727.2
     - +0.0076
     - +0.0068
     - +0.0085
     - +0.0079
   * - cap_1to8_3x3
     - 13433
     - +0.0133
     - +0.0119
     - +0.0150
     - −0.5107
   * - cap_1to3_4x4
     - 19148
     - +0.0064
     - +0.0058
     - +0.0073
     - −0.3097
   * - cap_1to15_4x4
     - 19148
     - +0.0079
     - +0.0071
     - +0.0089
     - −0.5504
   * - cap_1to2_3x4
     - 15974
     - −0.0004
     - −0.0004
     - −0.0005
     - −0.3163
   * - cap_1to1_2x4
     - 4114.3
     - +0.0193
     - +0.0171
     - +0.0219
     - +0.0104
   * - cap_hold
     - 8074.1
     - +0.0031
     - +0.0028
     - +0.0035
     - −0.0569
   * - cap_hold_ringless
     - 7354.5
     - +0.0031
     - +0.0028
     - +0.0035
     - −0.0502
   * - cap_1to2_2x3_min
     - 1185.3
     - +0.0974
     - +0.0850
     - +0.1124
     - −0.6266
   * - cap_1to7_4x4_min
     - 3608.5
     - +0.0497
     - +0.0441
     - +0.0564
     - +2.1814
   * - cap_1to7_4x4_min_ringless
     - 3167.6
     - +0.0497
     - +0.0441
     - +0.0564
     - +2.0501
   * - cap_1to3_4x2_min
     - 1468.8
     - +0.3367
     - +0.2932
     - +0.3891
     - −0.1378
   * - cap_1to5_3x2_min
     - 1548.9
     - −0.0971
     - −0.0862
     - −0.1102
     - −2.1624

Every cell is clean in the kit's DRC and matches its schematic in LVS in the
same run. The last five rows are the limiting cells of the smallest units;
the nearest to the row, cap_1to3_4x2_min, comes to +0.3891 % at ff. The hold
capacitors of the front end are drawn without dummies to save area. The
routing weights were not fitted for ``ring 0``: the fit leaves arrays
without their ring out, because it holds a term for wire beside the ring.
cap_hold_ringless is routed as cap_hold is and comes to the same figures.

The fault unit_moved wires the bottom-row, third-column unit of cap_hold to
the other group. signoff's LVS fails it on the merged group sizes: ``XCA is
cap_mim_m3_1 area=2916 in the schematic and area=2187 in the layout``.

Hand check
----------

``make hand-check`` extracts cap_hold and simulates group A at tt, 27 °C
(the current of the source that drives A, with every other port at
ground), against the kit's card, 2 fF/µm²·(w + 0.15 µm)·(l + 0.15 µm) per unit. The
card's 0.15 µm growth of each side is its perimeter term.

.. list-table:: Hand check, from ``make hand-check`` on the working tree that became commit 47232c9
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
     - 6.202 pF
     - +5.17 %
     - no

The devices match the card. The extracted wiring adds 5.2 %, and nearly all
of it is not ours. Magic extracts 64.3 fF of metal4-to-metal3 capacitance
beside the device on a lone kit unit of 27 x 27 µm, with no wiring of ours at
all (4.4 % of its 1.474 pF, from studies/cap_array/lone_unit.tcl). The
array's own wiring, balance wires included, is the remaining 0.8 %.
Every unit carries the same term, so ratios do not see it, but an absolute
capacitance read from signoff's netlists is about 5 % above the card. The
design review records this.
