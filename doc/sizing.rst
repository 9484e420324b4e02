Sizing
======

``clindb size`` turns a gain span, a step, a differential swing and a sample
rate into the capacitor arrays of the stage, the split of Ca, the unit bounds
and the OTA budgets. It reads a TOML file (``--spec``) or the four flags
``--span``, ``--step``, ``--swing`` and ``--rate`` with a 3.3 V supply unless
``--supply`` says otherwise. It writes build/size/report.md, report.json and
codes.csv, or one line on stderr and nothing else. The netlist and layout
commands run the same sizing, so ``vga_caps`` is always drawn from the searched
split and the chosen chain counts.

Every figure in this note comes from ``make size`` on the commit that added the
note (build/size/report.md), unless the text names another run.

Range
-----

The span over the step rounds to N steps, and the weighted array realises N = 2
to 255. It is built from b0 to b6 in binary steps of Cu/8 and, from N = 128 on,
the termination b7 of (N - 127)/8 Cu. Below 128 steps the termination is not
drawn, and neither are the binary bits that the last code does not use. Every
span gives a ratio x = (G - 1)/(G + 1) between 0 and 1 and Ca = Cx(N)/x, so x
sets no limit of its own. Ca moves in steps of Cu/8, though, and a short array
with a wide span (9 dB in 45 steps, for example) has no split within 0.05 dB of
its span. The kT/C, mismatch, chain and settling bounds decide the rest. Each
limit ends the command with one line that names it, and nothing is written.

``test_range.py`` runs 144 inputs through the command (spans of 0.5, 2, 6 and
18 dB, steps of 0.01, 0.035, 0.1 and 0.5 dB, swings of 0.5, 2 and 4 V, and
rates of 1, 8 and 50 MS/s). On the commit that added this section 45 of them were sized and
99 ended in one line: 45 for a swing above the supply, 18 for a step count
outside 2 to 255, 9 for a step not below the span, 12 for the kT/C bound, 6 for
the settling budget at 50 MS/s, 6 for no split within the span window and 3 for
the chain bound. None ended in a traceback.

Piecewise split
---------------

Ca is split into Ca0, Ca1 and Ca2, and the static selects sel1 and sel2 add
Ca1, Ca2 or both over four code ranges. Cx follows the code in every range.
``clindb.piecewise`` searches Ca0, Ca1 and Ca2 in eighths of Cu and the three
range ends as codes with ``scipy.optimize.differential_evolution``, all six
variables integer, with a fixed seed. It minimises the largest \|INL\| against the
end-point line with two constraints:

- every step is at least 0.25 LSB (DNL of -0.75 or more)
- the span lies within 0.05 dB of the target (6 dB for ``vga_fine``)

Many splits reach the same largest \|INL\|, because it is set by the first range
and the span limit. Among those the search prefers the widest smallest step and
then the lowest rms INL, with a weight of 1e-3, so that the result does not
depend on where the population stops. Seeds 1, 2, 3 and the fixed seed all
return the same split (``test_search_does_not_depend_on_the_seed``).

=======  ===========  =====  =====  =========
range    codes        sel1   sel2   Ca (Cu)
=======  ===========  =====  =====  =========
1        0 to 147     0      0      64
2        148 to 154   1      0      64.25
3        155          0      1      64.5
4        156 to 171   1      1      64.75
=======  ===========  =====  =====  =========

With ideal capacitors this gives a span of 5.958 dB, INL of 1.452 LSB and DNL
from -0.578 to +0.080 LSB. The smallest step is 0.422 LSB (155 to 156). The
coarse enumeration in the plan reached the same 1.452 LSB with a smallest step
of 0.368 LSB. ``test_search_against_exhaustive_grid`` holds the search to an
exhaustive enumeration of 106 400 splits on a reduced grid.

Reference cases
---------------

