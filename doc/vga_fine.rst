vga_fine
========

``vga_fine`` is the fine stage of the VGA: two halves of a switched-capacitor
gain cell around the capacitor array ``vga_caps`` and the OTA ``vga_ota``, with
complementary switches, own inverters for every complement and a
switched-capacitor CMFB. ``clindb stage`` writes the netlist
(netlist/vga_fine.spice) from the array plan and the switch plan, and the codes,
settle and noise benches (benches/codes.sp, settle.sp and noise.sp) from the code
table. ``signoff run`` holds the committed files to the ones just built. The stage has no layout yet, so its
rows are held on the schematic.

Operation
---------

In phi1 the bottom plates of Ca and of the selected Cx units sit on the input of
their own half, the summing nodes ``xp`` and ``xn`` sit on ``vcmx`` through the
phi1e switches and the outputs are shorted together. phi1e falls 1 ns before
phi1, so the charge is taken against ``vcmx``. In phi2 the Ca plates move to the
output of their own half and the Cx plates to the output of the opposite half,
which gives G = (Ca + Cx)/(Ca - Cx). A plate that is not selected stays on
``vcm`` through a park switch in both phases.

``xp`` drives the ``inn`` input of the OTA and ``xn`` drives ``inp``, because
``inp`` pulls ``outn`` down through its cascode. The Ca plates of a half share
the node ``ca0p`` (``ca0n``), on which Ca1 and Ca2 hang behind their select
switches, and the Cx plates share ``cxp`` (``cxn``), on which every bit hangs
behind its own selector. Only four phase switches per half carry the signal.

The CMFB has two units (Cc) from each output to ``vcmfb`` and two units (Cs) per
half that sit between ``vcm`` and ``vbcm`` in phi1 and across Cc in phi2. The
output common mode then settles at vcm + (V_load - vbcm), and ``vbcm`` comes
from the replica inside ``vga_ota`` (design review R3).

Ports
-----

==========  ==========  ===================================================
port        direction   function
==========  ==========  ===================================================
inp, inn    input       differential input, common mode ``vcm``
outp, outn  output      differential output, 2 Vpp differential full scale
b0 to b7    input       Cx bits, static during operation
sel1, sel2  input       Ca1 and Ca2 select, static
phi1        input       sampling phase, 3.3 V
phi1e       input       early phase of the summing-node switches, 3.3 V
phi2        input       hold phase, 3.3 V
vcm         input       signal common mode, 1.65 V
vcmx        input       OTA input common mode, 1.35 V from ``clindb ota``
ibias       input       10 uA reference current into the cell
vdd, vss    supply      3.3 V and ground
==========  ==========  ===================================================

Switches
--------

Every switch is a pair of nfet_g5v0d10v5 and pfet_g5v0d10v5 at L = 0.5 um with
Wp = 3 Wn. ``clindb switches`` sizes each one at the on-resistance peak of a
10/30 um reference pair over the 1.15 to 2.15 V swing at ss and 2.97 V, which is
1036 ohm at 1.66 V at -40 C and 766 ohm at 1.74 V at 85 C, so that its R C stays
within its share of tau/5 at both temperatures (design review R9). A phase
switch and the selectors behind it split that share so that their gate width is
least. Devices wider than 100 um are netlisted as equal parallel instances. The
summing-node switch carries every plate on its node (86.125 units at cap high),
the sizing's model of the node's wiring in the differential half circuit
(1.06 pF) and the gate of one OTA input device (0.605 pF) (design review S4).

Every switch is also sized for the drawn switches on the node it charges. An
open drawn switch adds 6.8 fF + 3.43 fF per um of Wn to each of its terminal
nodes (junctions, gate overlap and the cell's wiring, with the other terminal
at AC ground), and its on-resistance is taken as 1.02 times the reference
scaled by 1/Wn. Both figures come from the drawn cells below. The widths are
solved again until they stay put, which takes a few passes. The drawn loading
moved every phase switch up (ca_in from 38 to 42.5 um, cx_in from 23 to 30 um,
sum_cm from 60 to 63.5 um, out_short from 9 to 12 um). The Ca selectors grew
most (sel_ca1 from 1.5 to 7 um, sel_ca2 from 3 to 11 um), because their
plates are 2 and 4 units and their share of tau/5 is the small one, so the
two drawn switches on each plate outweigh the plate.

