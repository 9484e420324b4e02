vga_caps
========

``vga_caps`` holds the reference capacitor Ca and the variable capacitor Cx of
both halves of ``vga_fine`` in one common-centroid array of cap_mim_m3_1 units.
The netlist and the layout are generated from the same array plan
(``clindb.caps.ArrayPlan``), so the two cannot drift apart.

Array
-----

Each half holds 105 units of W = L = 5 um, about 53 fF each at the typical
corner. The weights follow equation (2) of "Piecewise linear-in-dB variable gain
amplifier to enhance integral nonlinearity". The Ca split (Ca0 = 64 Cu,
Ca1 = Cu/4, Ca2 = Cu/2) and the unit count of every chain come from
``clindb size`` (doc/sizing.rst), and the netlist and layout generators run the
same sizing, so they always draw the searched split.

========  ===========  ==========================================
element   weight (Cu)  realisation
========  ===========  ==========================================
b0        1/8          one chain of 7 units
b1        1/4          one chain of 4 units
b2        1/2          one chain of 2 units
b3        1            1 unit
b4        2            2 units
b5        4            4 units
b6        8            8 units
b7        5.5          5 units and a chain of 2 units
ca0       64           64 units
ca1       1/4          one chain of 4 units
ca2       1/2          one chain of 2 units
========  ===========  ==========================================

A chain runs from the summing node through its units to the bottom-plate net.
The inner nodes carry no switch. Each inner node carries about 1.37 fF to the
substrate, so an 8-unit chain would give only 0.77 of Cu/8, and the chain model
draws b0 with 7 units (0.94 of Cu/8 at the nominal corner). Each inner node is the met3 plate of one unit
and the met4 top plate of the next, joined by a short met4 strap, and the units
of a chain are stacked in one column.

Ports
-----

=================  =========================================================
port               function
=================  =========================================================
xp, xn             summing nodes (top plates of the p and n halves)
b0p .. b7p         bottom plates of the Cx bits of the p half
ca0p, ca1p, ca2p   bottom plates of the Ca parts of the p half
b0n .. ca2n        the same for the n half
vss                dummy plates, shields and guard ring
=================  =========================================================

Placement
---------

The 210 active units sit on a 15 x 15 grid with a pitch of 9.7 um by 7.2 um.
The n half occupies the point mirror of the p half, so every element of the two
halves together has its centroid exactly at the array centre. Elements with an
even count of single units (b4, b5, b6 and most of ca0) are placed in quads,
which also centres each half on its own. The chains and b3 cannot be centred
within a half, and the largest offset is 4 sites (ca2). A linear gradient then
moves the two halves in opposite directions, and the differential gain cancels
it to first order.

The met3 plate of every chain unit but the last is a floating inner node, and
any wire under it adds to the capacitance that the chain loses its weight to.
The chains are therefore placed as one block around the centre column, so that
in every row the units with floating plates form one unbroken run. A site inside
a run holds a spare unit, and every other unit of the row can reach the side of
the array without passing under a floating plate.

The 15 sites left over (seven in the centre column inside the chain block and
four mirrored pairs at the ends of the centre row and column) hold spare units
with both plates on ``vss``. A ring of 64 dummy units surrounds the active grid, so the array is
17 x 17 sites. The dummy plates merge into one met3 plane tied to ``vss``.

Routing
-------

- Top plates are on met4. Each unit that ends on a summing node has a short stub
  that leaves its plate into the row gap below it and runs to a vertical track
  in the channel beside its column (p half to the right, n half to the left).
  The xp tracks join a met4 bus above the guard ring, and the xn tracks a bus
  below it.
- Bottom plates leave through a tab on the upper edge of the plate, drop through
  via2 and a met1 jog to a horizontal met2 track that runs under the row. The
  track leaves the row on the side that has no floating plate in its way (p nets
  prefer the left, n nets the right) and ends on a met3 bus of its net outside
  the guard ring. A net with buses on both sides is joined by a met2 connector
  that runs below the xn bus, where no summing-node wire lies. Every port is
  labelled on one of its buses.
- A met3 strip tied to ``vss`` runs down every channel under the summing-node
  tracks. A bottom-plate track passes under a summing-node wire only under that
  strip or under a unit plate, and the summing-node stubs run in the row gaps,
  where no track lies.

The shields are tied to ``vss`` and not to ``vcm`` as in the plan, because the
array has no ``vcm`` port and its dummy plane is already a quiet ``vss`` plate.
Both are AC ground in the hold phase.

Three tests hold the built GDS to these rules:
``test_no_bottom_plate_wire_under_a_summing_node_without_met3``,
``test_no_track_under_a_floating_chain_plate`` and
``test_every_driven_plate_has_an_exit``. Each of the first two also runs on a
copy with a planted wire and must fail there.

The summing-node tracks still run beside some chain units in the channels, and
a track 1 um from a floating plate couples about 0.3 fF to it (design review
L2). That loss is left to the chain model, which will be checked against the
extracted array.

Guard ring and ring check
-------------------------

A closed p-tap ring (tap, licon, li1, mcon and met1) surrounds the dummy ring
and is tied to the met3 ``vss`` plane through via stacks at its four corners.
The ``vss`` pin is on that plane, so the ring reaches the pin only through metal.

Extraction cannot see a missing dummy or guard ring, so ``make check`` runs the
ring check (``clindb.ringcheck``, with ``--array`` for this cell). It fails when
an outer grid position holds no unit or a unit with a plate off ``vss``. It
also fails when the array has no closed p-tap ring around it, or when any
closed tap ring is not wired to its supply through metal and vias. The array's
extent is that of its capm together with the met3 plates under it, so a ring
that clears the capm but cuts a dummy's plate fails. The substrate is never
taken as a connection. doc/vga_ota.rst gives the rules for MOS devices.

Figures
-------

The figures below come from ``make layout`` and from
``signoff run signoff/vga_fine.toml`` on the build of the searched split (the
commit that added doc/sizing.rst), in which LVS matched 210 devices and 25 ports.

=======================  ===============================
figure                   value
=======================  ===============================
size                     192.5 um x 136.9 um
area                     0.0263 mm2
units                    289 (210 active, 15 spare, 64 dummy)
wiring capacitance       2617 fF (Magic, parasitics "c")
=======================  ===============================
