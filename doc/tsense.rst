Temperature front end
=====================

tsense is a self-biased ΔVBE core without an amplifier. Two pnp_05v5 devices,
Q1 of one unit and Q2 of eight, carry equal currents that a cascoded PMOS
mirror copies from one branch to the other. The NMOS pair M1 and M2 has its
gates tied, so the emitter of Q1 (VBE) is held at the emitter of Q2 (VBE8)
plus the drop across the PTAT resistor R1 to R10. Each branch then carries

    I = (kT/q) ln 8 / R

and ΔVBE = VBE - VBE8 follows the ratio of the two branch currents alone. An
offset of the NMOS pair moves the current and therefore VBE, which the one-point
trim removes, but it does not move ΔVBE. Both emitters carry a cap_mim_m3_1 hold
capacitor to VSS, and the external ADC samples VBE and VBE8.

The branch with R drives the PMOS diode (M4 through its cascode M6), and M1 on
the unit side is the NMOS diode. The degenerated branch therefore has the
lower transconductance, so the loop gain of this positive feedback loop is
below one at the operating point (about 0.5 by a hand estimate with
weak-inversion slopes), and the live point is stable.

The schematic is schematic/tsense.sch, with its symbol schematic/tsense.sym.
model/sizing.py derives every size below. model/readout.py turns the two
outputs into a temperature.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD
     - supply
     - 1.8 V nominal, 1.6 to 2.0 V
   * - VSS
     - ground
     - substrate, PNP bases and collectors
   * - EN
     - input
     - high enables the core; drive it from a 1.8 V logic gate, with an edge as fast as the benches' (1 µs); low turns every branch off and discharges both outputs
   * - VBE
     - output
     - emitter of Q1, on 5.9 pF
   * - VBE8
     - output
     - emitter of Q2, on 5.9 pF

The ADC that reads the outputs must keep within these bounds, which the adc
bench holds the reading to (0.1 °C).

.. list-table:: ADC interface
   :header-rows: 1

   * - quantity
     - bound
   * - sampling capacitance
     - at most 1 pF
   * - input leakage on either output
     - at most 20 pA
   * - acquisition time on each output, with EN high
     - at least 100 µs
   * - time from EN rising to the first sample
     - at least 100 µs (the ready row, section Duty-cycled use)

A discharged 1 pF sampler pulls VBE down by about 85 mV by hand, below VBE8, and the
loop current falls and has to regenerate. After 100 µs the reading has
recovered to within 0.018 °C at every corner (Results).

Circuit
-------

.. list-table:: Devices
   :header-rows: 1

   * - device
     - role
     - size
   * - Q1, Q2
     - ΔVBE pair, 1:8
     - pnp_05v5 W3p40L3p40, m = 1 and m = 8
   * - R1 to R10
     - PTAT resistor
     - res_xhigh_po, w 0.69 µm, 10 segments of 29 squares (l 20.01 µm)
   * - M1, M2
     - NMOS pair with tied gates
     - nfet_01v8, 4 units of 10/4 µm each
   * - M3, M4
     - PMOS mirror
     - pfet_01v8, 24 units of 20/1 µm each
   * - M5, M6
     - low-voltage cascodes of the mirror
     - pfet_01v8, 10 units of 20/1 µm each
   * - M7 to M10
     - cascode bias: a copy of a quarter of the branch current (M7), an NMOS mirror (M8, M9) and a PMOS diode (M10) that sets the cascode gate one VSG below VDD
     - M7 6 mirror units, M8 and M9 5/4 µm, M10 2/4 µm
   * - M11
     - start-up device, pulls the mirror gate down
     - nfet_01v8 0.42/2 µm
   * - M12 to M15
     - start-up sense: M14 holds kick low once the NMOS gate is up, M12 pulls it high while the core is off, M13 and M15 gate it with EN
     - M12 0.42/20 µm, others minimum
   * - M16 to M23
     - EN inverter, pull-ups of the PMOS gates and discharge of VBE, VBE8, the NMOS gate and the bias gate while EN is low
     - minimum, L 2 µm for the switches
   * - C1, C2
     - hold capacitors
     - cap_mim_m3_1, 4 units of 27 x 27 µm on each output

The cascode gate comes from a PMOS diode (M10) referred to VDD, so both mirror
drains sit one fixed VSD below VDD over the whole supply range. A gate referred
to VSS leaves a window of about 0.1 V between the mirror leaving saturation at
1.6 V and the diode-side cascode entering the linear region at 2.0 V.

The start-up sense watches the NMOS gate. In the zero-current state that gate
is at VSS, M12 pulls kick high, and M11 pulls the mirror gate down, so current
flows into both branches. Once the NMOS gate rises above about 1 V, M14 holds
kick near VSS and M11 is off. Off, M11 takes 1.9 pA from the mirror gate at
ff, 55 °C and 2.0 V, 21 ppm of the branch current (model/sizing.py, 377ba4e).

M12 conducts while the core runs, because M13 holds its source at VDD and its
gate sits at the NMOS gate, about 1 V. Its current adds to the supply current
but not to the branches. The figures at ff, 55 °C and 2.0 V are from ``make
pull-up`` (studies/tsense/pull_up.py) at commit 51a52e5, which prints both rows.

.. list-table:: Current of M12 at ff, 55 °C and 2.0 V
   :header-rows: 1

   * - source
     - NMOS gate (V)
     - M12 (nA)
   * - model/sizing.py, M12 to M14 at the open-loop core's NMOS gate
     - 1.047
     - 11.6
   * - op bench on the schematic
     - 1.056
     - 10.4

The op bench prints no device current, so the study runs ``signoff sim
signoff/tsense.toml op --corner ff --schematic --at temp=55 --at vdd=2.0`` and
then the same deck again with the NMOS gate and M12's drain current printed.
It refuses the second run if its idd_na or branch_na differ from signoff's by
more than 0.01 %. That run gives an idd_na of 300.4 nA, of which M12 takes
3.5 %, and a branch current of 113.4 nA. The open-loop core of model/sizing.py
carries the typical resistor's current, 93.3 nA, so its NMOS gate sits 8.9 mV
lower and M12 takes 11.3 % more. At the bench's NMOS gate the small deck of
M12 to M14 gives 10.45 nA, 0.04 % from the bench. tests/test_sizing.py runs
the study's bench, holds the small deck to within 1 % of it, and holds the
sized figure to within 20 % of it.

Sizing
------

The sizes come from ``python3 model/sizing.py`` at commit 377ba4e, which runs
small ngspice decks on the kit's models.

- ΔVBE at 37 °C is (kT/q) ln 8 = 55.58 mV.
- The mirror is sized for the offset stretch row. Over 60 pairs drawn in one
  mismatch run, 24 units of 20/1 µm give a 3σ ΔVBE offset of 0.86 mV, 0.84 mV
  from the mirror and 0.21 mV from the PNPs, against a target of 0.9 mV. The
  W/L of 480 also keeps the mirror's VSG low, which the headroom needs.
- The branch current is the largest 5 nA step at which M2 keeps 0.17 V of VDS
  at 1.6 V, ss and 0 °C: the 0.15 V headroom rule plus 0.02 V for the pair's
  offset and the layout's wiring. That is 90 nA at 37 °C.
- The PTAT resistor follows from the kit's equations for res_xhigh_po, with
  the effective length and width, the heads and the crowding term. The square
  count is rounded up, so the current stays at or below the step. Ten
  segments of 29 squares are 631.2 kΩ at 37 °C, so each branch carries
  88.1 nA, and the supply current is 220 nA.
- The hold capacitors come from the readout's sensitivities,
  ∂T/∂VBE = -0.254 °C/mV and ∂T/∂ΔVBE = 2.713 °C/mV. kT/C on both outputs
  gives a 3σ reading noise of 0.33 °C, a third of the 1 °C resolution, with
  4.74 pF. We keep at least 5 pF at the low capacitor corner, which gives
  four 27 x 27 µm units, 5.90 pF nominal.

Headroom at 1.6 V, ss
---------------------

The headroom rule is at least 0.15 V of VDS on every core device at 1.6 V and
ss, at 25 °C for the binding rows and at 0 °C for the wide-range stretch row.
The table is the open-loop estimate of model/sizing.py at commit 377ba4e, with
the resistor branch replaced by the sized current. tests/test_sizing.py holds it
to within 15 mV of the op bench at ss, 25 °C and 1.6 V.

.. list-table:: VDS in V
   :header-rows: 1

   * - device
     - 25 °C
     - 0 °C
   * - M1
     - 0.561
     - 0.595
   * - M2
     - 0.275
     - 0.172
   * - M3
     - 0.173
     - 0.167
   * - M4
     - 0.174
     - 0.168
   * - M5
     - 0.246
     - 0.168
   * - M6
     - 0.532
     - 0.590

M2 sets the branch current. Its drain sits one mirror VSG below VDD and its
source at VBE, so the wide mirror and the modest current are what keep it in
saturation at 0 °C.

Budgets
-------

Current. Two branches and two bias branches of a quarter each give 2.5 times
the branch current, 220 nA sized and 198 to 268 nA across the corners, against
the specification's 800 nA. The project's row sized_current holds it to 1.5
times the sized value (330 nA), because beyond that the PTAT resistor is not
the sized one and M2 loses its headroom. A halved resistor gives 532 nA at ff,
which the current row alone would pass.