=================  =======  =====  =======  =======  ==================================
switch             phase    count  Wn (um)  Wp (um)  load, of which drawn switches
=================  =======  =====  =======  =======  ==================================
ca_in, ca_fb       phi1/2   4      42.5     127.5    Ca at code 171, 4.35 pF (381 fF)
cx_in, cx_fb       phi1/2   4      30       90       Cx at code 171, 1.69 pF (380 fF)
sel_b0 to sel_b2   static   6      1        3        b0 to b2 (21 fF)
sel_b3             static   2      1.5      4.5      b3 (24 fF)
sel_b4             static   2      3        9        b4 (34 fF)
sel_b5             static   2      5.5      16.5     b5 (51 fF)
sel_b6             static   2      10.5     31.5     b6 (86 fF)
sel_b7             static   2      7.5      22.5     b7 (65 fF)
sel_ca1            static   2      7        21       Ca1 (62 fF)
sel_ca2            static   2      11       33       Ca2 (89 fF)
sum_cm             phi1e    2      63.5     190.5    summing node, 7.17 pF (225 fF)
out_short          phi1     1      12       36       1 pF on one output (324 fF)
park               static   20     as sel   as sel   the plate of its selector
cs (four a half)   phi1/2   8      2        6        Cs, 2 units
=================  =======  =====  =======  =======  ==================================

Each park switch has the size of its selector. An unselected plate moves no
charge, but the summing-node step at the start of phi2 kicks it through its
capacitor, and with 1/3 um parks that tail was still 0.1 LSB over the last
20 ns of the hold at ss (design review B8). The Cs switches are fixed small
pairs, because they move two units. Each complement comes from an own
inverter. A clock inverter is sized at a fanout of 4 by gate width onto the
PMOS gates of its phase, which gives 31/93 um for phi1, 24/72 um for phi1e and
29/87 um for phi2. The inverters of the bits and selects are 1/3 um.

Finger rule of the drawn switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch and inverter cells draw every netlist device in fingers of at most
20 um, each of equal width and on the 5 nm grid, so a device of width W
becomes ceil(W/20 um) fingers, or one more where that width is off the grid
(a 63.75 um PMOS instance of ca_in becomes 5 fingers of 12.75 um). The OTA
keeps its one finger per netlist instance. When this rule was chosen, a codes
run on the extracted array and OTA with 217 switch and inverter devices took
1.40 times the schematic run in the middle of ten pairs on one core
(doc/ci_times.md, Cost of a drawn finger count), and the projected 2-core CI of
the drawn stage was 19.6 to 20.8 minutes. The resized stage draws 267 switch
and inverter fingers (``bench/bench_cells.py`` counts them per cell), so the
stage is timed again at this count before its benches join CI.

Drawn cells
-----------

Each switch size and each inverter size of the stage is its own cell, and the
eight CMFB units are one more. ``clindb stage`` writes the netlist of every cell
beside the netlist of ``vga_fine`` (and all of them together in
netlist/vga_cells.spice), and ``clindb cell-layouts`` draws them from those
netlists, so a patch of the sizing reaches the layout. ``signoff run`` holds
every cell to the kit's full DRC decks, to LVS with every port and device size,
and extracts it with R and C. ``make check`` runs the ring check on every cell.

A switch or inverter cell is two rows. The NMOS fingers sit in a row inside a
p-tap ring, and the PMOS fingers in a row inside an n-tap ring in an n-well,
with n-tap columns wherever a p-diffusion would end more than 14 um from a
tap. Drain and source leave each finger downwards to met2 tracks under its
row, and the gate leaves upwards to a track above. Every net has a met3 trunk
at the left of the cell, labelled at its upper end, and an outer p-tap ring
tied to ``vss`` holds the whole. The rows, rings and trunks are drawn by the
same generator as the OTA (src/clindb/layout/rows.py).

==========  ============================  ==================
port        switch cell                   inverter cell
==========  ============================  ==================
a, b        the two switched nodes        --
on          NMOS gate, closed when high   --
off         PMOS gate, its complement     --
in, out     --                            input and output
vdd, vss    supply and ground             supply and ground
==========  ============================  ==================

``vga_cmfb`` holds Cc (two units from ``vcmfb`` to each output) and Cs (two
units from ``csfbp`` to ``csoutp`` and from ``csfbn`` to ``csoutn``) in two
rows of four, each element in common centroid, with a ring of 16 dummy units
on ``vss`` and a p-tap guard ring. It reuses the unit, the dummy ring and the
routing of ``vga_caps``. Its ports are ``vcmfb csfbp csfbn outp outn csoutp
csoutn vss``, and the ring check holds its dummy and guard rings as it does the
array's.

The table gives every cell of the stage as drawn at this revision, from the CI
run of this revision (sizes from ``clindb cell-layouts``, areas and wiring
capacitance from ``signoff run``, counts from ``bench/bench_cells.py`` on
``make extract``). The wiring figure is signoff's total of the extracted
capacitors, so it includes the couplings between the cell's own ports. The
extracted cells also hold 24 to 292 resistors each, which the stage's own
extraction will carry into every bench run.

