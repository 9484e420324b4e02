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
least. Devices wider than 100 um are drawn as equal parallel instances. The
summing-node switch carries every plate on its node (86.125 units at cap high),
the sizing's model of the node's wiring in the differential half circuit
(1.06 pF) and the gate of one OTA input device (0.605 pF), in place of the
0.3 pF allowance that gave it 48.5/145.5 um before (design review S4).

=================  =======  =====  =======  =======  ===========================
switch             phase    count  Wn (um)  Wp (um)  load
=================  =======  =====  =======  =======  ===========================
ca_in, ca_fb       phi1/2   4      38       114      Ca at code 171, 3.97 pF
cx_in, cx_fb       phi1/2   4      23       69       Cx at code 171, 1.31 pF
sel_b0 to sel_b2   static   6      1        3        b0 to b2
sel_b3             static   2      1.5      4.5      b3
sel_b4             static   2      2.5      7.5      b4
sel_b5             static   2      4.5      13.5     b5
sel_b6             static   2      8.5      25.5     b6
sel_b7             static   2      6        18       b7
sel_ca1            static   2      1.5      4.5      Ca1
sel_ca2            static   2      3        9        Ca2
sum_cm             phi1e    2      60       180      summing node, 6.95 pF
out_short          phi1     1      9        27       1 pF on one output
park               static   20     as sel   as sel   the plate of its selector
cs (four a half)   phi1/2   8      2        6        Cs, 2 units
=================  =======  =====  =======  =======  ===========================

Each park switch has the size of its selector. An unselected plate moves no
charge, but the summing-node step at the start of phi2 kicks it through its
capacitor, and with 1/3 um parks that tail was still 0.1 LSB over the last
20 ns of the hold at ss (design review B8). The Cs switches are fixed small
pairs, because they move two units. Each complement comes from an own
inverter. A clock inverter is sized at a fanout of
4 by gate width onto the PMOS gates of its phase, which gives 26.5/79.5 um for
phi1, 22.5/67.5 um for phi1e and 24.5/73.5 um for phi2. The inverters of the
bits and selects are 1/3 um.

Finger rule of the drawn switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch and inverter cells will draw every transistor in fingers of at most
20 um, each of equal width, so a device of width W becomes ceil(W/20 um)
fingers (a 114 um PMOS of ca_in becomes 6 fingers of 19 um). The OTA keeps its
one finger per netlist instance. With this rule the stage grows from 150 to
217 switch and inverter devices, and a codes run on the extracted array and
OTA took 1.40 times the schematic run in the middle of ten pairs on one core
(doc/ci_times.md, Cost of a drawn finger count). The projected 2-core CI of
the drawn stage is 19.6 to 20.8 minutes, within the 45 minutes asked for, with
room for the switch wiring that no run has yet. One finger per instance would
save about 2 minutes, but would leave single gates of 57 to 80 um on the clock
edges and long thin cells. Magic extracts one device per finger, so the
drawn stage is timed again at this count before its benches join CI.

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

- The settling and ``settling_pvt`` rows are met on the schematic at every
  corner and sample, with ss the worst at 0.322 LSB in the run of the table. The output always falls
  short of its final value, so the error is the OTA's.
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