The letter's case is rebuilt from its equations: 171 codes, Cx up to 21.375 Cu,
and Ca of 64.125 Cu for 6.02 dB, rounded to 64.25 Cu. The INL below is computed
with ideal capacitors and is printed beside the published figures of
"Piecewise linear-in-dB variable gain amplifier to enhance integral
nonlinearity" (section 3), which come from transistor-level simulation. Nothing
is gated on them.

==================================  ==============  ===============
design                              INL (LSB)       published (LSB)
==================================  ==============  ===============
single curve, Ca = 64.25 Cu         2.563           2.94
published split, L2 held            1.329           1.5
search on the letter's structure    1.181
search with four ranges             1.452
==================================  ==============  ===============

The published split has two steps of exactly 0 dB (153 to 154 and 154 to 155).
The search on the letter's structure (Ca1 = 0, Cx held in L2, Ca0 + Ca2 equal
to the single-curve Ca) keeps the letter's Ca0 = 63.25 Cu and Ca2 = 1 Cu but
ends L1 at code 151, not 153. That case is listed in ``signoff/pending`` as
``clindb:case:letter_l1_end``.

The 8-bit case of "A Switched-Capacitor Variable Gain Amplifier for CCD Image
Sensor Interface System" (0.094 dB steps, Ca of 192 Cx steps = 24 Cu, codes 0
to 63) runs through the same code, with ``specs/esscirc_8bit.toml``. Its single
curve gives 0.917 LSB, and a four-range search 0.275 LSB.

Series chains
-------------

The inner node of a chain is the met3 bottom plate and tab of one unit and the
met4 strap to the next unit's top plate. ``clindb.chains`` takes its area and
perimeter from the drawing constants of the layout generator and the met3 and
met4 coefficients of the default extraction style of the kit's Magic tech file.

==========================  ===========  ==============  ========
part                        area (um2)   perimeter (um)  C (fF)
==========================  ===========  ==============  ========
met3 plate and tab          28.18        22.12           1.255
met4 strap over the field   0.85         2.84            0.111
inner node                                               1.367
==========================  ===========  ==============  ========

The weight of an n-unit chain is solved exactly from the nodal equations, and
the count whose weight comes closest to the target is chosen at the nominal
unit and kept at every corner. That gives 7 units for Cu/8, 4 for Cu/4 and 2
for Cu/2.

==========  =========  ===========  ===========  ===========
MIM corner  Cu (fF)    1/2 (Cu)     1/4 (Cu)     1/8 (Cu)
==========  =========  ===========  ===========  ===========
nom         53.05      0.4936       0.2347       0.1173
low         45.48      0.4926       0.2322       0.1136
high        61.35      0.4945       0.2366       0.1203
==========  =========  ===========  ===========  ===========

The light chains raise the DNL at every carry that drops b0 to b2 by about
+0.3 LSB. The largest shift at the low MIM corner is +0.357 LSB (155 to 156),
against the plan's bound of 0.5 LSB. With the chains the predicted INL is
1.571 LSB at nom and 1.600 LSB at low, above the stretch row of 1.5 LSB and
below the binding 2 LSB, and the DNL runs from -0.696 to +0.384 LSB at low.
The span falls to 5.947 dB at low, 0.047 dB above the lower limit of the
gain_span row, because the search settles at the low edge of its span window
and the light chains take a little more. The search itself works on ideal
capacitors.

The model leaves out the coupling of a floating plate to the ``vss`` shields and
to the summing-node tracks beside some chains (design review L2).
``test_chains.py`` holds the solver and the kit's unit to an ngspice ladder of
kit MIM units with the model's node capacitance (2, 4 and 7 units, within 1 %,
seen within 1e-5 %), and the geometry to the merged met3 shapes of every inner
node in the built GDS. The model has not yet been compared with the weights of
the extracted array.

OTA budgets
-----------

Every plate on a summing node loads it, whether the code selects it or not,
because the bits and Ca parts that a code leaves out sit on ``vcm``. The
feedback factor in phi2 is therefore beta = (Ca - Cx)/(Cplates + Cp), with
Cplates = 86.125 Cu at every code. Cp of one node is the wiring of the drawn
array, the OTA's input wiring, a route to the OTA and the gate of one input
device.