===================  ================  =======  ============  =====  ======  ===========  ===========
cell                 used by           fingers  size (um)     area   wiring  devices      nodes
                                       n + p                  (um2)  (fF)    schematic,   schematic,
                                                                             extracted    extracted
===================  ================  =======  ============  =====  ======  ===========  ===========
vga_sw_42p5_127p5    ca_in, ca_fb      4 + 10   44.8 x 53.8   2410   146     3, 14        6, 87
vga_sw_30_90         cx_in, cx_fb      2 + 5    35.2 x 63.4   2233   107     2, 7         6, 57
vga_sw_63p5_190p5    sum_cm            4 + 10   44.8 x 65.4   2928   190     3, 14        6, 94
vga_sw_12_36         out_short         1 + 2    30.2 x 60.4   1822   64      2, 3         6, 27
vga_sw_1_3           b0 to b2          1 + 1    28.5 x 34.4   980    27      2, 2         6, 20
vga_sw_1p5_4p5       b3                1 + 1    28.5 x 36.4   1037   30      2, 2         6, 22
vga_sw_3_9           b4                1 + 1    28.5 x 42.4   1208   36      2, 2         6, 24
vga_sw_5p5_16p5      b5                1 + 1    28.5 x 52.4   1493   47      2, 2         6, 24
vga_sw_10p5_31p5     b6                1 + 2    30.2 x 56.7   1709   60      2, 3         6, 29
vga_sw_7p5_22p5      b7                1 + 2    30.2 x 49.2   1483   50      2, 3         6, 27
vga_sw_7_21          Ca1               1 + 2    30.2 x 47.9   1445   49      2, 3         6, 27
vga_sw_11_33         Ca2               1 + 2    30.2 x 57.9   1747   61      2, 3         6, 33
vga_sw_2_6           Cs                1 + 1    28.5 x 38.4   1094   32      2, 2         6, 22
vga_inv_31_93        phi1              2 + 5    30.8 x 64.5   1987   97      2, 7         4, 51
vga_inv_24_72        phi1e             2 + 4    29.1 x 60.4   1760   82      2, 6         4, 43
vga_inv_29_87        phi2              2 + 5    30.8 x 62.3   1920   93      2, 7         4, 50
vga_inv_1_3          bits, selects     1 + 1    24.1 x 34.4   829    23      2, 2         4, 18
vga_cmfb             Cc and Cs         8 MIM    63.5 x 37.1   2355   105     8, 24        8, 71
===================  ================  =======  ============  =====  ======  ===========  ===========

The pictures in doc/cells are rendered from the GDS of each cell by ``clindb
picture`` (KLayout in batch), for example doc/cells/vga_sw_42p5_127p5.png and
doc/cells/vga_cmfb.png.

On-resistance and loading after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``clindb switches --extracted build/extracted`` (run by ``make switches``)
characterises the phase-switch cells as signoff extracted them, with the sweep
of the reference pair (ss, 2.97 V, 85 C and -40 C, the switch closed, 1.15 to
2.15 V), and their schematic cells beside. It measures what every open cell
of the stage adds to each terminal by an .ac run at 1 MHz, with the terminal at
1.15, 1.65 and 2.15 V and the other terminal at 1.65 V, and keeps the largest.
Each phase switch must then have its drawn R times its load, plates and every
drawn switch on its node, within its share of tau/5, and every drawn peak must
lie within 5 % of its schematic cell's. The command exits non-zero on any miss.
A transient charge run agrees with the .ac figure within 0.01 % at two points
(``test_charge_agrees_with_the_ac_figure``).

On signoff's R C extraction, Magic puts a resistor between every finger and its
wiring that holds about one square of HV diffusion (100 to 110 ohm on an nfet,
205 to 215 ohm on a pfet), or in some cells 24 to 67 ohm, and it does not
follow the finger's width. A 1 um nfet finger gets 100.6 ohm and a 15 um one
106.9 ohm (``bench/bench_cells.py``, port a to each terminal), where the
contact column and the diffusion to the channel come to an ohm or two, and
the kit's models already hold the source and drain resistance. The check
therefore takes every gating figure with those resistors shorted and the
wiring beyond them kept, and it runs the cells as extracted beside. The
difference stays listed in signoff/pending (``clindb:switches:extracted_ron``).