Supply. The reading moves through two terms. The mirror ratio (ΔVBE) term is
held by the cascode, and model/sizing.py (377ba4e) gives +0.010 °C from 1.6 to 2.0 V. The
branch current (VBE) term comes from M2, whose drain follows VDD; its VGS at
the sized current falls with VDS, the current rises and VBE with it. Sizing
gives -0.236 °C for that term, and the supply bench gives at most 0.102 °C from
the 1.8 V reading, against the specification's 0.5 °C.

Noise. The kT/C figure for 5.90 pF on each output is 0.30 °C at 3σ, by hand
with the sensitivities above. The noise bench gives 0.32 to 0.49 °C over the
five corners, and most of it is the PNPs' own noise, flicker noise of their
base current above all (section Noise by device). tests/test_figures.py
runs the same deck on a stand-in of two RC outputs and matches kT/C within
0.04 %, which checks the integration and the mapping through the sensitivities.

Matching. A constant ΔVBE offset δ becomes a reading offset of 2.7 °C per mV,
which the trim at 37 °C removes, and it leaves a gain error of δ/ΔVBE, roughly
0.1 °C per mV at 12 °C from the trim point by hand. The NMOS pair's offset moves VBE
only. Over 40 samples at each corner the trim error stays within -0.10 to
+0.13 °C.

Readout
-------

The readout is the usual ratiometric form

    μ = α ΔVBE / (VBE + α ΔVBE),   T = A μ + B

model/calibrate.py fits α, A and B once, on the typical corner's extracted
netlist over 25 to 45 °C, and writes model/coefficients.json. ``make
calibrate`` at commit a383cd4 gave α = 12.65821, A = 607.3143 °C and
B = -294.3279 °C, with a largest fit residual of 0.0003 °C. Each part then
gets a one-point trim at 37 °C, which removes its offset. The same
coefficients serve every corner and every mismatch sample, as they would in
production.

Until that commit the coefficients came from the schematic (``signoff sim
--schematic`` at commit 9f04f17: α = 12.65815, A = 607.3140 °C,
B = -294.3270 °C), because the layout did not exist when they were first
fitted. The extraction adds capacitance only, so the temperature deck's
outputs at tt hardly differ, and the refit moved no row by more than
0.00002 °C:

.. list-table:: Trim and wide rows with each set of coefficients (°C)
   :header-rows: 1

   * - row
     - corner
     - schematic coefficients (CI run at fc554f4)
     - extracted coefficients (signoff run at 6d2981d)
   * - error after trim, 40 samples
     - tt
     - -0.12745 to +0.08985
     - -0.12745 to +0.08985
   * - error after trim, 40 samples
     - ss
     - -0.10690 to +0.10935
     - -0.10690 to +0.10935
   * - error after trim, 40 samples
     - ff
     - -0.14834 to +0.06929
     - -0.14834 to +0.06929
   * - error after trim, without mismatch
     - sf, fs
     - -0.01361, +0.00451
     - -0.01361, +0.00451
   * - error over 0 to 55 °C, 40 samples
     - tt
     - -0.37122 to +0.26684
     - -0.37123 to +0.26683
   * - error over 0 to 55 °C, 40 samples
     - ss
     - -0.30302 to +0.33226
     - -0.30303 to +0.33225
   * - error over 0 to 55 °C, 40 samples
     - ff
     - -0.44040 to +0.19833
     - -0.44042 to +0.19832

The other rows that read the model (supply shift, resolution, ADC load) agree
to the five digits shown in both runs.

benches/tsense/figures.py reads what each bench wrote and prints the figures.
It refuses a missing file, a temperature point missing, repeated or not of
the temp bench's set, an unparsed line and outputs that no live core gives.

Benches
-------

The benches are xschem testbenches in benches/tsense, netlisted by ``make`` into
build/bench. signoff/tsense.toml runs them at reltol = 1e-5 and vntol = 1e-8.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
   * - op
     - operating point with EN high
     - idd_na, branch_na, headroom of M1 to M6
   * - temp
     - 0 to 55 °C, 1 °C steps over 25 to 45 °C and 5 °C steps outside (28 points)
     - slope_err_pct, trim_error_c, wide_error_c, dvbe_mv
   * - supply
     - VDD 1.6 to 2.0 V in 10 mV steps, at 25, 37 and 45 °C
     - shift_c
   * - settle
     - from the zero state, EN low for 100 µs, then high; outputs 500 µs later against the live operating point
     - vbe_error_pct, dvbe_error_pct, live_branch_na
   * - noise
     - noise of VBE, VBE8 and VBE - VBE8 from 1 Hz to 1 GHz
     - resolution_c
   * - psrr
     - AC on VDD at 1 kHz
     - vbe_1k_db
   * - adc
     - 1 pF sampler onto each output for 100 µs, either output first, 20 pA leakage
     - error_c
   * - va, recovery
     - the extracted netlist and the Verilog-A model side by side (section Verilog-A model)
     - vbe_diff_mv, dvbe_diff_mv, recovery_mv
   * - off
     - operating point with EN at VSS, from the zero state
     - idd_off_pa
   * - ready
     - from the zero state, EN low for 10 µs, then high; outputs and supply current for 500 µs
     - ready_us, energy_nj

The branch current is the voltage across the PTAT string over ten times the
resistance of one replica segment in the bench, so it needs no probe inside a
device. The settle bench finds its reference from nodesets in the same deck,
and figures.py refuses a reference that carries less than half the sized
branch current, so a core that fails to start is compared with a live one.

The temp and supply benches solve one operating point per step, each starting
from the previous solution on every node of the core. A .dc temp sweep starts
each point afresh, and so did a loop that kept some nodesets at the 37 °C
values. Both settled now and then on false solutions with the PTAT string at
gigavolts, or stopped with an overflow in the resistor model. The kit's
res_xhigh_po allows such solutions because its resistance turns negative past
about 160 V across a segment. With every node followed, the 123 runs of the
temp bench converged without gmin stepping.

The temp bench solves 28 points, in 1 °C steps over 25 to 45 °C and in 5 °C
steps outside (0, 5, 10, 15, 20, 50 and 55 °C). It runs from 37 °C down to
0 °C, where the nodesets go back to the sized operating point, and then from
38 °C up. figures.py refuses any other set of points. The front end is to be
signed off on its extracted netlist, which has one device per finger. A
255-device stand-in of it ran the earlier deck, 56 points in 1 °C steps, 10.4
times slower than the schematic (design review finding L3), and a sign-off
runs the deck 123 times, so at 56 points the front end's check would take
about 26 minutes on 2 cores. The slope and the trim error read 25 to 45 °C
alone. The wide stretch row reads all 28 points, and in all 123 runs of the
28-point sign-off below its worst lies at 0 or 55 °C.

We ran ``signoff run signoff/tsense.toml`` on the schematic with each deck,
with 56 points at commit d0b0c5b and with 28 points on the working tree that
became commit a8fe38f, on 8 cores. At commit a8fe38f, with the layout named,
``signoff sim signoff/tsense.toml temp --schematic --samples 40`` at each
corner gave the 28-point schematic figures below to every digit. Both end SIGNOFF OPEN. The points from 25 to 45 °C are solved in the
same order from the same start, and their outputs are identical in all 123
runs, so the slope, trim and ΔVBE figures did not change. The points outside
now start from a solution 5 °C away and moved by at most 0.11 µV, which moves
the wide error by up to 0.0004 °C. In two of the 123 runs with 56 points
(samples 10 and 23 at ss) the worst wide error lay at 1 or 2 °C, 0.0001 °C
above the error at 0 °C.

.. list-table:: Temp rows with 56 and 28 points, on the schematic
   :header-rows: 1

   * - row
     - points
     - tt
     - ss
     - ff
   * - ΔVBE slope error (%)
     - 56
     - +0.754
     - +0.599
     - +0.906
   * - ΔVBE slope error (%)
     - 28
     - +0.754
     - +0.599
     - +0.906
   * - error after trim, 25 to 45 °C, 40 samples (°C)
     - 56
     - -0.0794 to +0.1071
     - -0.0597 to +0.1297
     - -0.0999 to +0.0835
   * - error after trim, 25 to 45 °C, 40 samples (°C)
     - 28
     - -0.0794 to +0.1071
     - -0.0597 to +0.1297
     - -0.0999 to +0.0835
   * - error over 0 to 55 °C, 40 samples (°C, stretch)
     - 56
     - -0.2351 to +0.3082
     - -0.1693 to +0.3833
     - -0.3027 to +0.2295
   * - error over 0 to 55 °C, 40 samples (°C, stretch)
     - 28
     - -0.2354 to +0.3078
     - -0.1696 to +0.3830
     - -0.3030 to +0.2291
   * - 3σ ΔVBE offset, 40 samples (mV, stretch)
     - 56
     - 0.917
     -
     -
   * - 3σ ΔVBE offset, 40 samples (mV, stretch)
     - 28
     - 0.917
     -
     -

The run took 57 s of wall time and 5 min 11 s of user time with 56 points,
and 32 s and 2 min 51 s with 28 points (``time``).

Layout
------

The front end is one cell, tsense, which layout/tsense.tcl draws in Magic
from the library's own cells and nothing else: pnp_array_n8 for Q1 and Q2,
res_ptat with its junction taps for R1 to R10, pair_n_abba_split for M1 and
M2, mirror_p_cascode_24_24_6 for M3 to M7, one device cell for each of M8 to
M23, and cap_hold_ringless for C1 and C2. The top cell holds only these
instances, metal wires, vias and labels. ``make`` builds it with every other
cell (build/mag/tsense.mag, build/gds/tsense.gds), and the script draws its
own copies of the cells that it places.

.. image:: tsense_layout.png
   :width: 320

The picture is drawn by KLayout from the built GDS with layout/picture.py and
the kit's layer properties, at commit a8fe38f.