- The array part comes from the generator's geometry with the kit's Magic
  coefficients for met4 (area and fringe to the substrate, overlap and fringe
  onto met3, and the sidewall figure between the xp and xn tracks). The top
  plate of each of the 90 units on the node lies over its own bottom plate
  outside the MIM, the stubs run over the field, and the channel tracks over
  the ``vss`` shield.
- The OTA's input wiring is an allowance of 50 fF, and the route 300 um of met4
  over a met3 shield.
- The wiring to the other summing node counts twice in the differential half
  circuit, because that node moves the other way.
- ``clindb size`` leaves out the gate, because the OTA is not sized yet, and
  ``clindb ota`` adds the gate of its input device (0.605 pF at tt) to the
  budget it checks.

The model gives 757 fF from each node to every other net and 152 fF to the
other node, so Cp is 1060 fF without the gate. Magic's extraction of the drawn
vga_caps and vga_ota (``netlist/summing.json``, written by ``make extract``)
gives 503 fF and 175 fF. The model keeps the full fringe terms, which Magic
shields in part, so it lies 34 % above the extraction in all, and a test fails
when either extracted node exceeds it (``test_extracted_nodes_stay_within_the_model``).
The model's coupling of the two nodes alone is 13 % under the extraction,
because it takes the kit's sidewall figure for the tracks and leaves out the
stubs that face each other in the row gaps. That is listed in
``signoff/pending`` (``clindb:review:summing_model_coupling``).

With these figures beta is 0.603 at code 0 and 0.409 at code 171 at the nominal
MIM corner, and the smallest is 0.396 at code 171 at the low corner, which asks
for 68.2 dB of DC gain (74.2 dB with 6 dB more for the dynamic error and
offset). With the gate, the smallest beta is 0.353 and the gain 69.2 dB. The
tables predict 68.2 dB for the OTA at the worst output extreme and corner, so
``clindb ota`` reports that check as missed. The loop bench on the extracted
OTA reads about 3 dB more than the tables at the quiescent point
(``clindb:case:ota_gain_prediction``), and the settling rows measure the
effect of the gain on the stage, so the OTA is not resized here. The miss is
listed in ``signoff/pending`` (``clindb:review:budget_gain_swing``).

The phi2 load on one output at code 171 at the high MIM corner is 5.63 pF. It
contains C_L of 1 pF, Ca(1 - beta) and Cx(1 + beta), Cc + Cs of 4 units, the
90 bottom plates on that output (1.26 fF each) and 0.1 pF for the switches. Cc,
Cs and the switch allowance are estimates until the CMFB and the switches are
drawn and the stage is extracted.

The hold lasts 59.5 ns (half a period less 2 ns of non-overlap and two 0.5 ns
edges). Slewing gets 30 % of it and linear settling to 0.5 LSB the rest, which
asks for a time constant of 6.0 ns, 2.23 mS per input device and 28 V/us on each
output. At a gm/ID of 10 the tail needs 446 uA, about 1.8 mW with the bias. A
rate whose OTA would need more than the 6.6 mW of the specification's power row,
or that leaves no hold time, ends the command with one line.

Equation check
--------------

``clindb.equation`` builds one ngspice transient of all 172 codes from the code
table and the split, with ideal switches, ideal capacitors and a VCVS of gain
1e6, one clock cycle per code. Every code agrees with the tool's gain within
0.001 dB. The worst is -1.8e-5 dB at code 169, which is the 1/(beta A) error of
the VCVS. The same deck with b7 drawn as 4.5 Cu misses by 0.287 dB or more from
code 128 up (``test_equation.py``). ``clindb size`` runs the check every time,
so a missing ngspice ends it with one line.

``make bench`` times ``clindb size`` end to end on one core. On the 8-core
development machine it took 2.61 s (best of 3) against a budget of 5 s.