Before the resize, ca_in's cell (38/114 um) peaked at 273.5 ohm at 1.66 V
at -40 C on its schematic (1036 ohm x 10/38 = 272.6 ohm scaled from the
reference pair), 273.6 ohm on signoff's C extraction, 275.0 ohm on the R C
extraction with the terminal resistors shorted, and 335.0 ohm on the R C
extraction as it is (ngspice runs of the sweep deck on signoff's extraction of
c076bd6). Each of its terminals carried 137 fF with the switch open, against
49 fF on the schematic cell, whose devices carry no diffusion. ca_in then
missed its 1.085 ns share (1.43 ns with the R C extraction as it is, and
1.18 ns with the drawn loading alone, worked by hand from 275.0 ohm and the
measured loading of ca0p), so the sizing now counts the drawn cells.

The resized phase switches on the CI run of this revision:

==================  =========  ===========  =========  ==========  =========  ==========  ==========
switch (cell)       R drawn    R schematic  R as       node load   R C        share       met
                    (ohm)      (ohm)        extracted  (fF)        (ns)       (ns)
                                            (ohm)
==================  =========  ===========  =========  ==========  =========  ==========  ==========
ca_in, ca_fb        241.1      244.5        257.9      4356        1.050      1.085       yes
cx_in, cx_fb        349.6      346.4        370.1      1691        0.591      0.601       yes
sum_cm              164.8      163.6        207.9      7172        1.182      1.202       yes
out_short           875.3      868.1        890.8      1326        1.160      1.202       yes
==================  =========  ===========  =========  ==========  =========  ==========  ==========

Every worst peak is at -40 C, at 1.65 or 1.66 V. At 85 C ca_in's drawn cell
peaks at 181.8 ohm at 1.74 V against 180.4 ohm on its schematic (in
build/switches/extracted.json). An open sum_cm cell adds 224 fF to
its summing node, which the sizing's summing-node figure, and so beta and the
settle and noise decks, does not count yet (``clindb:review:summing_switch_loading``).

Figures of the stage from its cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs carry the OTA and the switch, inverter and CMFB cells as
netlisted, not as drawn. Netlisting the stage from its cells, with every
device size kept (c076bd6), left the codes and settle figures bit for bit as
they were at ada227a at every corner and sample, in one ``signoff run`` of
each commit. The noise figures
moved by up to 0.5 %, within the noise bench's run-to-run spread, because
trnoise does not repeat (two runs of ada227a and 68eb4f0, whose decks are the
same, differ by up to 0.6 %). The resize for the drawn cells (c823c55) then
moved the rows as below, one ``signoff run`` of each commit.

=================  ==============  ==============  ==============  =====================
row                tt              ss              ff              20 samples
                   c076bd6 to      c076bd6 to      c076bd6 to      c076bd6 to
                   c823c55         c823c55         c823c55         c823c55
=================  ==============  ==============  ==============  =====================
gain_span (dB)     5.9621, 5.9620  5.9613, 5.9614  5.9631, 5.9633  5.9609 to 5.9633,
                                                                   5.9608 to 5.9634
monotonic (dB)     0.0094, 0.0097  0.0094, 0.0095  0.0096, 0.0095  0.0082 to 0.0098,
                                                                   0.0084 to 0.0099
dnl (LSB)          0.732, 0.721    0.731, 0.728    0.725, 0.729    0.720 to 0.766,
                                                                   0.715 to 0.759
inl (LSB)          1.542, 1.539    1.523, 1.524    1.532, 1.546    1.527 to 1.571,
                                                                   1.512 to 1.568
settling (LSB)     0.223, 0.224    0.349, 0.351    0.170, 0.171    0.205 to 0.241,
                                                                   0.206 to 0.242
noise (mV)         0.151, 0.149    0.170, 0.166    0.129, 0.127    0.150 to 0.152,
                                                                   0.148 to 0.149
power (mW)         2.526, 2.540    2.308, 2.319    2.718, 2.738    --
=================  ==============  ==============  ==============  =====================

The linearity rows moved by at most 0.014 LSB (INL at ff), the settling rows
by at most 0.002 LSB and the power by under 1 %, with the larger clock
inverters. The noise fell by 1.4 to 2.9 %, more than its run-to-run spread.
That drop was not traced to its cause.

Common mode
-----------

``clindb ota`` chooses ``vcmx`` = 1.35 V, 40 mV above the lowest value that
keeps the tail saturated at ss and -40 C, and ``clindb stage`` prints the phi2
common modes that the tool predicts. The tool takes the output at ``vcm`` and
the summing nodes at ``vcmx`` plus the same shift.

====  ========================  ============================
      phi2 output CM (V)        phi2 summing-node CM (V)
====  ========================  ============================
tool  1.650 at tt, ss and ff    1.350 at tt, ss and ff
====  ========================  ============================