Floorplan
~~~~~~~~~

The cell is 133.4 µm wide and 198.7 µm tall, 26,504 µm² against the
specification's 30,000 µm² (signoff's area figure at commit a8fe38f). From
the bottom it holds:

- the PNP array, the PTAT string and the NMOS pair in one row, with the
  output switches M20 and M21 over the right half of the pair,
- channel B, eleven metal4 tracks,
- the PMOS block,
- M14, M8, M9 and M12 in a row over the block,
- M11, M15, M17, M22, M23, M10, M13, M16, M18 and M19 in the next row,
- channel C, eight metal4 tracks,
- the hold capacitors.

The capacitors stand beside the devices and not over them, because capm.10
forbids a capacitor outline across device shapes (doc/cap_array.rst,
Front-end floorplan). The ringless variant saves 720 µm², since every cell
around it carries its own tap ring.

Routing
~~~~~~~

Every port of a cell leaves it in metal3, straight up or down to its net's
track in channel B or C. The bottom row runs up into channel B, and the
block and the row over it run down into it, the latter through the block,
which has no metal3 of its own. The next row runs up into channel C. Where
a device's gate lies within 0.8 µm of its drain or source, the gate (or in
a row that runs down, the drain) first steps sideways into the gap beside
its cell. Seven metal3 risers at the left edge join the nets that both
channels carry. The script records every metal3 shape with its net and
refuses one that comes within the metal3 spacing of another without touching
it, so a crossing or a notch is caught when the cell is built.

Every tap ring stands on a metal1 rail along its row, VSS from a strap at
the left edge and VDD from a strap at the right, and the ring of the PMOS
block joins the VDD strap. A source on a supply is tied to its own cell's
ring in metal2. One VSS net ties the substrate everywhere.

The matched wires are drawn alike:

- M3 and M4, and M5 and M6, are wired inside the block, whose rows are
  symmetric about the block's centre.
- The two emitter buses of the array leave it through the same 2.0 µm
  metal4 hop and 3.3 µm of metal3 to their tracks, and M1's and M2's sources
  through 25.73 µm of metal3 each. VBE and rtop sit 1.0 µm and 1.2 µm above
  VBE8 and VBE in channel B so that the lengths agree, and the script refuses
  a difference over 2.5 nm.
- M1's drain and gates form one net at the top level, because M1 is the
  diode, so its drain wire has no twin.

VBE and VBE8 never run beside EN or en_b. In channel B a VSS track parts
VBE8, VBE and rtop from the other nets. The VBE riser runs up the left edge
to the capacitors with a VSS shield riser between it and the other risers,
and the VBE8 riser runs up the right edge alone.

Every net that a deck names in a probe, nodeset or alterparam line carries a
label in the top cell: the channel nets on their tracks, mirror_in and
mirror_out on the block's INNER_IN and INNER_OUT, and ptat1 to ptat9 on the
string's taps, 19 inner nets besides the five ports. check/probe_labels.py
reads the inner nets that the decks name and the labels of the built top
cell, and tests/test_probe_labels.py fails on any net without a label.

Abstract
~~~~~~~~

layout/tsense.tcl also writes the cell's LEF abstract with Magic's ``lef
write -hide``, which covers everything but the pins with obstructions.
views/tsense.lef is that file, committed, and a [[rebuilt]] entry of
signoff/tsense.toml holds it equal to the one just built. ``make views``
copies a rebuilt abstract over it. The pins lie on the outline, so a router
reaches them from outside:

.. list-table:: Pins of views/tsense.lef
   :header-rows: 1

   * - pin
     - direction
     - layer
     - place
   * - VDD
     - inout, power
     - metal1
     - the strap along the right edge
   * - VSS
     - inout, ground
     - metal1
     - the strap along the left edge
   * - EN
     - input
     - metal4
     - the right edge, at channel C
   * - VBE
     - output
     - metal4
     - the left edge, beside the hold capacitors
   * - VBE8
     - output
     - metal4
     - the right edge, beside the hold capacitors

check/view_ports.py reads the ports of the symbol, the abstract, the
schematic netlist, the Verilog black box and the Liberty stub (next section),
and tests/test_view_ports.py fails unless all five give the same names in the
same order with the same directions.

Views for a digital flow
~~~~~~~~~~~~~~~~~~~~~~~~

views/tsense.v is a Verilog black box of the front end, and views/tsense.lib
a Liberty stub with the pins' directions and capacitances and no timing arcs.
The black box holds VDD and VSS inside an ``ifdef USE_POWER_PINS`` block,
as the kit's SRAM macros do, so a netlist synthesised without the define
carries the signal pins alone. The stub gives VDD and VSS as pg_pin groups, names the
typical conditions of the standard cells' library (tt_025C_1v80) and gives
the cell the abstract's area, 26,503.912 µm². It is marked dont_use, so that
synthesis never picks it, and dont_touch, so that no tool sizes or removes
it.

``make liberty`` (model/liberty.py) writes the stub. It extracts the layout
with ``signoff extract signoff/tsense.toml tsense`` and simulates the
extracted netlist with ngspice at tt, 25 °C and 1.8 V. The figures below are
from ``make liberty`` at commit 7c69238, which wrote the committed stub.

.. list-table:: Pin capacitances of views/tsense.lib
   :header-rows: 1

   * - pin
     - capacitance
     - measured as
   * - EN
     - 39.48 fF rising, 38.95 fF falling
     - charge into EN within 1 µs of a 1 ns edge, over 1.8 V
   * - VBE
     - 6.528 pF
     - susceptance over 2πf at 10 MHz, EN high and the core running
   * - VBE8
     - 6.368 pF
     - the same

For EN, the run starts from the live core, lets EN fall at 1 µs and rise
again at 101 µs, from the discharged state. A current-controlled source
copies the current into EN onto a 1 pF integrator, whose voltage is the
charge. We integrate in the circuit because ngspice's ``meas integ`` over the
current interpolates linearly across the long steps that follow an edge, and
in a trial run with a 0.2 µs step limit it gave 174 and 222 fF. The 1 µs
window holds the inverter's switching and leaves out the core's own start and
stop, which couple back through about 2 fF of wiring to pgate and cascode.
The stub gives the larger edge as the pin's capacitance and each edge as its
rise and fall capacitance.

EN drives the gates of M16 (pfet 1/0.5 µm), M17 (nfet 0.5/0.5 µm), M18 and
M19 (pfet 0.42/2 µm each), 2.43 µm² in all, which is also the abstract's gate
area on EN. The hand figure takes the oxide capacitance of every gate from
the thickness in the kit's model cards, the overlap capacitance on both sides
of each gate, and the wiring capacitances that the extraction puts on EN.
The inverter's output en_b swings against EN, so its overlap and its 5.97 fF
of coupling count twice.

.. list-table:: EN capacitance by hand and simulated (fF)
   :header-rows: 1

   * - part
     - value
   * - gate oxide, 8.16 fF/µm² (pfet) and 8.32 fF/µm² (nfet)
     - 19.88
   * - gate overlaps
     - 0.61
   * - extracted wiring, 20.43 fF with the coupling to en_b counted twice
     - 26.40
   * - by hand
     - 46.89
   * - simulated, rising edge
     - 39.48 (-15.8 %)

The hand figure lies above the simulation because a gate has its full oxide
capacitance only in strong inversion. model/liberty.py refuses to write a
stub whose EN capacitance lies more than 30 % from the hand figure, which
catches a factor of 2 either way.

