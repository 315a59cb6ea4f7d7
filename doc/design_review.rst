Design review
=============

The plan went through a design review before any design work, by reviewers
who had only the specification and the plan. They worked concrete cases by hand and with short
ngspice runs on stand-in sizes, so none of their figures is post-layout. Each
fault they could show is listed below with its fix and the test or run that
covers it. A second reading of the plan and the specification later added the
ADC-load case (row 10), the work on the front end's schematic added rows 11
and 12, the work on the capacitor arrays rows 13 and 14, and the work on
the mirrors row 15. The front-end layout part of the plan had a review of
its own before it was drawn, whose findings are rows L1 to L4, and the work
on the front end's cells added rows 16 and 17. A trial of the library with
cells that the project does not build, and with bad parameters, added rows
18 to 21, and the CACE datasheet rows 22 and 23. A review of the parts
added after the front end was signed off (the skewed corners, the duty
cycle, the datasheet's Tcl runner and the release) gave rows C1 to C5, each
listed here once its issue closes it. A review of the extracted front end
and a second trial of the library's cells at the edges of their parameters
gave rows 24 to 29. The front end's
figures in rows 1 to 12 are from ``signoff run signoff/tsense.toml`` at
commit 9f04f17, on the schematic. The same rows are met after extraction of
the layout at commit a8fe38f (doc/tsense.rst, Results after extraction). No
limit of the specification was eased for any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 26 24 10

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - covered yet
   * - 1
     - At the ngspice default reltol of 1e-3 a 0.6 V emitter is solved to about
       0.6 mV. One ff sweep point of ΔVBE settled 0.3 mV low, which moved the
       slope figure from +0.96 % to +3.26 % (row ±3 %) and the supply shift from
       0.2 °C to 1.1 °C (row 0.5 °C).
     - high
     - Every sign-off configuration sets reltol = 1e-5 and vntol = 1e-8.
     - The dvbe bench at ff at the configured and at ten times tighter
       tolerances, in doc/pnp_array_tolerance.rst, and the front end's temp
       and supply benches the same way, in doc/tsense_tolerance.rst.
     - Yes, on the schematic.
   * - 2
     - The supply budget held ΔVBE only, but the readout also reads VBE
       (−0.25 °C per mV). With a 40/4 µm PMOS mirror at 130 nA and 25 °C the
       mirror diode takes 0.92 V, which leaves the NMOS of that branch about
       50 mV of VDS at 1.6 V. The branch current falls 8.6 % and the reading
       moves 0.61 °C at ss (row 0.5 °C).
     - high
     - Every core device keeps at least 0.15 V of VDS at 1.6 V, ss, 25 °C
       (0 °C for the stretch row). A wide mirror (W/L about 20 or more), a
       wide NMOS pair, and a headroom table and both supply terms printed by
       the sizing script. The fallback is an amplifier loop, which gets a
       review of its own before it is drawn.
     - The sizing script's headroom table (M2 keeps 0.17 V at 0 °C), held
       to the op bench within 15 mV by tests/test_sizing.py, and the supply
       bench at tt, ss and ff, 25, 37 and 45 °C (at most 0.102 °C).
     - Yes, on the schematic.
   * - 3
     - Hold capacitors of 2.5 pF were sized without the √2 of two outputs and
       without the 3σ factor. Through the readout that is 0.47 °C at 3σ against
       a 0.33 °C target, and no bench measured noise.
     - medium
     - At least 5 pF on each output, sized from the readout's sensitivities.
       A noise bench and a resolution row (3σ ≤ 1 °C).
     - noise.resolution_c at every corner (0.36 to 0.39 °C against 0.30 °C
       of kT/C alone), and the noise deck run on an RC stand-in, which matches
       kT/C within 0.04 % in tests/test_figures.py.
     - Yes, on the schematic.
   * - 4
     - Each kit PNP cell has its own closed collector ring, and at the array
       pitch these abut into a closed grid. A check on flattened geometry
       passes with the guard ring deleted, and a ring broken at one point is
       still one net, so an extraction cannot see the gap either.
     - medium
     - The geometry check reads only the tap painted in the array's own top
       cell. It must be one piece, lie outside every device cell and cut all
       of them off from the outside.
     - tests/geometry.test on every built array: clean cells pass, and ring
       erased, side gap, corner gap, units swapped, missing and garbled files
       fail. Faults ring_dropped, ring_side_gap, ring_corner_gap and
       unit_swapped in signoff/pnp_array.toml.
     - Yes.
   * - 5
     - signoff's LVS merges series resistors and compares within 1 %. One
       square short in the 185-square PTAT string is −0.54 %, so that fault
       would pass LVS.
     - medium
     - The resistor-array fault is planted on a string of at most 50 squares.
       The PTAT-string case stays as a 'tool:' pending row with a stand-in
       check of the extracted length, after a 20-square run shows whether
       resistor lengths are compared at all.
     - signoff run signoff/res_array.toml with the faults. The sized PTAT
       string is 10 segments of 29 squares, so one square short is −0.34 %.
       The 20-square run (square_short, res_1to1_w0p69) fails LVS on the
       merged length, 13.11 µm against 13.8 µm, so lengths are compared.
       ptat_square_short passes LVS and stands as a 'tool:' row, and
       ptat_square_short_lengths fails the stand-in, ``make
       resistor-lengths``.
     - Yes, in the resistor arrays.
   * - 6
     - A dead core could pass. With the start-up removed at ss, 25 °C, the
       measured and the reference transients both stay dead, so the settling
       figure compares two dead runs. op.idd_na is also met by a dead core.
     - medium
     - The settling reference is the live operating point, found with
       nodesets and checked to carry at least half the sized current. A row of
       the project's own (live) holds the branch current at no less than half
       the sized value, because signoff's goals see only the rows' figures.
     - The start-up fault fails settle_vbe (100 %), and the clean design
       passes it and the row live at every corner.
     - Yes, on the schematic.
   * - 7
     - R was planned as squares times sheet resistance. The kit's model has
       l − 0.059 µm, w − 0.056 µm, head resistance and a crowding term, so
       185 squares are 403 kΩ at w = 0.69 µm and 477 kΩ at 0.35 µm, not 370 kΩ.
       ngspice also drops the resistor's temperature coefficient.
     - low
     - The sizing script uses the kit's equations and the simulated
       coefficient, and states the silicon coefficient apart. The design note
       carries a second run with the card's coefficient.
     - A unit test of the sizing script's R against a one-resistor ngspice run
       at 25 and 45 °C within 1 % (it agrees within 0.003 %), and the study in
       doc/tsense_resistor_tc.rst, where the card's coefficient moves the trim
       error to about +0.2 °C with the committed coefficients, and to at most
       +0.36 °C over the trim row's 40 samples at each corner (make
       resistor-tc at commit 51a52e5).
     - Yes, on the schematic.
   * - 8
     - A 3σ ΔVBE offset target of 0.18 mV lies below the PNPs' own floor of
       about 0.23 mV, and the mirror adds 2 to 3 mV at 50 µm² a device.
     - low
     - The stretch target is 3σ ≤ 1.0 mV, which needs about 340 µm² per mirror
       device. The trim row does not depend on it.
     - temp.dvbe_mv over 40 samples at tt: 3σ = 0.92 mV with 480 µm² per
       mirror device, which the sizing script chose from a mismatch run.
     - Yes, on the schematic.
   * - 9
     - At 4 s per ngspice start, 302 front-end runs alone would take 21
       minutes of CI.
     - medium
     - Partly refuted, because signoff loads the models directly and a small
       deck ran in 0.24 s. One temperature deck still serves four rows, and CI
       is held to 30 minutes on 2 cores.
     - .ci/run timed on this machine, with each configuration's time in the
       README.
     - PNP arrays and the front end's schematic. Grows with each
       configuration.
   * - 10
     - The ADC's sampling capacitor upsets the held outputs. With VBE settled
       at 0.60 V on 5 pF, a discharged 1 pF sampler pulls it down by 100 mV,
       about 25 °C of reading, and below VBE8, so the loop current falls and
       must regenerate. A sampler charged to VBE and then switched to VBE8
       lifts VBE8 by about 9 mV, again about 25 °C. Every bench runs unloaded.
     - high
     - The front end's description must state the largest sampling
       capacitance, the input leakage and the shortest acquisition time with
       EN high. A transient bench switches that load onto each output, with a
       goal on the recovered reading.
     - The adc bench: a 1 pF sampler, 20 pA of leakage and 100 µs on each
       output, either output first, held by the row adc_load to 0.1 °C; it
       gives at most 0.018 °C.
     - Yes, on the schematic.
   * - 11
     - Work on the front end: the temp and supply benches settled now and
       then on false solutions, with the PTAT string at gigavolts, or stopped
       with an overflow in the resistor model. The kit's res_xhigh_po turns
       negative past about 160 V across a segment, and a .dc temp sweep starts
       each point afresh.
     - high
     - Each point starts from the previous solution on every node of the core,
       and figures.py refuses outputs that no live core gives.
     - The 123 runs of the temp bench converge without gmin stepping.
     - Yes, on the schematic.
   * - 12
     - Work on the front end: at the sized 220 nA a halved PTAT resistor gives
       532 nA at ff, which the specification's 800 nA current row passes.
     - medium
     - A row of the project's own (sized_current) holds the supply current to
       1.5 times the sized value, beyond which M2 loses its headroom at 1.6 V
       and 0 °C. The design is not made to draw more current.
     - The resistor_halved fault fails sized_current.
     - Yes, on the schematic.
   * - 13
     - Work on the capacitor arrays: with one metal4 finger per routing
       channel, two rows give three channels, so one group carries one more
       finger than the other. In signoff run signoff/cap_array.toml at
       commit 2d52f4b, cap_1to1_2x4 came out −1.38 % at tt and −1.56 % at
       ff, and four of seven cells missed the specification's ±0.5 %.
     - high
     - Two tracks per channel, one per group, and the group with less wiring
       per unit gets dead-end extensions and balance wires until both carry
       the same weighted wiring per unit. The weights come from Magic
       extractions of 170 random arrays and the listed cells (make
       cap-weights). Arrays without dummies and with a sparse small group can
       still run out of track (10 of 30 in the validation of make
       cap-weights at commit afaf680, down to −0.45 %).
     - signoff run signoff/cap_array.toml at commit 86d1ed5: every cell
       within ±0.012 %.
     - Yes.
   * - 14
     - Work on the capacitor arrays: Magic extracts 64.3 fF of metal4 to
       metal3 capacitance beside the device on a lone kit MIM unit of
       27 x 27 µm (4.4 %), so the extracted hold capacitors read 5.1 % above
       the kit's card (make hand-check at commit 86d1ed5).
     - low
     - None in the layout, because every unit carries the same term and
       ratios do not see it. The front end's figures from extracted netlists
       will include it, which lowers the kT/C noise a little and lengthens
       the hold capacitors' time constants by 5 %.
     - make hand-check prints the devices alone and the whole group;
       studies/cap_array/lone_unit.tcl extracts the lone unit.
     - Yes, recorded.
   * - 15
     - Work on the mirrors: the sweep's 1:1 mirrors, two units of 20/1 µm a
       side, spread −6.1 to +7.1 % (NMOS) and −9.1 to +8.3 % (PMOS) at 3σ
       over 40 mismatch samples at tt (signoff run signoff/mirror.toml at
       commit 016b65d), while the ratio row is ±1 % and 0.7 % of mirror
       ratio moves the reading by 0.5 °C.
     - low
     - None in the primitives. The ratio row is a nominal figure, and the
       spread falls with the square root of the gate area. The front end's
       mirror has 24 units a side, which predicts about ±2.5 % at 3σ, and its
       ratio error is a constant ΔVBE offset that the 37 °C trim removes.
     - The stretch rows match_n_simple, match_n_cascode, match_p_simple and
       match_p_cascode of signoff/mirror.toml, and the front end's trim row
       over 40 samples.
     - Yes, on the schematic for the front end.
   * - 16
     - Work on the front end's cells: the PMOS block stands its 20 µm fingers
       in two rows inside one n-tap ring, which left the top of the mirror
       row and the bottom of the cascode row up to 21 µm from any tap. Magic's
       full rules gave 128 errors of LU.3 (p-diffusion within 15 µm of an
       n-tap) on mirror_p_cascode_24_24_6 and 24 on mirror_p_cascode_8_8_2 in
       the first signoff run of the blocks.
     - medium
     - A tap strip of tap and li1 runs between every two rows of a MOS cell,
       under the metal2 tracks and into the ring at both sides, so no cell
       grows.
     - signoff run signoff/mirror.toml at commit 08163a1: DRC clean on all 31
       cells.
     - Yes.
   * - 17
     - Work on the front end's cells: the plan stood the hold capacitors over
       the MOS rows with every wire below on metal2 or lower. capm.10 of the
       SKY130 periphery rules forbids a capm outline to straddle nwell, diff,
       tap, poly, li1 or metal1, and capm.8 keeps via1 off it, so a 27 µm unit
       over a MOS row breaks the rule at every device edge under its outline.
       Neither Magic's rules nor the KLayout deck that signoff runs checks
       either rule, so such a layout would pass the sign-off.
     - medium
     - The hold capacitors stand beside the devices (doc/cap_array.rst,
       Front-end floorplan). This costs about 8,400 µm² of the area margin,
       and the review's side-by-side estimate of 24,400 µm² stays under the
       specification's 30,000 µm². cap_hold_ringless may stand beside cells
       whose own rings tie the substrate, or over metal2 wiring.
     - The area row of the front-end layout, 26,504 µm² with the capacitors
       beside the devices (signoff run signoff/tsense.toml at commit
       a8fe38f).
     - Yes.
   * - L1
     - The benches name 19 inner nets in probes, nodesets and alterparam
       lines, and under a layout fault signoff probes only the top cell's
       labels. A run folder with mirror_out and ptat4 renamed gave
       "Nodeset on non-existent node", which voids the run, so the layout
       faults would go uncaught. ptat1 to ptat9 lay inside res_ptat with no
       port, and mirror_in and mirror_out inside the mirror.
     - high
     - res_array gained ``taps``: every junction of a string is a port on its
       own metal2 jumper, which a parent reaches with its own metal2 across
       the ring, and res_ptat is drawn with it (ptat1 to ptat9 on A_1 to
       A_9). The mirror by unit counts brings every cascoded device's inner
       net out as a port (mirror_in and mirror_out on INNER_IN and
       INNER_OUT). Every other inner net is already a port of some cell. The
       front end's top cell labels all 19 inner nets and its five ports.
     - tests/res_array.test draws a parent whose labelled metal2 reaches every
       junction of a tapped string, clean in Magic's DRC and each label on its
       own junction. signoff run signoff/res_array.toml and
       signoff/mirror.toml at commit 08163a1: both cells clean in DRC and LVS
       with their new ports. tests/test_probe_labels.py holds every inner net
       that the decks name to a label of the built top cell. signoff run
       signoff/tsense.toml at commit a8fe38f: the three layout faults caught
       by their rows on completed runs with no ngspice error.
     - Yes.
   * - L2
     - M1's source is VBE and M2's is the top of the PTAT string, but the pair
       had one SOURCE port. Drawn with it, R1 to R10 are shorted and LVS
       fails.
     - medium
     - The pair gained ``source split`` (ports S1 and S2). The front end's
       pair is pair_n_abba_split, four units of 10/4 µm a side as two-finger
       units of 20/4 µm.
     - signoff run signoff/mirror.toml at commit 08163a1: pair_n_abba_split
       clean in DRC and LVS. Its 3σ input offset is 1.21 mV over 40 samples at
       tt with the sources joined (signoff sim, offset bench). LVS of the
       front end at commit a8fe38f, 37 devices and 5 ports matched.
     - Yes.
   * - L3
     - The extracted netlist has one device per finger. A 255-device stand-in
       of tsense ran the temperature deck 10.4 times slower than the
       schematic, about 26 minutes for the front end's check on 2 cores.
     - medium
     - The PMOS block draws every 20/1 µm unit as one 20 µm finger, so its
       extracted netlist holds 78 devices (54 mirror, 20 cascode and 4
       dummy), and the front end's 181. The temperature deck steps 1 °C over
       25 to 45 °C and 5 °C outside, 28 points.
     - The block's extracted netlist in signoff run signoff/mirror.toml at
       commit 08163a1. signoff run signoff/tsense.toml on the layout took
       4 min 29 s on 2 cores at commit a8fe38f, and .ci/run the time in the
       README.
     - Yes.
   * - L4
     - cap_hold carries its own p-tap ring on tap, li1 and metal1, so it
       cannot stand over the MOS rows, and side by side the front end comes
       to about 24,400 µm², 19 % under the 30,000 µm² row.
     - low
     - cap_array gained ``ring 0``, which draws only metal3, metal4, via3 and
       the kit's MiM layers, and cap_hold_ringless (7354.5 µm² against
       8074.1 µm²) is signed off on its own. Row 17 then showed that a
       capacitor over MOS rows breaks capm.10, so the capacitors stay beside
       the devices.
     - signoff run signoff/cap_array.toml at commit 08163a1:
       cap_hold_ringless clean in DRC and LVS and within ±0.005 % at tt, ss
       and ff. tests/cap_array.test holds its layer set. The area row of the
       front-end layout, 26,504 µm² at commit a8fe38f.
     - Yes.
   * - 18
     - Trial of the library: a res_array string at the generator's smallest
       segment length, l 0.50 µm, failed P+poly.1a, because the kit draws a
       0.34 µm body there. A length of an odd number of 5 nm steps came out
       5 nm long (0.505 µm extracts as 0.51 µm), which LVS passes within its
       1 %.
     - medium
     - Every width starts at 0.51 µm, found by DRC of 720 scratch arrays in
       which only 0.50 µm failed, and lengths are held to 10 nm. A 1:1 cell
       at 0.51 µm of every kit width is signed off.
     - signoff run signoff/res_array.toml at commit 51a52e5: the five cells
       clean in DRC and LVS and within ±0.5 % at tt, ss and ff.
       tests/res_array.test refuses 0.50 µm and 0.505 µm.
     - Yes.
   * - 19
     - Trial of the library: every MOS cell at the smallest size the
       generators accept (w 0.42 µm, l 0.15 µm) failed met1.2. A dummy's two
       BODY via pads stand l + 0.29 µm apart and are 0.32 µm wide, so below
       l = 0.17 µm they came closer than 0.14 µm. No test ran DRC there.
     - medium
     - The metal1 between two pads of one net that stand too close is
       filled. Cells of l ≥ 0.17 µm are unchanged. A device of each polarity,
       a 1:3 mirror and a cross-quad pair at 0.42/0.15 µm are signed off.
     - tests/mos.test runs Magic's DRC on cells at the smallest sizes. signoff
       run signoff/mirror.toml at commit 51a52e5: the four cells clean in
       DRC and LVS, the mirror within ±1 % at tt, ss and ff.
     - Yes.
   * - 20
     - Trial of the library: cap_array at a 2 µm unit missed the ratio row
       in a 4x4 at 1:15 (−0.70 % at tt with dummies, −3.24 % without). A
       search of 1,870 patterns found two causes. Sparse small groups whose
       balance runs out of track miss at every unit size (−0.443 % at 30 µm
       with dummies, two units in opposite corners of a 4x4), and balanced
       arrays miss at small units through the weights' fitting error.
     - medium
     - The generator refuses a plan that it cannot balance, and a unit under
       4.5 µm with dummies or 11 µm without. The writer refuses the same sizes, but not the unbalanced
       plans, which only the generator's planner sees, so such a pattern
       fails at make layout. The writer has since gained its own planner
       and refuses those patterns in the generator's words (Capacitor
       array, Design).
     - signoff run signoff/cap_array.toml at commit 51a52e5:
       cap_1to2_2x3_min, cap_1to7_4x4_min and cap_1to7_4x4_min_ringless at
       the bound, worst +0.461 % at ff. studies/cap_array/weights/bound.py
       reruns the search.
     - Yes.
   * - 21
     - Trial of the library: the schematic writer accepted values that the
       generators refuse (res l 6.903, ring 2, cap w 20.005, unknown keys),
       a missing key stopped it with Tcl's own error and no cell name, and a
       line with an odd number of words gave only "missing value to go with
       key".
     - low
     - The writer refuses what the generators refuse, with the cell's name
       and the bad value, and the layout driver and the writer both name the
       cell on a garbled line or a name key that differs from the cell.
     - tests/res_array.test and tests/mos.test build every writer refusal
       case through the generators and require a refusal (the same words for
       the resistors), tests/primitives.test and tests/cap_array.test hold
       the writer's cases, tests/pnp_array.test the driver's.
     - Yes.
   * - 22
     - The first CACE run of the front end stopped at ss: with CACE's own
       start-up file replaced by one without the kit's settings, ngspice's
       model parameter check stops on the L = 20 µm PMOS bin of M12
       (Pclm = -0.001, in the first CACE run of the op, va and psrr
       parameters, on the tree of commit 73ab602 with the CACE files not yet
       committed). Sign-off's own ss op deck of that commit stops the same
       way when it is run without sign-off's start-up file.
     - low
     - cace/spiceinit sets the kit's two settings (HSPICE compatibility, no
       model parameter checks) and one thread a run, as sign-off's start-up
       file does. The check concerns the channel-length modulation
       coefficient of the kit's ss model for that bin, not the design.
     - make datasheet runs every parameter at ss (doc/datasheet.md).
     - Yes.
   * - 23
     - The same seed draws another die in CACE than in sign-off, because
       ngspice draws each device's mismatch in netlist order and CACE's
       netlist is hierarchical where sign-off's is flat. The 40-sample rows
       of the datasheet and of sign-off therefore differ (offset sigma 0.237
       against 0.286 mV).
     - low
     - None to the design. doc/tsense.rst (Datasheet) says so, and the
       400-sample run gives the spread with ten times the samples.
     - The CACE temp deck on sign-off's netlist gives sign-off's sample 1 to
       the last digit (doc/tsense.rst, Datasheet); make mc400
       (doc/tsense_mc400.rst).
     - Yes.
   * - 24
     - Centroid resistor arrays at l 0.51 µm, which the generator accepted,
       missed the ratio row from w 1.41 µm upward at ff: 1:2 at +0.71 %
       (w 1.41), +1.54 % (w 2.85) and +3.59 % (w 5.73), and 2:3 at +0.65 %
       (w 5.73), the interdigitated 2:3 without its ring too. B's extracted
       metal2 jumpers of 20 to 32 Ω between its segments have no twin in A's
       single segment, and such a segment is only a few hundred ohms.
     - medium
     - res_array estimates each resistor's wiring per unit and refuses an
       array whose resistors differ by more than 0.25 % of one segment's
       least resistance at ff, naming the shortest length that holds. Equal
       jumpers cannot be made exact, because jumpers differ by span, level
       and end. The schematic writer refuses the same arrays in the same
       words from its own table.
     - Five cells at the bound in cells/res_array.txt and ``signoff run
       signoff/res_array.toml`` at commit 6a424d3 (doc/res_array.rst); each
       cell 10 nm shorter refused in tests/res_array.test; ``make
       resistor-wiring`` holds the estimate to 100 extracted arrays.
     - Yes.
   * - 25
     - The generators' refusals named the bad value but not the cell, and
       the schematic writer wrote a netlist for a capacitor pattern that
       cap_array refuses ("cannot be balanced").
     - low
     - Every generator refusal names its cell. The writer plans the
       capacitor routing from its own copy of the geometry and weights and
       refuses unbalanced patterns in cap_array's words.
     - tests/cap_array.test requires the same message from both on every
       line of the capacitor case list, unbalanced patterns among them;
       tests/mos.test and tests/res_array.test check the cell's name.
     - Yes.
   * - 26
     - benches/pnp_array/dvbe.sp listed its arrays by hand, so an array added
       to cells/pnp_array.txt signed off unmeasured, with sign-off's note of
       cells that no bench measured as the only sign. Small-unit arrays at
       N = 2, 4 and 6 (not built then) gave slope errors of +2.68, +2.47 and
       +2.33 % at ff against ±3 % in a trial.
     - medium
     - benches/pnp_array/dvbe.tcl writes the deck from the cell list, and
       the small-unit arrays at N = 2, 4 and 6 are built and read by it.
       check/bench_cells.tcl fails on a listed cell that no deck of its
       configuration places and prints a figure for, except the cells that
       the README names.
     - tests/bench_cells.test on every cell list; tests/ratio_benches.test
       for the writer; ``signoff run signoff/pnp_array.toml`` at commit
       3b18896 (doc/pnp_array.rst).
     - Yes.
   * - 27
     - With one legal cell added to the mirror list (a cascode NMOS 1:4 of
       1/0.5 µm units), every point of that mirror's sweep in the range
       bench needed gmin stepping at ss, and the run took 29 min 34 s
       against sign-off's 30 minutes for one run. The deck swept each mirror
       on its own, and each sweep solved every other mirror too.
     - medium
     - Every mirror's OUT hangs on one swept source, so one sweep serves
       every mirror. The offset bench's pairs share one sweep the same way.
       The cell is in the list.
     - ``signoff run signoff/mirror.toml`` at commit 6d2981d: the range run
       at ss took 7.1 s with no gmin stepping, and every figure of the
       earlier cells agrees with the earlier deck within 1e-5 points
       (doc/mirror.rst, Output range).
     - Yes.
   * - 28
     - model/coefficients.json came from ``signoff sim --schematic`` at
       commit 9f04f17, while the specification's readout model turns
       extracted-netlist VBE and ΔVBE into °C.
     - low
     - ``make calibrate`` fits the coefficients on the extracted netlist at
       tt. The refit moved no row by more than 0.00002 °C, because the
       extraction adds capacitance only.
     - model/coefficients.json names its run at commit a383cd4;
       doc/tsense.rst (Readout) gives the trim and wide rows with both.
     - Yes.
   * - 29
     - The Verilog-A model recovered 4 to 10 times faster than the extracted
       netlist after an ADC sample (VBE -6.8 mV against -28.7 mV 10 µs
       after a discharged 1 pF sampler), because its output network was
       fitted at 37 °C and 1.8 V as a linear network only. A system
       simulation of the sampling would be optimistic.
     - medium
     - Each output gains a large-signal recovery current beyond a 1 mV knee,
       fitted by model/va_fit.py on the netlist's recovery after the adc
       bench's sample at 25, 37 and 45 °C. Inside the knee the fitted
       small-signal network is unchanged.
     - The recovery bench and the own stretch row va_recovery (at most 1 mV
       10 µs after the sample), 0.84 mV at worst in ``signoff run
       signoff/tsense.toml`` at commit 3aea795 (doc/tsense.rst, Verilog-A
       model).
     - Yes.
   * - 30
     - Capacitance into BOT missed ±0.5 % (+0.98 % on cap_1to2_2x3_min):
       the balance evened whole-port wiring.
     - high
     - Weights refitted on the capacitance into BOT.
     - ``signoff run signoff/cap_array.toml``, working tree of commit
       47232c9: worst +0.389 %.
     - Yes.
   * - 31
     - An EN edge of 50 µs or slower could leave the core at zero current
       after EN was high; no document bounded it.
     - medium
     - Ports and Duty-cycled use ask for EN from a logic gate.
     - None; documents only.
     - No.
   * - 32
     - Balance refused common-centroid plans holding the row (+0.087 % at
       11 µm): fixed 0.01 fF limit.
     - low
     - Residual held to 0.05 % of the unit with dummies, 0.25 % without.
     - accept-common-centroid; bound.py, commit e3392c1: worst −0.274 %.
     - Yes.
   * - C1
     - The locked limits gained the row trim_skew, which holds the trim
       figure at sf and fs without mismatch, while trim holds it at tt, ss
       and ff with 40 samples. With the locked file, ``cace/generate.py
       --check`` stopped with "rows trim and trim_skew hold the same
       figure", so the datasheet test failed and ``make datasheet`` got no
       yaml. Merging the two into one CACE parameter would have run 40
       samples at sf and fs too (82 extra temp runs).
     - high
     - cace/generate.py writes one CACE parameter for each bench and each
       set of corners, conditions and samples. trim and trim_skew are two
       parameters on one template, which writes every figure of its bench,
       and each parameter reads its own columns.
     - tests/test_cace.py (the locked trim rows are two parameters, and
       rows share a parameter only with the same conditions, corners and
       samples); doc/datasheet.md from ``make datasheet`` at commit fc554f4
       shows both rows.
     - Yes.
   * - C2
     - The energy's hand check (the hold capacitors' charge plus the settled
       current over the ready time) cannot catch a factor of 2. At tt, 37 °C
       and 1.8 V it gives 15.3 pC against 26.0 pC simulated, because the
       start-up draws a surge as EN rises (0.31 mA at its peak, 11.6 pC in
       the first microsecond).
     - medium
     - The energy is compared with a second integration, ngspice's own
       ``meas tran integ`` of VDD times its current over the same window.
     - tests/test_ready_energy.py: one ready run at tt, 37 °C and 1.8 V, the
       two energies within 2 % (0.0002 % at commit 6efdd3b).
     - Yes.
   * - C3
     - ready_us passed a dead core. In the zero state VBE is 1 pV and VBE8
       79 nV, which reads as 313 °C, so a core that never starts reported
       the window's length, and any window of 100 µs or less would pass.
     - medium
     - The transient runs 500 µs after EN and a point that no live core
       gives counts as not ready. A reading not ready at the end is given
       as the window's length, which fails the 100 µs row by its figure,
       and figures.py refuses a window shorter than 500 µs. The plan had it
       raise an error instead, but signoff takes a run without a value as no
       catch of a fault, and with an error the fault startup_open went
       uncaught on the ready row (a run of the fault on the working tree
       that became commit 6efdd3b).
     - The fault startup_open_ready fails the ready row at 500.1 µs in every
       run (``signoff run signoff/tsense.toml`` at commit 6efdd3b);
       tests/test_figures.py holds a dead record and a late reading to the
       window's length and refuses a short window.
     - Yes.
   * - C4
     - The runner's fallback test would run the whole datasheet through the
       runner, about 150 runs then, 8 to 9 minutes on 2 cores plus 4 for the
       new corners and rows, taking CI from 22 to about 35 minutes on 2
       cores.
     - medium
     - CI runs only the op parameter through the runner, and the fallback
       test takes the op parameter alone with CACE hidden.
     - ``make runner-op`` in CI (about 33 s of the 2-core .ci/run at commit
       5b36086, README); the whole datasheet through both at commit bd3337b,
       side by side in doc/tsense.rst (Datasheet, Without CACE).
     - Yes.
   * - C5
     - The release gathered a LEF of every library cell, which nothing writes
       or checks, and shipped the last committed datasheet, which nothing
       ties to the released layout.
     - medium
     - The library ships as its generators and cell lists. ``make release``
       runs the datasheet into the release folder after the sign-off runs,
       and the manifest names the commit, each verdict and every file's
       checksum.
     - ``make release`` on a fresh clone at commit 71a1835, with its manifest
       (doc/release.rst).
     - Yes.