The codes bench prints both at the end of phi2 of its last cycle, and its
figures are in the results below.
``test_common_modes_against_the_tool`` holds the bench to the tool within 50 mV
at tt. The output sits higher than ``vcm`` because the replica is a quarter of a
load, so ``vcmfb`` sits 13 to 15 mV above ``vbcm`` in the loop bench, and the
phi1e switches inject charge onto the summing nodes as they open.

Codes bench
-----------

benches/codes.sp runs the stage at 8 MS/s with 1 pF on each output, 8 cycles
at code 0 from the phi1 operating point, then one cycle for every code with the
input sign alternating (+0.45 V and -0.45 V differential) and a zero-input
cycle after code 0, every 20th code and code 171. benches/codes.py takes the
offset from the zero-input cycles, interpolated linearly in code, and the gain
of each code from its one output less that offset (doc/benches.rst). The deck
replaced one of 40 warm-up cycles and two cycles a code, whose run cost twice
as much. The one-core times are in doc/ci_times.md.

The figures below come from ``signoff run signoff/vga_fine.toml`` in the CI run
of commit 8f9568d on 8 cores (build/signoff/vga_fine/spec/codes), the first run
of the one-cycle deck in CI. ss is 2.97 V at 85 C with cap high, ff is 3.63 V at
-40 C with cap low, and the 20 samples are the mismatch samples at tt. 1 LSB is
the span over 171. The spec rows judge the samples, and the ``_pvt`` rows judge
tt, ss and ff.

=============  =========  ==============  ===============  ===============  ==========  ==========
run            span (dB)  least step      largest |DNL|    largest |INL|    output CM   summing CM
               5.9 - 6.1  (dB) >= 0       (LSB) <= 1       (LSB) <= 2       (V)         (V)
=============  =========  ==============  ===============  ===============  ==========  ==========
tt             5.962      0.0094 (155)    0.732 (155)      1.540 (82)       1.677       1.383
ss             5.961      0.0094 (155)    0.731 (155)      1.523 (84)       1.671       1.378
ff             5.963      0.0095 (155)    0.728 (155)      1.530 (86)       1.668       1.377
20 samples     5.961 to   0.0082 to       0.718 to         1.523 to         1.667 to    1.374 to
               5.963      0.0098          0.766            1.570            1.683       1.389
=============  =========  ==============  ===============  ===============  ==========  ==========

Against the two-cycle deck in the CI run of commit 49e11a0, on the same
netlists, the span moved by at most 0.0003 dB, the DNL by at most 0.005 LSB and
the INL by at most 0.008 LSB at all 23 runs.

The gain span, monotonic, DNL and INL rows are met on the schematic at every
corner and sample. The rows themselves stay in ``signoff/pending`` until the
stage is drawn and extracted. The INL stretch row (1.5 LSB) is missed by 0.02 to
0.07 LSB. With the 1/3 um park switches (CI run of c4aa8f0) the INL was 1.507
to 1.549 LSB over the samples and 1.521 LSB at tt, and the DNL within 0.01 LSB
of these.

The smallest step lies at the boundary from code 155 to 156, where Ca2 is
switched in. It is 0.27 LSB on the schematic against 0.42 LSB with ideal
capacitors, because b0 is drawn as 7 units in series for the inner-node
parasitic of the layout, and the schematic has no such parasitic, so its b0 is
Cu/7 and 14 % heavy. The curve of the drawn weights gives the same step
(0.2705 LSB at code 155) and an INL of 1.526 LSB at code 84. With the chain
model the tool predicts 0.338 LSB and 1.571 LSB for the extracted array.

Tool against schematic
----------------------

``test_schematic_gain_follows_the_tool`` runs the committed bench at tt and
compares every code with the tool. On commit bffb2e3 the largest difference
from the tool's predicted curve (codes.csv, with its chain model) was 0.0129 dB
at code 147, and from the curve of the drawn weights 0.0030 dB. The test holds
the second within 0.01 dB (0.29 LSB), which covers the OTA's static error of
1/(beta A) = 0.0084 dB at the 66.8 dB budget and beta = 0.468, and the first
within that bound plus the largest gap between the two curves (0.0159 dB),
which is the chain parasitic that the schematic lacks.
``test_schematic_figures_against_the_drawn_curve`` holds the span within
0.02 dB and the DNL at the boundary code within 0.1 LSB of the drawn curve.

Simulation accuracy
-------------------