Each output is given the hold capacitance seen at its pin with the core
running: the four MIM units (5.90 pF by the kit's equations), the PNP's
emitter junction and the extracted wiring. The pins carry no arcs, so no
timing tool takes a delay from the figure. It serves where a tool adds up
the capacitance on a net, and there 6.5 pF of hold capacitance must not read
as zero. model/liberty.py refuses an output capacitance more than 2 % from
the Verilog-A model's fitted one (6.500 and 6.337 pF), which comes from a
separate simulation, the fit's impedance sweep at 37 °C. The stub's figures
lie 0.42 % and 0.48 % above it. tests/test_liberty.py extracts the layout,
repeats the measurement, and fails unless the committed stub is the text
that the script writes and its capacitances lie within 0.1 % of the new
figures.

check/place_macro.tcl shows that a digital flow can place the macro. It reads
the kit's technology LEF (sky130_fd_sc_hd__nom.tlef), the sky130_fd_sc_hd
LEF and its typical Liberty, views/tsense.lef, views/tsense.lib and
tests/cases/place_top.v, a top level with EN, VBE and VBE8 on its ports.
OpenROAD then:

- floorplans a 300 x 300 µm die with the standard cells' rows and the tracks
  of the sky130hd platform of OpenROAD-flow-scripts,
- joins the power pins to the supply nets VDD and VSS with global
  connections, because the top level leaves them out as a netlist
  synthesised without USE_POWER_PINS does,
- places the macro at (80, 50) µm and the three IO pins on metal2 and
  metal3 at the die's edge,
- routes globally and in detail on metal1 to metal5, on one thread.

check/place_macro.py runs the script (``make place-macro``) and reads its
report and log. It fails unless OpenROAD reads the macro at the abstract's
SIZE to the database unit, the placed instance covers exactly that inside the
core, and every pin of the abstract and of the stub is a port of the
datasheet's Ports table with its direction and its use (LEF) or direction
(Liberty) as the table gives them. The power pins must sit on the supply
nets. Global routing must report no overflow and route one net for each
signal pin, detailed routing must leave no violation, and each signal net's
wire must have a vertex inside its macro pin and inside its IO pin, on their
layers. A missing view, a failed OpenROAD run and a garbled report, log or
table fail the check. The test builds no power grid, so the metal1 straps of
VDD and VSS are not routed. tests/test_place_macro.py runs the check in CI,
and runs it again on a copy of the abstract whose EN is an output, which must
fail, and with a garbled Liberty file, on which OpenROAD must fail.
``python3 check/place_macro.py`` at commit 33bb601 passed in 2.3 s. It placed the macro at (80.85, 50.00) µm and routed 303 µm
of wire.

OpenROAD's macro placer warns that only one of the three signal pins lies on
its track grid (MPL-0002). The router reaches all three at the test's
placement, but a flow that snaps the macro to another grid may need the
abstract's pins widened or moved onto the metal4 pitch.

Sign-off after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/tsense.toml names build/gds/tsense.gds. It is clean in the kit's
KLayout deck and Magic's full rules, and it matches the xschem netlist in LVS
with its five ports in order, 37 devices and their sizes (after parallel
devices are merged and shorted dummies dropped). The extracted netlist holds
181 devices, one per finger, and 110 wiring capacitances.

The extraction is "c". With "rc", Magic's resistance extraction changed the
circuit around the PNP array (three pnp_05v5 classes against two in the
schematic, and an extra net), and signoff refused the netlist. At 88 nA a
branch the wires drop microvolts, so wire resistance matters less than the
capacitance, which "c" keeps.

Results on the schematic
------------------------

All figures are from ``signoff run signoff/tsense.toml`` at commit 9f04f17, on
the schematic netlist because the layout does not exist yet. The trim and wide
rows take 40 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
   * - supply current (nA)
     - ≤ 800
     - 228
     - 198
     - 268
   * - ΔVBE slope error (%)
     - ±3
     - +0.75
     - +0.60
     - +0.91
   * - error after trim, 25 to 45 °C, 40 samples (°C)
     - ±1
     - -0.08 to +0.11
     - -0.06 to +0.13
     - -0.10 to +0.08
   * - reading shift, 1.6 to 2.0 V, worst of 25, 37, 45 °C (°C)
     - ≤ 0.5
     - 0.100
     - 0.102
     - 0.099
   * - settling at 500 µs, VBE / ΔVBE (%)
     - ≤ 1
     -
     - 4e-5 / 0.0015
     -
   * - resolution, 3σ reading noise (°C)
     - ≤ 1
     - 0.374
     - 0.357
     - 0.389
   * - error over 0 to 55 °C, 40 samples (°C, stretch)
     - ±1
     - -0.24 to +0.31
     - -0.17 to +0.38
     - -0.30 to +0.23
   * - 3σ ΔVBE offset, 40 samples (mV, stretch)
     - ≤ 1.0
     - 0.92
     -
     -
   * - PSRR of VBE at 1 kHz (dB, stretch)
     - ≥ 40
     - 54.1
     - 53.9
     - 54.2
   * - branch current (nA, own row)
     - ≥ 44.03
     - 89.4
     - 77.8
     - 105.2
   * - reading error under the ADC load (°C, own row)
     - ≤ 0.1
     - 0.015
     - 0.018
     - 0.013

These figures are from before the layout. The temp rows with the 28-point
deck are in the table of the Benches section.

Results after extraction
------------------------

All figures are from ``signoff run signoff/tsense.toml`` in the clean-clone
CI run at commit fc554f4 (.ci/run on 2 cores, README), on the extracted
netlist of the layout at the five corners of the limits file. The trim and
wide rows take 40 fixed-seed mismatch samples at tt, ss and ff, and the
trim_skew row holds the same figure at sf and fs without mismatch. The run
ended SIGNOFF PASS. The margin is the distance of the worst figure from its
limit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - margin
   * - supply current (nA)
     - ≤ 800
     - 228.0
     - 198.2
     - 268.2
     - 227.6
     - 228.3
     - 531.8
   * - ΔVBE slope error (%)
     - ±3
     - +0.754
     - +0.599
     - +0.906
     - +0.825
     - +0.724
     - 2.094
   * - error after trim, 25 to 45 °C, 40 samples (°C)
     - ±1
     - -0.127 to +0.090
     - -0.107 to +0.109
     - -0.148 to +0.069
     -
     -
     - 0.852
   * - error after trim, 25 to 45 °C, without mismatch (°C, trim_skew)
     - ±1
     -
     -
     -
     - -0.014
     - +0.005
     - 0.986
   * - reading shift, 1.6 to 2.0 V, worst of 25, 37, 45 °C (°C)
     - ≤ 0.5
     - 0.100
     - 0.102
     - 0.099
     - 0.103
     - 0.096
     - 0.397
   * - settling at 500 µs, VBE / ΔVBE (%)
     - ≤ 1
     -
     - 3e-5 / 0.0013
     -
     -
     -
     - 0.999
   * - layout area (µm²)
     - ≤ 30000
     - 26504
     -
     -
     -
     -
     - 3496
   * - resolution, 3σ reading noise (°C)
     - ≤ 1
     - 0.369
     - 0.353
     - 0.383
     - 0.490
     - 0.318
     - 0.510
   * - error over 0 to 55 °C, 40 samples (°C, stretch)
     - ±1
     - -0.371 to +0.267
     - -0.303 to +0.332
     - -0.440 to +0.198
     -
     -
     - 0.560
   * - 3σ ΔVBE offset, 40 samples (mV, stretch)
     - ≤ 1.0
     - 0.86
     -
     -
     -
     -
     - 0.14
   * - PSRR of VBE at 1 kHz (dB, stretch)
     - ≥ 40
     - 53.1
     - 52.6
     - 53.5
     - 52.9
     - 53.2
     - 12.6
   * - branch current (nA, own row)
     - ≥ 44.03
     - 89.4
     - 77.8
     - 105.2
     - 89.3
     - 89.6
     - 33.8
   * - supply current (nA, own row)
     - ≤ 330
     - 228.0
     - 198.2
     - 268.2
     - 227.6
     - 228.3
     - 61.8
   * - reading error under the ADC load (°C, own row)
     - ≤ 0.1
     - 0.015
     - 0.018
     - 0.013
     - 0.015
     - 0.015
     - 0.082

The skewed corners move the NMOS pair against the PMOS mirror, which the
symmetric corners never do, and they change no row by much. The supply and
branch currents sit within 0.4 % of tt, because the PTAT resistor sets them
and both skewed corners take the typical resistor. The slope error moves by
less than 0.1 point either way, the error after trim stays within 0.014 °C
without mismatch, and the supply shift is 0.103 °C at sf against 0.102 °C at
ss. The resolution is the exception: 0.49 °C at sf, a third above the 0.38 °C
at ff, and 0.32 °C at fs. The section Noise by device gives the reason.

Between the schematic and the extracted netlist:

- The operating point did not move. Supply and branch currents, the slope,
  the supply shift and the ADC-load error agree with the schematic to the
  digits shown. The extraction adds capacitance only, which no DC figure
  sees, and the devices have the schematic's sizes.
- The trim and wide spreads moved, from -0.10 to +0.13 °C to -0.15 to
  +0.11 °C for trim and from -0.30 to +0.38 °C to -0.44 to +0.33 °C for the
  wide row. The schematic draws one mismatch for each device with its
  multiplier, which scales the spread, while the extracted netlist holds one
  device per finger with a draw of its own. Both average over the same gate
  area, but the 40 draws differ, so the worst samples differ. The 3σ ΔVBE
  offset fell from 0.92 to 0.86 mV for the same reason.
- The resolution figures fell by about 1.4 %, because Magic adds about 5 %
  of wiring capacitance over the hold capacitors (design review row 14) and
  kT/C noise falls with it.
- The PSRR fell by about 1 dB at every corner. We have not traced which
  extracted capacitance couples VDD into VBE.

Noise by device
~~~~~~~~~~~~~~~

``make noise-share`` (studies/tsense/noise_share.py) runs the noise bench
through ``signoff sim`` at sf, ff, tt and fs on the extracted netlist, and
then the same deck once more with the reading itself as the noise output: two
controlled sources weigh VBE by ∂T/∂VBE + ∂T/∂ΔVBE and VBE8 by -∂T/∂ΔVBE at
the bench's operating point. ngspice then gives each device's integrated
contribution, which the script adds up finger by finger for each device of
the schematic, flicker noise apart from white. The same run prints the
reading's response to a current into each emitter at 1 Hz, and the current
gain of Q1. The script refuses a total that differs from the bench's figure by
more than 1 % or contributions that do not add up to the total within 1 %.
All figures below are from one run at commit fc554f4.

.. list-table:: 3σ reading noise by device (°C), and its share of the variance
   :header-rows: 1

   * - device
     - sf
     - ff
     - tt
     - fs
   * - Q1
     - 0.350 (51 %)
     - 0.257 (45 %)
     - 0.245 (44 %)
     - 0.199 (39 %)
   * - Q2
     - 0.315 (41 %)
     - 0.246 (41 %)
     - 0.240 (42 %)
     - 0.208 (43 %)
   * - M1
     - 0.079 (3 %)
     - 0.085 (5 %)
     - 0.078 (5 %)
     - 0.078 (6 %)
   * - M3, M4 and M2 together
     - 0.108 (5 %)
     - 0.110 (8 %)
     - 0.108 (9 %)
     - 0.108 (12 %)
   * - all devices
     - 0.490
     - 0.383
     - 0.369
     - 0.318
   * - flicker share of Q1's noise
     - 89 %
     - 78 %
     - 78 %
     - 67 %
   * - current gain of Q1
     - 6.7
     - 11.8
     - 13.7
     - 21.9
   * - reading per nA into VBE, into VBE8 (°C)
     - 0.693, 0.774
     - 0.589, 0.657
     - 0.693, 0.773
     - 0.692, 0.772

The two PNPs carry 82 to 92 % of the reading's noise at every corner, and
most of it is the flicker noise of their base current, which the kit's model
gives as KF·IB^AF with AF = 1.3. The resistor string, the cascodes, the bias
and the switches add less than 0.02 °C each.

The resolution is worst at sf because of the PNPs' current gain, not the MOS
devices. The kit ties the pnp_05v5 forward gain to the n-well sheet
resistance of the process corner (sw_nw_rs_mult, 0.42 at sf, 1.0 at tt and
1.9 at fs), so at the same 89 nA Q1 has a current gain of 6.7 at sf, 13.7 at
tt and 21.9 at fs. The base current at sf is twice that at tt, and its
flicker noise power about 2.5 times. The circuit around the PNPs is the same
at sf, tt and fs: the reading moves by 0.693 °C per nA into VBE at all
three, and the MOS devices' own contributions agree within 0.002 °C. At ff
the branch current is 18 % higher, so the emitters' impedance and the
reading's response fall by 15 %, and the gain of 11.8 lies between those of
sf and tt.

Duty-cycled use
---------------

The wake-up timer raises EN for each reading while the rest of the chip
sleeps on about 1 µA. With EN low every branch is off, M18 and M19 hold the
PMOS gates at VDD, and M20 to M23 hold both outputs, the NMOS gate and the
bias gate at VSS. Once EN rises, the start-up device pulls the mirror gate
down, the loop regenerates and the hold capacitors charge to the live
operating point. Two benches and three rows of our own hold this use.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - conditions
   * - off_current
     - off.idd_off_pa, supply current with EN at VSS
     - ≤ 1000 pA
     - every corner, 55 °C, 2.0 V
   * - ready
     - ready.ready_us, time from EN rising until the reading stays within 0.1 °C of the live operating point's
     - ≤ 100 µs
     - every corner, 0 and 55 °C, 1.6 and 2.0 V
   * - energy (stretch)
     - ready.energy_nj, VDD times the charge drawn from EN rising until ready_us
     - ≤ 0.05 nJ
     - every corner, 0 and 55 °C, 1.6 and 2.0 V

The ready bench finds the live operating point from the sized nodesets, as
the settle bench does, and refuses one that carries less than half the sized
branch current. It then runs a transient of 510 µs from the zero state with
EN low for the first 10 µs, at Gear integration with steps of at most 0.2 µs,
and writes VBE, VBE8 and the supply current. benches/tsense/figures.py reads
every point from EN rising with the readout model. A point whose outputs no
live core gives (VBE near zero, or ΔVBE out of range) counts as not ready,
and ready_us is the last time at which the reading is not ready. A reading
that is still not ready at the end of the waveform is given as the
waveform's length, 500.1 µs, so that a dead core fails the row by its figure,
because signoff takes a run without a value as no catch of a fault. figures.py
refuses a waveform that covers less than 500 µs after EN, so no shorter
window can let a dead core pass. The trapezoidal rule rang in the supply
current (107 and 279 nA on alternate steps about a 193 nA mean at tt, 0 °C
and 1.6 V), so the bench integrates with Gear's method.

Zero state. The kit's res_xhigh_po allows false operating points with the
PTAT string at hundreds of volts, and a transient started from an operating
point with EN low found one at tt and 0 °C on the extracted layout. At 0 °C
that operating point also fails to converge on the extracted netlist at
reltol = 1e-5: ngspice falls back to its transient operating point and
leaves ±2 µA in the supply current, while every node sits at its off value.
The ready and settle benches therefore start their transients from initial
conditions (``uic``) at the zero state: every core node at VSS, the PMOS
gates, the mirror nodes and en_b at VDD. The off bench solves its operating
point from nodesets at the same values at 55 °C, where it converges. Each
bench prints the supply current and the node voltages of the zero state (the
ready and settle benches just before EN rises), and figures.py refuses a
state that draws over 10 nA or holds a node more than 50 mV from its rail.
The settle bench gave the same figures from the new zero state as from the
old operating point, to the six digits printed.

Results. All figures are from ``signoff run signoff/tsense.toml`` at commit
6efdd3b, which ended SIGNOFF PASS. The ready row holds with about half its
limit to spare, and the slowest start is at ss, 0 °C and 1.6 V. The energy
stretch row is met at 1.6 V and missed at 2.0 V at every corner.

.. list-table:: Supply current with EN low, 55 °C, 2.0 V (pA)
   :header-rows: 1

   * - tt
     - ss
     - ff
     - sf
     - fs
     - margin
   * - 84.0
     - 80.1
     - 90.2
     - 98.4
     - 77.2
     - 901.6

.. list-table:: Ready time (µs) and energy to a ready reading (nJ)
   :header-rows: 1

   * - conditions
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0 °C, 1.6 V
     - 41.3, 0.042
     - 52.3, 0.044
     - 32.3, 0.040
     - 41.6, 0.043
     - 41.1, 0.042
   * - 0 °C, 2.0 V
     - 36.8, 0.056
     - 46.3, 0.059
     - 29.0, 0.054
     - 36.8, 0.057
     - 37.0, 0.055
   * - 55 °C, 1.6 V
     - 35.2, 0.039
     - 44.4, 0.041
     - 27.7, 0.038
     - 35.2, 0.040
     - 35.3, 0.039
   * - 55 °C, 2.0 V
     - 32.6, 0.053
     - 40.7, 0.055
     - 25.9, 0.051
     - 32.6, 0.054
     - 32.6, 0.053

The ready row's margin is 47.7 µs (ss, 0 °C, 1.6 V). The energy row's worst
is 0.0585 nJ (ss, 0 °C, 2.0 V) against 0.05 nJ. At tt, 37 °C and 1.8 V the
reading is ready 35.2 µs after EN rises, having drawn 0.0468 nJ (26.0 pC).
The EN-low current is mostly ngspice's minimum junction conductance (gmin),
so the row errs on the safe side.

Checks. tests/test_ready_energy.py runs the ready bench at tt, 37 °C and 1.8 V
through ``signoff sim``, then the same deck again with ngspice's own ``meas
tran integ`` of VDD times the supply current over the window that figures.py
took, and holds the two energies within 2 %. They agreed to 0.0002 % at commit
6efdd3b. A hand figure misses most of the start-up: the hold capacitors'
charge at the live point (6.50 pF at 0.595 V and 6.34 pF at 0.538 V, 7.3 pC)
and the settled 228 nA over the 35.2 µs (8.0 pC) make 15.3 pC, 1.7 times
short of the 26.0 pC simulated. The start-up device pulls the mirror gate
far down as EN rises, and the supply current peaks at 0.31 mA 0.42 µs after
EN and draws 11.6 pC in the first microsecond (the same run's waveform).
tests/test_figures.py holds the ready time,
the energy and the zero-state checks to hand cases. The fault startup_open
also fails the ready row (500.1 µs at every run), besides settle_vbe.

For a system designer, the block then works as follows:

- Expect a short surge on VDD as EN rises, 0.31 mA at its peak and 11.6 pC
  within the first microsecond at tt, 37 °C and 1.8 V. The supply's
  decoupling must hold VDD through it.
- Raise EN at least 100 µs before the first sample. The reading is within
  0.1 °C of its final value by then at every corner, from 0 to 55 °C and
  1.6 to 2.0 V, and it is 35 µs at tt, 37 °C and 1.8 V. EN must come from a
  logic gate. A slowly rising EN (an RC or a weak driver) can leave the core
  in its zero-current state after EN is high, and the ready time then fails.
- Sample VBE and VBE8 within the ADC interface above (1 pF, 100 µs
  acquisition on each output), then lower EN. EN low draws under 0.1 nA,
  less than a ten-thousandth of the chip's 1 µA sleep current.
- A reading with EN high for 300 µs (100 µs to ready, two 100 µs
  acquisitions) costs about 0.047 nJ to the ready point and then 228 nA at
  1.8 V for the remaining 265 µs, 0.16 nJ in all at tt and 37 °C by hand from
  the op bench's supply current. One reading a second adds 0.16 nW to the
  sleep budget of about 1.8 µW.

Faults
------

Each fault of the specification is planted in the layout by a patch that the
sign-off applies to a copy of the project, which then rebuilds the layout and
runs the fault's row alone on its extraction. In the run at commit a8fe38f
each run completed with no ngspice error in its log, and each row failed:

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - the emitter of one Q2 unit left off the VBE8 wire (1:7)
     - tests/faults/emitter_removed.patch, in pastrel/pnp_array.tcl
     - slope, -5.86 % at ss
   * - M11's drain wire removed
     - tests/faults/startup_open.patch, in layout/tsense.tcl
     - settle_vbe, 100 % at ss, 25 °C
   * - every PTAT segment drawn at half its length
     - tests/faults/resistor_halved.patch, in pastrel/res_array.tcl
     - sized_current, 531 nA at ff

Each fault also fails LVS, which the fault's own run does not judge. Before
the layout existed the same three faults were planted in the schematic and
caught the same way (at commit 9f04f17). Once the configuration names the
layout, a row is judged on the extraction, so the schematic patches no
longer reach it and were removed.

Studies
-------

doc/tsense_tolerance.rst reruns the temp and supply decks at ff with ten times
tighter tolerances (design review finding 1). The largest difference is 0.2 %
of a limit.

doc/tsense_resistor_tc.rst reruns the nominal temp and supply benches with the
model card's coefficient on the PTAT string, which ngspice drops (design review
finding 7). With the committed coefficients the trim error grows to about
+0.2 °C, and coefficients fitted on such a part bring it back to the simulated
figures. The same study reruns the trim row's 40 samples at each corner on the
same dies, and the worst of them, sample 2 at ss, reads +0.36 °C against the
specification's ±1 °C. All these figures are from one run of ``make
resistor-tc`` at commit 51a52e5.

Verilog-A model
---------------

views/tsense.va is a behavioural model of the front end for system
simulation, with the ports of the symbol in the same order. Its parameters
are in views/tsense_fit.vams, which model/va_fit.py writes from the extracted
netlist at tt, and ``make`` compiles both with OpenVAF into
build/osdi/tsense.osdi. ``make va-fit`` reruns the fit. The model describes the
typical part and carries no corner, mismatch or trim.

In ngspice the compiled model is loaded once, either with an ``osdi
build/osdi/tsense.osdi`` line in .spiceinit (as signoff does) or with
``pre_osdi`` in the deck's control section, and placed as an N device:

.. code-block:: text

    Nfront vdd 0 en vbe vbe8 tsense_model
    .model tsense_model tsense
    .control
    pre_osdi build/osdi/tsense.osdi
    .endc

The outputs follow T/T0 with T0 = 310.15 K, written x:

    VBE = Vg (1 - x) + VBE0 x - c (kT/q) ln x
    ΔVBE = ΔVBE0 x + d x ln x

each with a linear and a quadratic term in VDD - 1.8 V and a linear term in
(VDD - 1.8 V)(x - 1). The supply current is a core term quadratic in x and
linear in VDD, plus a term that grows exponentially with temperature and
supply. The supply enters these equations only between 1.6 and 2.0 V, and
outside that range the model holds the values at the nearer end.

Each output has its capacitance to VSS, and the two have their coupling
capacitance. A 2 x 2 conductance matrix, taken from the netlist's output
impedance at 1 Hz, pulls them to the equations' values, so a current drawn
from one output also moves the other. Above the loop's corner the netlist's
outputs see a larger conductance, because the loop no longer follows. The
model gives this with two lag nodes and a second matrix, and the corner is
chosen so that the slowest time constant of the whole network equals the
settle bench's. EN switches at half the supply. While it is low the targets
are zero, resistances equal to the on-resistance of M20 and M21 discharge
both outputs, and the supply current drops to its EN-low value.

The linear network holds only near the targets. A discharged ADC sampler
pulls an output tens of millivolts low, where its PNP carries a small part of
its current and the loop current falls with ΔVBE, so the netlist restores the
output with far less current than the linear network gives. The model adds a
recovery current to each output while EN is high:

    I = Ik x^a [exp(u / (s kT/q)) - 1 - u / (s kT/q)]

Here u is the output's error beyond a knee of 1 mV, limited smoothly to
u / (1 + (u/L)^4)^(1/4) with L = 0.15 V below the target and 0.05 V above
it. Ik (one for each output), the scale s and the exponent a are fitted. The
knee is the upper end of the settle tail over which the fit finds the
netlist settling as one exponential. Within it the term is zero, so the
fitted small-signal network and the DC response are unchanged. The limits
keep the exponential bounded when an output is driven far from its target.
The lower one lies above the largest pull of a 1 pF sampler (about 90 mV at
0 °C) and bends u by 2 % at 80 mV.

The fit switches the adc bench's sample onto each output of the netlist in
turn at 25, 37 and 45 °C: a discharged 1 pF sampler through a 1 kΩ switch for
100 µs, with 20 pA drawn from the other output. It solves the model's
equations for the same six runs with scipy and takes Ik, s and a by least
squares on both outputs' changes from 0.5 to 20 µs after the sample in
0.5 µs steps and from 20 to 60 µs in 2 µs steps. The compiled model then runs
the same six decks in ngspice and must follow that solution.

The figures below are from ``make va-fit`` at commit c60ac43, which runs
``signoff sim signoff/tsense.toml settle --corner tt --at temp=37`` and then
its own decks on that run's extracted netlist.

.. list-table:: Fit at tt
   :header-rows: 1

   * - quantity
     - value
     - from
   * - largest residual of VBE and of ΔVBE
     - 23.7 µV, 5.2 µV
     - 117 operating points, 0 to 55 °C in 5 °C steps and 37 °C, VDD 1.6 to 2.0 V in 50 mV steps
   * - largest residual of the supply current
     - 0.32 %
     - the same points
   * - settle time constant, VBE and VBE8
     - 4.568 µs, 4.561 µs
     - the settle bench's outputs between 1 mV and 1 µV from their final values
   * - output capacitance, VBE and VBE8 to VSS, and between them
     - 6.500 pF, 6.337 pF, 0.027 pF
     - impedance at 100 MHz
   * - output resistance, VBE and VBE8
     - 445.6 kΩ, 159.1 kΩ
     - impedance at 1 Hz, at 37 °C and 1.8 V
   * - loop corner, and the largest impedance error up to 10 MHz
     - 2.315 µs, 2.4 %
     - the impedance swept from 1 Hz, 10 points a decade
   * - discharge resistance, M20 and M21
     - 20.72 kΩ each
     - 10 mV held on each output with EN low
   * - supply current with EN low
     - 53 pA
     - the same run
   * - recovery current Ik, VBE and VBE8
     - 21.67 nA, 19.56 nA
     - the netlist's six runs after the adc bench's sample
   * - recovery scale s and exponent a
     - 0.368 (9.83 mV at 37 °C), 0.344
     - the same runs
   * - largest difference of VBE or VBE8 from the netlist 10 µs after the sample
     - 0.849 mV
     - the same runs, at 25 °C, VBE with the sampler on VBE

.. list-table:: Change of the outputs after the adc bench's sample at 37 °C, netlist and compiled model (mV)
   :header-rows: 1

   * - sampler on
     - after
     - VBE, netlist
     - VBE, model
     - VBE8, netlist
     - VBE8, model
   * - VBE
     - 10 ns
     - -78.34
     - -78.83
     - -0.36
     - -0.39
   * - VBE
     - 10 µs
     - -28.66
     - -29.16
     - -14.52
     - -14.35
   * - VBE
     - 30 µs
     - -1.41
     - -1.23
     - -0.78
     - -0.70
   * - VBE
     - 100 µs
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - VBE8
     - 10 ns
     - -0.34
     - -0.35
     - -72.92
     - -72.93
   * - VBE8
     - 10 µs
     - +4.84
     - +5.04
     - +2.51
     - +2.73
   * - VBE8
     - 30 µs
     - +0.05
     - +0.07
     - +0.03
     - +0.04
   * - VBE8
     - 100 µs
     - 0.00
     - 0.00
     - 0.00
     - 0.00

Over all six runs of the fit the compiled model stays within 0.85 mV of the
netlist at 10 µs and within 0.32 mV at 30 µs, both at 25 °C on VBE with the
sampler on VBE.

The fit refuses a grid point whose supply current exceeds 1 µA or whose
outputs fail the readout's bounds, a residual of VBE or ΔVBE over 50 µV or of
the current over 1 %, a settling tail of fewer than 20 points, one that
departs from a single exponential by more than 0.05 in its logarithm, two
outputs that settle more than 5 % apart, a conductance matrix that is not
passive, an output that is not capacitive at 100 MHz (susceptance at least
100 times the conductance), and an impedance fit off by more than 5 %. For
the recovery it refuses a run whose outputs before the sample are not a live
core's or lie more than 1 mV from the fitted equations, a waveform that is
unreadable or does not span the sample, an Ik or s that is not positive, a
difference from the netlist over 1 mV 10 µs after the sample, and a compiled
model more than 50 µV from the fit's own solution between 0.5 and 60 µs.

The va bench (benches/tsense/va.sch) solves the extracted netlist and the
compiled model in one operating point, each on its own supply, and prints the
differences of VBE and ΔVBE in mV and of the supply current in percent. A
first solution straight at 40 °C and 1.6 V from the sized nodesets was a
false one in a trial run, so the deck starts at 37 °C and 1.8 V and walks to
the run's temperature in 5 °C steps and then to its supply in 50 mV steps,
each step from the previous solution. The two rows of our own read the model
halfway between the fit's points and at the ends of both ranges, against the
0.5 mV that we aim for.

The recovery bench (benches/tsense/recovery.sch) places the netlist and the
compiled model side by side in the same way and gives each the adc bench's
sample at 5 µs, on VBE in a first transient and on VBE8 in a second. For
each output and each sample it prints the model's change 10 µs after the
sample less the netlist's, in mV, and the largest magnitude of the four.
figures.py refuses outputs before the sample that are not a live core's, or
a model more than 2 mV from the netlist there.

.. list-table:: Figures of the recovery bench
   :header-rows: 1

   * - figure
     - output
     - sampler on
   * - vbe_on_vbe_mv
     - VBE
     - VBE
   * - vbe8_on_vbe_mv
     - VBE8
     - VBE
   * - vbe_on_vbe8_mv
     - VBE
     - VBE8
   * - vbe8_on_vbe8_mv
     - VBE8
     - VBE8
   * - recovery_mv
     - the largest magnitude of the four
     -

Our own stretch row va_recovery holds recovery_mv to 1 mV at tt at 25, 37
and 45 °C. The fit reaches 0.85 mV, and 1 mV is the round bound above it
with some margin. A system simulation that samples the outputs through the
model can take each output to be within 1 mV of the netlist's from 10 µs into
the acquisition, while the netlist's VBE still sits 26 to 33 mV low after a
sample on it. By the end of the interface's 100 µs both have recovered to
within microvolts. The bench's three runs take 9.4 s on one worker
(``signoff sim signoff/tsense.toml recovery --corner tt --at
temp=25,37,45 -j 1`` at commit 3aea795, including signoff's own steps), less
than the va bench at the same three temperatures (24 s).

The errors below are from ``signoff run signoff/tsense.toml -j 2`` at commit
3aea795, which ended SIGNOFF PASS.

.. list-table:: Model against the extracted netlist at tt
   :header-rows: 1

   * - row
     - points
     - limit
     - worst
     - where
   * - VBE difference (mV)
     - 25, 37 and 45 °C at 1.8 V
     - ≤ 2
     - 0.0033
     - 45 °C
   * - ΔVBE difference (mV)
     - 25, 37 and 45 °C at 1.8 V
     - ≤ 2
     - 0.0037
     - 25 °C
   * - VBE difference (mV, own stretch row)
     - 0, 2.5 to 52.5 in 5 °C steps, 55 °C, at 1.6, 1.725, 1.875 and 2.0 V
     - ≤ 0.5
     - 0.0237
     - 0 °C, 1.6 V
   * - ΔVBE difference (mV, own stretch row)
     - the same 52 points
     - ≤ 0.5
     - 0.0052
     - 0 °C, 1.725 V
   * - VBE or VBE8 difference 10 µs after the adc bench's sample (mV, own stretch row)
     - 25, 37 and 45 °C at 1.8 V, the sampler on each output
     - ≤ 1
     - 0.841 (0.502 at 37 °C, 0.396 at 45 °C)
     - 25 °C, VBE with the sampler on VBE

Over the va bench's 55 runs the supply current differs by at most 0.32 %, at
0 °C and 1.6 V. tests/test_va_model.py compiles the model and holds an ngspice run
of it to a hand calculation from views/tsense_fit.vams at four points, the
outputs' response to 1 nA to the conductance matrix, and the outputs through
a falling and a rising EN edge to a separate solution of the model's
equations with scipy. It holds the recovery term's current, with the outputs
held by sources at DC, to a hand calculation within the knee, in the fitted
range and beyond both limits, and the outputs within 1 % of their final
values 25 µs after EN rises. tests/test_va_fit.py solves the recovery without
the term against the matrix exponential of the linear network, fits the
term back from runs that its own solution wrote, and holds the fitted output
resistances within 1 % of a DC run of the extracted netlist with 0.2 nA
drawn from and fed into each output, the discharge resistance within 1 % of
the kit's nfet of M20's size alone, and each output's capacitance between the
four hold capacitors by hand (5.90 pF) and 15 % above them. The impedance
sweep is a second measurement of the settling, since a network that settles
with the bench's time constant matches it within 2.4 %.

The model leaves out:

- the start-up itself. In the settle bench's waveform of the same fit run,
  the netlist's VBE reaches 90 % of its final value 7 µs after EN rises and
  overshoots it by 28 mV about 10 µs after, before the settling tail, and is
  within 0.2 % 25 µs after EN rises. The model's outputs rise without
  overshoot and end on the same tail. The recovery term slows their
  approach, and they are within 1 % of their final values 25 µs after EN
  rises (tests/test_va_model.py).
- the recovery from a sampler larger than 1 pF, which the fit has not seen,
  and from a pull beyond 0.15 V, where the recovery term holds its value.
- the switches' rise in resistance with the voltage across them. The
  discharge resistance is taken at 10 mV, so the netlist discharges from
  0.6 V somewhat more slowly.
- the charge of the outputs in the supply current. The output network is
  referred to VSS, so VDD carries only the fitted current.
- noise, the EN inverter's threshold and input capacitance, and the
  supply below 1.6 V or above 2.0 V. The small-signal network is fitted at
  37 °C and 1.8 V alone and the recovery term at 1.8 V and 25 to 45 °C.
  Temperatures outside 0 to 55 °C are extrapolation.

Datasheet
---------

cace/tsense.yaml is the front end's CACE datasheet, and doc/datasheet.md the
page that ``make datasheet`` writes from one run of it on the extracted
netlist, with its plots in doc/datasheet/. The run is CACE's, or the Tcl
runner's where CACE is not installed (see Without CACE below). Neither file
is written by hand.

cace/generate.py writes the datasheet from the locked limits file and the
sign-off configuration, so that each limit is written once. Every row of the
limits file becomes a result of a CACE parameter, with its limit, and a
stretch row's limits do not fail CACE (``fail: false``). Rows share a
parameter only where they read one bench over the same corners, conditions
and samples, so that no row is simulated at another's conditions. The trim
row (tt, ss and ff with 40 samples) and the trim_skew row (sf and fs without
mismatch) hold the same figure and are two parameters, and the slope and
offset rows have parameters of their own. A parameter after the first on a
bench takes the name of its first row. One template a bench serves all of
its parameters: it writes every figure of the bench, and each parameter
reads its own columns of the data file (CACE's variables list holds null
for the others). Beside the locked rows, the datasheet carries the
configuration's own rows on the off and ready benches, because a system
designer needs the current with EN low and the time to a ready reading.

.. list-table:: CACE parameters
   :header-rows: 1

   * - parameter
     - bench
     - rows
     - conditions
     - runs
   * - op
     - op
     - idd
     - all five corners
     - 5
   * - temp
     - temp
     - slope
     - all five corners
     - 5
   * - trim
     - temp
     - trim, wide
     - tt, ss, ff; samples 0 to 40
     - 123
   * - trim_skew
     - temp
     - trim_skew
     - sf, fs
     - 2
   * - supply
     - supply
     - supply_shift
     - all five corners; 25, 37 and 45 °C
     - 15
   * - settle
     - settle
     - settle_vbe, settle_dvbe
     - ss; 25 °C
     - 1
   * - layout
     - Magic's bounding box
     - area
     - none
     - 1
   * - noise
     - noise
     - resolution
     - all five corners
     - 5
   * - va
     - va
     - va_vbe, va_dvbe
     - tt; 25, 37 and 45 °C
     - 3
   * - offset
     - temp
     - offset
     - tt; samples 0 to 40, collated
     - 41
   * - psrr
     - psrr
     - psrr
     - all five corners
     - 5
   * - off
     - off
     - off_current (own row)
     - all five corners; 55 °C; 2.0 V
     - 5
   * - ready
     - ready
     - ready, energy (own rows)
     - all five corners; 0 and 55 °C; 1.6 and 2.0 V
     - 20

The same script writes the templates cace/templates/BENCH.sch from the
front end's xschem testbenches benches/tsense/BENCH.sch, so that CACE and
sign-off run the same circuit and the same control script. A template adds
three things to its bench: a code block with the run's corner library,
mismatch switch, seed, temperature, supply and the netlist under test; the
symbol as CACE places it (``tsense.sym``, which CACE turns into a primitive);
and, at the end of the control script, a call of cace/row.py that writes the
run's figures in SI units to CACE's data file. The figures are those that
benches/tsense/figures.py makes from the bench's data file, or that the bench
prints, so neither CACE nor the template computes a figure of its own. A
figure that is missing or not a number writes no data file, and CACE fails
the run. ``python3 cace/generate.py --check``, in the tests, fails when the
committed datasheet or a template differs from what the script writes.

- Corners: build/cace/corners.lib has a section for each corner of the limits
  file, which includes the kit's files as sign-off's runs do (ss with the high
  resistor and capacitor corner, ff with the low).
- Start-up file: cace/spiceinit sets the kit's two ngspice settings (HSPICE
  compatibility and no model parameter checks) and one thread a run. Without
  the parameter checks being off, ngspice stops at ss on the L = 20 µm PMOS
  bin of M12 (Pclm below zero), as it does for sign-off's own deck when that
  is run without sign-off's start-up file.
- Samples: sample 0 is the run without mismatch on seed 1, and sample k runs
  with mismatch on seed k, as sign-off's runs do. The offset row's spread is
  taken by cace/sigma.py over the collated samples 1 to 40 (n - 1, as
  sign-off takes it).
- Netlist: CACE extracts the layout itself (``-s pex``: Magic with
  capacitance down to 0.01 fF, hierarchical). Sign-off's extraction is flat.

CACE judges a parameter over all its runs. These are its rows' own runs, and
where the rows take samples, the run without mismatch as well. doc/datasheet.md
takes each row over its own corners, conditions and samples, and gives
minimum, typical (tt, no mismatch, 37 °C, 1.8 V), maximum, limit, margin,
sign-off's worst from report.json and CACE's verdict.

The same seed draws another die in CACE than in sign-off. ngspice draws each
device's mismatch in netlist order, and the two netlists order the devices
differently. The CACE temp deck of sample 1 at tt gives a trim error of
-0.0423 °C on CACE's netlist and -0.12745 °C on sign-off's netlist, which is
sign-off's own figure for that sample to the last printed digit (one run of
each, outside make, at commit 73ab602). The 40-sample rows of the two runs are
therefore two draws of the same population: the offset row's sigma is 0.237
mV in CACE and 0.286 mV in sign-off, and 0.265 mV over 400 samples
(doc/tsense_mc400.rst). The nominal figures agree: the supply current at each
of the five corners to six digits, settle_vbe to 2 % of its tiny value, the
resolution within 0.2 % and PSRR within 0.16 dB. These figures are from
``make datasheet`` on a fresh clone at commit cf6161c (CACE run
RUN_2026-12-20_18-13-55, and the sign-off run that it made before it). The
pages at commit fc554f4, before the duty-cycle rows, and at commit 4c23847,
before the skewed corners, gave the same figures for the rows that they hold,
and so did the CACE run of the comparison below, whose page is
doc/datasheet.md. On the duty-cycle rows CACE and sign-off differ by up to
0.7 % in the ready time (51.9 against 52.3 µs at ss, 0 °C and 1.6 V), because
their extractions differ.