The bench runs gear integration with reltol = 3e-3, trtol = 40 and a largest
step of 5 ns, about 85 time points a cycle, with ngspice's KLU solver. KLU took a
run at tt from 109 s to 83 s on a loaded machine and gave the same figures
within 1e-8 at tt, ss, ff and two samples. The settle and noise decks stall
after their operating point with KLU, so they keep the default solver. At code 171 the output slews for
about 20 ns after phi2 rises and then settles linearly, within 0.1 mV of its
final value by 47 ns. Steps of 10 or 20 ns ring through that settling and leave
the output up to 10 mV off at the end of phi2. An earlier deck with 20 ns
steps reported an INL of 2.90 LSB at tt and 2.66 LSB at ss, where runs with
reltol = 1e-3 and 2 ns steps gave 1.52 to 1.53 LSB. With 5 ns steps code 171 lies within 3e-4 dB of the tight run.
The comparison test above is what caught the error, so it stays in the suite.

The one-cycle deck has the numerical error of a single cycle at each code,
where the two-cycle deck averaged two. We ran variants of it on the netlists of
commit 49e11a0 with signoff's model headers, outside the repository, and
compared them with the two-cycle deck of the CI run of that commit at all 23
runs.

- Code by code the two decks differ by up to 0.03 LSB in INL and 0.05 LSB in
  DNL, for every spacing of the zero-input cycles from 4 to 20 codes, so this
  is the spread of the solver and not of the offset interpolation.
- The largest |DNL| and |INL| are where the row looks. A variant with the
  zero-input cycles every 16 codes read the DNL at sample 17 0.025 LSB below
  the two-cycle deck. Both decks rerun at reltol = 1e-3 with 2 ns steps agreed
  within 0.002 LSB there (0.739 and 0.742 LSB), so the gap was the error of the
  committed tolerances at code 155, not a property of the method.
- The committed spacing of 20 codes gave the figures of the table above, within
  0.008 LSB of the two-cycle deck at every run.
- A start with a servo on ``vcmfb`` (as in the settle bench) and 2 start cycles
  in place of 8 settles within 2 uV from the first cycle and would save 6
  cycles, but it moved the INL at sample 17 by 0.021 LSB against the two-cycle
  deck, with a sign that alternates with the input over the top codes, so it
  was not taken.

Settle bench
------------

benches/settle.sp runs the stage at codes 0 and 171 with a full-scale step of
each sign, and benches/settle.py takes the error at the end of the hold from the
stage's own summing nodes and pair drains by charge conservation, in LSB of
2 V/1024 (doc/benches.rst). The ideal copy beside it is a cross-check that must
have settled. The figures below come from the same ``signoff run`` as the codes
bench, with the 10-cycle deck. signoff supplies the extracted ``vga_caps`` to both the stage and its
copy, as ``signoff help spec`` documents, while the rest of the stage is the
schematic.

=============  ============  ============  ============  ============  ==========  ==========
run            error at 0    error at 171  settling      stage less    power       output CM
               (LSB)         (LSB)         (LSB) <= 0.5  copy at 171   (mW)        (V)
=============  ============  ============  ============  ============  ==========  ==========
tt             -0.137        -0.207        0.207         -0.209        2.52        1.671
ss             -0.192        -0.322        0.322         -0.308        2.30        1.670
ff             -0.107        -0.158        0.158         -0.196        2.71        1.669
20 samples     -0.146 to     -0.221 to     0.197 to      -0.327 to     2.33 to     1.662 to
               -0.130        -0.197        0.221         -0.035        2.73        1.676
=============  ============  ============  ============  ============  ==========  ==========

The settle deck now takes beta from the summing-node wiring of the extracted
array and OTA (doc/benches.rst), 0.563 at code 0 and 0.382 at code 171 in place
of 0.620 and 0.420. In the CI run of 8cb0a5e on 8 cores the figure at code 171
reads -0.222, -0.347 and -0.170 LSB at tt, ss and ff, and -0.240 to -0.204 LSB
over the 20 samples, so the rows are still met with ss the worst at 0.347 LSB.
At code 0 it reads -0.147, -0.206 and -0.114 LSB. Power and the output common
mode did not move. The smaller beta raises the figure by about 8 %, and the
output against the charge-transfer reference of the run's own network reads
-0.212, -0.290 and -0.131 LSB at code 171 (design review S3), so the figure
reads the larger error at every corner and misses the 0.02 LSB hold at ss and
ff (``clindb:case:settle_against_transfer``). With the summing-node switch at
60/180 um (CI run of 68eb4f0 on 8 cores) the figures move by at most 0.002 LSB
(0.349 LSB at ss). On the schematic at ff the output against its drawn gain
then misses by -0.202 LSB at code 0, more than the figure's 0.171 LSB at its
worst code, so there the figure no longer bounds the output error within
0.02 LSB (``clindb:case:settle_injection_ff``).

- With only ``vga_caps`` extracted, and the OTA and the switch, inverter and
  CMFB cells as netlisted, the settling and ``settling_pvt`` rows are met at
  every corner and sample, with ss the worst at 0.322 LSB in the run of the
  table. The output always falls short of its final value, so the error is the
  OTA's. With the drawn OTA and switch cells in the stage, the stage fails
  ``settling_pvt`` at ss.
- Over the 20 samples the figure spans 0.024 LSB. The stage less its copy,
  which was the figure before this change, spans 0.29 LSB at code 171 in the
  same run, because the copy's array has its own mismatch draw (design review
  B2).
- The ideal copy moved by at most 0.015 LSB over the last 20 ns of the hold
  (ff, code 171), against 0.05 LSB. With the 1/3 um park switches it moved by
  0.103 LSB at ss at code 0, and the run was refused (design review B8).
- The power stretch row (6.6 mW) is met with 2.30 to 2.73 mW.

We compare the figure with two references. Without mismatch the two arrays are
equal, so the stage less its copy holds the settling error and the copy's own
error. On the schematic array, which has no parasitic capacitance, the gain of
a code follows from its drawn units, and the output less that gain times the
input is the whole error at the end of the hold (design review P1). The
schematic rows come from the runs of ``test_hold_benches`` and the extracted
rows from the ``signoff run`` above.

==================  ============  ============  ============  ============  ============  ============
run                 figure at 0   copy at 0     output at 0   figure at     copy at 171   output at
                    (LSB)         (LSB)         (LSB)         171 (LSB)     (LSB)         171 (LSB)
==================  ============  ============  ============  ============  ============  ============
tt, schematic       -0.137        -0.098        -0.175        -0.204        -0.199        -0.201
ss, schematic       -0.192        -0.213        -0.121        -0.285        -0.301        -0.226
ff, schematic       -0.106        -0.081        -0.164        -0.158        -0.201        -0.075
tt, extracted       -0.137        -0.128                      -0.207        -0.209
ss, extracted       -0.192        -0.186                      -0.322        -0.308
ff, extracted       -0.106        -0.112                      -0.158        -0.196
==================  ============  ============  ============  ============  ============  ============

- At tt at code 171 the three agree within 0.005 LSB, and
  ``test_summing_node_figure_against_the_copy_at_the_top_code`` holds the
  figure within 10 % and 0.01 LSB of the copy there.
- The row takes the worst code, and there the figure reads at least the output
  error less 0.006 LSB at tt, ss and ff (0.158 against 0.164 LSB at ff, where
  code 0 is the worst). ``test_settling_figure_bounds_the_output_error`` allows
  0.02 LSB, because the output readings move by about 0.01 LSB with the time
  step (design review P3).
- At code 0 the figure reads 0.04 to 0.06 LSB less error than the output at tt
  and ff and 0.07 LSB more at ss. That part follows a signal-dependent charge
  at the phase edges, which the figure does not hold (doc/benches.rst), and it
  stands as ``clindb:case:settle_code0_injection``.
- The copy has a static error of its own of -0.083 to +0.126 LSB against its
  drawn gain, which its drift gate cannot see. The gaps to the copy at code 0
  at tt and at code 171 at ff are mostly that error, and they stand as
  ``clindb:case:settle_code0_against_copy`` and
  ``clindb:case:settle_ff_against_copy``.
- The drain term is needed. Without it the figure at code 171 at tt on the
  schematic would read -0.144 LSB, 28 % under the output error. The drain term
  gives -0.060 LSB there and the summing-node term -0.144 LSB.
- The feedback factor and the gate-drain share are taken at tt. The tables give
  the pair a gate-drain capacitance of 0.213 pF at ff and -40 C and 0.154 pF at
  ss and 85 C, against 0.179 pF at tt.

By hand, the static error from the gain of the OTA's tables, averaged over the
step between the quiescent point (76.5 dB) and the full-scale point (the mean
of 70.4 and 77.8 dB) and divided by beta = 0.473, is 0.179 LSB at tt, and the
dynamic error from gm, the hold load and the 59.5 ns hold is below 0.001 LSB.
``test_hold_benches`` gives 0.204 LSB at tt on the schematic, 1.14 times the hand
figure, and holds the ratio within 0.7 to 1.4. At ss the figure is 0.2853 LSB
with the committed step and 0.2853 LSB with half of it. The power by hand is the
OTA's 2.32 mW at tt from the tables plus 1098 um of PMOS gate on the
complements switched at 8 MS/s with 2 fF/um, 2.514 mW against 2.519 mW in the
bench. The test holds the power within 15 %.

Noise bench
-----------