``make datasheet`` holds the supply current, greatest over the corners, to
sign-off's worst idd in build/signoff/tsense/report.json within 0.5 %, and
fails otherwise. CI runs the op parameter alone (its five corners) twice, so
that neither path can rot unseen. ``make cace-op`` runs it through CACE with
the same comparison. ``make runner-op`` then puts tests/cases/hidden_cace
first on PYTHONPATH, where a stand-in package fails as a missing CACE would,
and runs the datasheet step on the op parameter. The step must print::

    datasheet: the Tcl runner (cace/runner.tcl) makes this datasheet, because python3 -m cace is missing

and the runner's supply current is held to CACE's from the run before it and
to sign-off's, each within 0.5 %. The whole datasheet through the runner
stays out of CI.

Without CACE
~~~~~~~~~~~~

cace/runner.tcl runs the same datasheet with tclsh, xschem, Magic and
ngspice. ``make datasheet`` takes it when ``python3 -m cace`` fails, and
``make datasheet RUNNER=tcl`` takes it in any case. The runner follows CACE
2.13.0 as its installed source reads, and it writes the same run folder, so
datasheet.py reads either run in the same way.

- Datasheet: tcllib's yaml package reads cace/tsense.yaml. The package loops
  forever on some garbled text (``: :`` is one), so it parses in a child
  interpreter with a budget of one million commands plus 2,000 a byte, about
  a hundred times what the datasheet takes, and a datasheet over the budget
  fails.