benches/noise.sp runs .noise in the static phi2 state at code 171 with the loop
closed at DC, and then the sampled kT/C from trnoise sources at the inputs
(doc/benches.rst). The figures below come from the same ``signoff run``, with
the 27-cycle deck. The ``noise`` row judges the 20
samples and ``noise_pvt`` judges tt, ss and ff.

=============  ============  ============  ============  ==========  ==============
run            hold (mV)     sampled (mV)  total (mV)    sampled     output offset
                                           <= 0.56       gain        (mV)
=============  ============  ============  ============  ==========  ==============
tt             0.109         0.093         0.143         1.954       0.50
ss             0.126         0.100         0.161         1.916       0.45
ff             0.089         0.083         0.121         1.966       0.55
20 samples     0.108 to      0.092 to      0.1424 to     1.936 to    -0.89 to 1.79
               0.109         0.094         0.1442        1.968
=============  ============  ============  ============  ==========  ==============

The trnoise size now takes the pair's gate and the extracted summing-node
wiring as Cp (design review S4), 13 % larger than with the 0.3 pF allowance.
In the CI run of 8cb0a5e on 8 cores the sampled part reads 0.105, 0.114 and
0.093 mV at tt, ss and ff, and the total 0.151, 0.170 and 0.129 mV, with
0.1505 to 0.1522 mV over the 20 samples. The noise rows keep a margin of 3.3
at ss.

- The noise rows are met with a margin of 3.5 at ss in the run of the table. Every output sat within
  1.8 mV of ``vcm`` in the static phi2 state.
- The sampled part is the gain of the outputs on the sampled inputs times the
  size. The spread of the 100 draws themselves was 0.082 to 0.110 mV.
- The hold-phase part under-reads the closed switches, which the kit gives
  negative thermal noise (design review R7).

Three checks in the test suite tie the figures to hand calculations and to
simulations of their own, all at tt on the schematic.

- Hold noise. ngspice's device summary of the bench's own .noise splits the
  11808 uV^2 of hold noise into the input pair's channel noise (3765 uV^2), the
  cascodes (3647), the switches and inverters (2579), the pair's flicker noise
  (989), the loads (812) and the rest of the OTA (13). The pair's part is
  61.3 uV against sqrt(2 kT gamma/(beta C_L)) = 59.8 uV with gamma = 1, and
  ``test_hold_noise_against_a_hand_calculation`` holds the ratio within 0.85 to
  1.15, so a bench that reads half or double the power fails (design review
  B5). The loads read 0.69 of their own hand figure, because the cascode
  sources shunt them, so only the pair is held.
- Sampled noise against kT/C. The sampled part by hand is sqrt(2 kT (Ca + Cx +
  Cp))/(Ca - Cx) = 94.8 uV with the unit at cap low, against 93.3 uV in the
  test's run, and ``test_sampled_noise_against_kt_over_c`` holds the two within
  5 %.
- Trnoise size against the sampling network. A static .noise of the phi1
  network at code 171 (the committed array with the kit's MIM, every closed
  switch a resistor of its on-resistance and Cp on each summing node) gives a
  charge of 0.14200 fC rms on each summing node, against 0.14204 fC of
  sqrt(kT (Ca + Cx + Cp)). Referred to the input through Ca + Cx that is
  31.08 uV, and ``test_trnoise_size_against_the_sampling_network`` holds the
  trnoise size of 33.75 uV within 10 % of it. The size is 8.6 % larger, nearly
  all of it because the deck sizes at cap low (design review B4). With the gate
  and the extracted wiring in Cp the network gives 34.59 uV and the deck's size
  is 38.10 uV, 10.2 % larger, so the test now holds the size that the same
  formula gives at the nominal MIM corner, the corner of the network, within
  10 %, and requires the deck's size at cap low to be the larger.

Faults
------

Two ``[[fault]]`` entries apply tests/faults/b7_4p5cu.patch, which draws b7 as
4.5 Cu in the array plan while the code table still counts 5.5 Cu, and rebuild
the netlists and the layout. One must fail spec:gain_span_pvt and the other
spec:dnl_pvt, the same figures at tt, ss and ff, so each reruns 3 codes runs
and not the 20 samples one after another. Both were caught on the 20 samples
in the CI run of bffb2e3, and on the three corners in a ``signoff run`` of the
working tree after 77dbf0b on 2 cores (5.662 to 5.665 dB of span and 8.766 LSB
of DNL), where the fault step took 164 s against 537 s for the same step with
the 20-sample rows on 8 cores beside other jobs. Without the unit the gain from code
128 up falls by about 8 steps, so the span is 5.662 to 5.664 dB against the
5.9 dB limit, and the step from code 127 to 128 is -0.26 dB, a DNL of 8.74 to
8.80 LSB against 1 LSB.