- Netlist: xschem netlists schematic/tsense.sch as a subcircuit. Magic then
  reads build/gds/tsense.gds with the kit's generated cells flattened, takes
  the port order from that netlist (``readspice``) and extracts
  hierarchically with ``extract do unique``, ``ext2spice lvs`` and
  ``ext2spice cthresh 0.01``. This is CACE's Magic script for ``-s pex`` line
  by line, but for the folder of the extraction files. The runner extracts
  on every run, where CACE reuses a netlist that is newer than the layout.
- Conditions: the placeholders of a template, in the order of first use,
  take the datasheet's default conditions and then the parameter's own, and
  every combination of their values is a run, the first condition varying
  fastest. A collated condition (the offset row's samples) becomes the inner
  folders of each run. ``CACE[...]`` is evaluated with Python's arithmetic
  (true division, integer ceil and floor), so the seed expression gives the
  same seeds as in CACE.
- Runs: each run has its folder parameters/NAME/run_K with conditions.yaml,
  the substituted template, the symbol made a primitive, cace/spiceinit as
  .spiceinit, the netlist that xschem writes from the template, and the data
  file BENCH_K.data that the template's call of cace/row.py writes. ngspice
  runs in batch mode with one thread, and ``-j`` runs go at once. The layout
  parameter runs Magic's bounding box in parameters/layout, as CACE's
  magic_area does.
- Record: in place of CACE's summary.md, the run folder holds runner.yaml
  with the runner's tools, their versions and the runs of each parameter.
  The runner gives no verdicts. It does not run cace/sigma.py either,
  because datasheet.py takes the offset row's sigma from the samples' data
  files whichever tool made the run.

A run fails and leaves no runner.yaml where the datasheet, a template or the
symbol is missing, a placeholder has no value, xschem writes no netlist,
ngspice exits with an error, or a data file is missing or does not hold a
number for every column. Each message names the parameter and the run.
tests/runner.test holds cases of a missing or garbled datasheet, a missing
template, a placeholder without a value, a failed ngspice run, and a data
file that is missing or garbled. datasheet.py reads a run folder only
when it holds exactly one of summary.md and runner.yaml, and names on the
page which tool made the run. A page from the runner has no verdicts, and its
status column is datasheet.py's own comparison of each worst value with its
limit, as on a page from CACE.

We ran the whole datasheet through both at commit bd3337b, in one fresh
clone and on four cores (``taskset -c 2-5``). ``make -j4 datasheet
RUNNER=tcl`` made runner run RUN_2026-12-20_18-28-20. The extracted netlists
were then removed, so that CACE extracted the layout itself, and ``make -j4
datasheet RUNNER=cace`` made CACE run RUN_2026-12-20_18-41-39.
doc/datasheet.md and its plots are the page of that CACE run. The table
gives the worst value of every row from each run, and their difference as a
percentage of the row's limit (of the larger limit where a row has two).

.. list-table:: Worst value of each row from CACE and from the runner, commit bd3337b
   :header-rows: 1

   * - row
     - limit
     - worst at
     - CACE
     - runner
     - difference (% of limit)
   * - idd (nA)
     - ≤ 800
     - ff
     - 268.213
     - 268.213
     - 0
   * - slope (%)
     - ≥ -3, ≤ 3
     - ff
     - 0.905796
     - 0.905796
     - 0
   * - trim (°C)
     - ≥ -1, ≤ 1
     - ff sample 5
     - -0.108781
     - -0.108781
     - 0
   * - trim_skew (°C)
     - ≥ -1, ≤ 1
     - sf
     - -0.0136157
     - -0.0136157
     - 0
   * - supply_shift (°C)
     - ≤ 0.5
     - sf 25 °C
     - 0.10323
     - 0.10323
     - 0
   * - settle_vbe (%)
     - ≤ 1
     - ss 25 °C
     - 2.98311e-05
     - 2.98311e-05
     - 0
   * - settle_dvbe (%)
     - ≤ 1
     - ss 25 °C
     - 0.00128674
     - 0.00128674
     - 0
   * - area (µm²)
     - ≤ 30000
     - bounding box
     - 26503.9
     - 26503.9
     - 0
   * - resolution (°C)
     - ≤ 1
     - sf
     - 0.490176
     - 0.490176
     - < 0.001
   * - va_vbe (mV)
     - ≤ 2
     - tt 45 °C
     - 0.00327826
     - 0.00327826
     - 0
   * - va_dvbe (mV)
     - ≤ 2
     - tt 25 °C
     - 0.00366145
     - 0.00366145
     - 0
   * - wide (°C)
     - ≥ -1, ≤ 1
     - ff sample 5
     - -0.366088
     - -0.366088
     - 0
   * - offset (mV)
     - ≤ 0.333
     - tt, sigma of 40 samples
     - 0.236639
     - 0.236639
     - 0
   * - psrr (dB)
     - ≥ 40
     - ss
     - 52.7596
     - 52.7596
     - < 0.001
   * - off_current (pA)
     - ≤ 1000
     - sf 55 °C 2 V
     - 98.3751
     - 98.3751
     - 0
   * - ready (µs)
     - ≤ 100
     - ss 0 °C 1.6 V
     - 51.9116
     - 51.9016
     - 0.010
   * - energy (nJ)
     - ≤ 0.05
     - ss 0 °C 2 V
     - 0.0581937
     - 0.0581937
     - < 0.001

No row differs by more than 0.5 % of its limit. We also compared the two run
folders file by file. The 230 substituted templates, conditions.yaml files
and xschem netlists are the same in both, but for the first line of each
netlist, which names the run folder. So are 200 of the 230 data files. The
noise and psrr data files differ in the ninth digit or later, and the ready
data files by up to 0.17 %, which moves the worst ready time by 0.01 µs.
Because the decks are the same, these differences come from the extracted
netlists. The runner extracted the layout twice more at the same commit
(two runs of the op parameter). Against CACE's netlist of its run, the
first of these differs only in the order of the capacitors and in the last
printed digit of one capacitor (17.02067 fF against 17.02068 fF), and the
two runner netlists differ from each other in the same way, in two
capacitors. Every other line is the same and in the same order, so each
device draws the same mismatch, and the 40-sample rows agree to six digits.

400 mismatch samples
--------------------

``make mc400`` runs the temperature bench through ``signoff sim`` with 400
fixed-seed samples (seeds 1 to 400) at tt, ss and ff on sign-off's extracted
netlist, and studies/tsense/mc400.py writes doc/tsense_mc400.rst from each
sample's own figures. It checks each sample's seed in its deck, and its trim
and wide figures against the values that ``signoff sim`` wrote. It is not
part of CI.

On a fresh clone at commit 1c5b6b0 (doc/tsense_mc400.rst) no sample at any
corner falls outside the slope, trim or wide rows. The worst trim error is
-0.148 °C at ff and the worst wide error -0.440 °C, both on seed 1, which is
also one of sign-off's 40 samples, so the tenfold draw found no die worse
than sign-off's worst. At ss it found a worse one than sign-off's ss samples:
+0.126 °C trim and +0.374 °C wide on seed 127, against +0.109 and +0.332 °C
on sample 4 (sign-off at commit 4c23847).
The 3 sigma offset at tt is 0.794 mV against the 1.0 mV of the offset row.
The slope row is judged without mismatch, at +0.75 % at tt; with mismatch
the slope error spans -0.77 to +2.74 % over the three corners, within the
±3 % but with 0.26 % left at ff. The run took 33 min on 8 cores, the build
of the cells included.

Open points
-----------

- The layout has no wire resistance in its extraction ("c", above).
- The 1 dB loss of PSRR after extraction is not traced.
- The extraction and the models give no layout-dependent effects, and the
  stress of the metal over the mirror is not modelled.
- The abstract's signal pins are not on one metal4 track grid (section Views
  for a digital flow).
