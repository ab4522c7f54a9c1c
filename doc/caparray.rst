Capacitor arrays
================

Each integrator has one array of mimunit capacitors. caparray1 holds the
capacitors on OA1's virtual ground (C4, C3, C6 and, where a design has it, C5)
and caparray2 those on OA2's (C2, C1, C7 and C8). Both halves of the
differential circuit sit in the same array. ``kabquadsizer build --spec``
writes the netlist, GDS and LEF of both from src/cells/caparray.rs (placement
and netlist) and src/cells/caparray/draw.rs (layout). Both are listed in the
sign-off library and are clean in DRC, LVS, extraction and the LEF check. The
block's schematic takes them from spice/caparray1.spice and
spice/caparray2.spice.

Ports
-----

Every plate of every capacitor half is a port of its own, so that the block
decides which plates share a net.

.. list-table::
   :header-rows: 1
   :widths: 16 10 40

   * - port
     - layer
     - description
   * - c\ *k*\ p_top, c\ *k*\ n_top
     - met3
     - top plate (met4 over the capm) of half p or n of capacitor C\ *k*, to
       the virtual-ground side, on a bus above the array
   * - c\ *k*\ p_bot, c\ *k*\ n_bot
     - met3
     - bottom plate (met3) of the same half, on a bus below the array
   * - vssa
     - met3
     - both plates of every dummy unit

The pins of half n sit at the left end of their buses and those of half p at
the right end.

Placement
---------

A unit is a 5 × 5 um capm over its own 5.28 × 5.28 um met3 plate, the same cell
as mimunit. The used units sit on a grid with an even number of columns and an
odd number of rows, the smallest that holds them with neither side over 1.5
times the other, and one ring of dummy units surrounds the grid. Each
capacitor's units in half p are placed in pairs point-symmetric about the
centre of the array, and half n is their mirror image about the middle column
line, so each capacitor's centroid lies on the centre and each half's near it.
The smaller capacitors take the places nearest the centre. The one unit left
over by an odd half sits on the middle row, half p right of the centre. Where
the places above the middle row run out, two pairs of the middle row make a
quadruple, with half p once right and once left of the centre, and the side of
its nearer unit alternates from one quadruple to the next. Places that no
capacitor takes are dummies too.

.. list-table:: Arrays of bp1k (``kabquadsizer build --spec designs/bp1k.toml``)
   :header-rows: 1
   :widths: 12 22 12 10 10 18

   * - array
     - capacitors, units in each half
     - grid with ring
     - used places
     - dummies
     - size
   * - caparray1
     - C4 35, C3 35, C6 11
     - 18 × 13
     - 162
     - 72
     - 193 × 98.84 um
   * - caparray2
     - C2 80, C7 1, C8 1
     - 18 × 13
     - 164
     - 70
     - 165.64 × 98.84 um

.. figure:: caparray2.png
   :width: 100%

   caparray2 of bp1k (met2 green, met3 blue, met4 brown, capm hatched),
   drawn from build/gds/caparray2.gds by doc/figures/render_gds.py in
   ``make docs``. The single units of C7 and C8 sit on the middle row at the
   centre, C2 fills the rest, and the ring of dummies surrounds it.

Wiring
------

Rows of units are 1.2 um apart, the bottom-plate spacing of capm.2b. Columns
are paired, and a routing channel runs between the two columns of each pair,
so every unit faces one channel. The pairs are chosen so that no channel
crosses the middle column line, and the right half of the array is drawn as
the mirror image of the left with p and n exchanged. Each half's wiring
therefore has exactly the length and the neighbours of the other's.

Each side of a channel carries, for every capacitor half in its column, one
met2 track for the bottom plates and one met4 track for the top plates. A
bottom plate reaches its track through a met3 stub from the plate's edge and a
via2. A top plate reaches its track through a met4 stub over its own plate's
rim, a via3 down to a met3 jumper under the other top tracks, and a via3 up to
its own track. The top tracks run up to the buses above the array and the
bottom tracks down to the buses below it, so the top and bottom plates of one
capacitor run side by side only along the unit's own stubs. Every track runs
from its farthest unit to the outermost bus of its region, which keeps the
tracks of the two halves equal in length, although the buses of p and n sit at
different heights. The buses span the whole array. The p and n bus of each
plate lie next to each other between two vssa shields, so that each sees the
other and a shield and the ground capacitance of the two halves is the same.
Met4 strips beyond the buses' ends tie the shields to the top plates of the
corner dummies. A met3 strip there would face the corner capm within 1.34 um,
which Magic's capm.11 refuses even for met3 joined to the same plate.

.. list-table:: Wiring dimensions
   :header-rows: 1
   :widths: 34 14 40

   * - item
     - value
     - reason
   * - met2 bottom tracks, width and pitch
     - 0.3, 0.44 um
     - via2 with via2.4 on both sides
   * - met4 top tracks, width and pitch
     - 0.4, 0.7 um
     - via3 with m4.3 and a jumper under its neighbours
   * - stubs, jumpers and buses, width
     - 0.4 um
     - via2 and via3 with 0.1 um on each side
   * - met3 jumpers and buses, from any bottom plate
     - at least 1.2 um
     - capm.2b_a in the kit's deck, and capm.11 in Magic's rules, which
       holds met3 of another net 1.34 um from the capm
   * - bus region, from the ring's plates
     - 1.2 um
     - as above
   * - buses and shields, pitch
     - 0.7 um
     - m3.2

Met3 that is part of a plate, a bottom stub or a dummy bridge is joined to a
plate and is held only to m3.2 and m3.3cd. A met3 tab of one unit that reaches
into the 1.2 um gap toward another unit's capm fails Magic's capm.11, which is
why nothing but bridges between two dummies enters those gaps.

Dummies are tied by bridges to their neighbouring dummies. Across a plain gap a
bridge is met3, met4 and a row of via3 between them, so it joins both plates
of both units. Across a channel it is met3 only, so that the tracks pass over
and under it, and each dummy's top plate drops onto it through a via3 on a
short met4 tab. Every dummy must reach the outer ring through other dummies,
and the generator refuses a placement in which capacitor units enclose one.
vssa is labelled on the bridge between the two lowest dummies of the first
column.

Extracted capacitance
---------------------

``make layout-ratios`` runs ``signoff extract signoff/biquad.toml mimunit
caparray1 caparray2``, which writes the netlists that Magic extracts after a
successful match, and then reads them with checks/layout_ratios.py. A MIM
device counts with the kit's model, 2 fF/um² over sides grown by 0.15 um
(53.045 fF for a unit), and every wiring capacitor between two ports counts
in the capacitor whose two block nets it joins, so that, with c3p_top and
c4p_top both on vg1p, wiring from c3p_top to c4p_bot counts in C4.

.. list-table:: Capacitors of bp1k as extracted (``make layout-ratios`` on the tree that adds this page)
   :header-rows: 1
   :widths: 10 8 14 14 14 14

   * - capacitor
     - units
     - devices, fF
     - wiring, fF
     - total, fF
     - total in kit units
   * - C2
     - 80
     - 4243.600
     - 195.570
     - 4439.170
     - 83.687
   * - C3
     - 35
     - 1856.575
     - 85.893
     - 1942.468
     - 36.619
   * - C4
     - 35
     - 1856.575
     - 85.071
     - 1941.646
     - 36.604
   * - C6
     - 11
     - 583.495
     - 26.488
     - 609.983
     - 11.499
   * - C7
     - 1
     - 53.045
     - 2.376
     - 55.421
     - 1.045
   * - C8
     - 1
     - 53.045
     - 2.376
     - 55.421
     - 1.045

Every figure of half n equals that of half p to the printed digit, as the
mirrored drawing intends. Most of the wiring is the fringe between the edges
of each unit's plates, which Magic gives as 2.308 fF for the lone mimunit and
between 2.37 and 2.46 fF per unit in the arrays. The kit's model already holds
that fringe in its grown sides, so the extracted total reads 4.6 % over the
hand calculation, but it is added to every unit alike and the ratios hold.
The capacitance that no capacitor takes is stray. Between two top plates or
two bottom plates it moves no charge into a virtual ground, and the largest
pieces are the buses of the two halves of one plate (112.2 fF between c2p_top
and c2n_top). Capacitance from one half's top plate to the other half's bottom
plate of the same capacitor takes charge off that capacitor in differential
operation. It is 5.0 fF for C2 and 3.4 fF for C3.

Checks
------

Layout ratios
~~~~~~~~~~~~~

checks/layout_ratios.py runs the z-domain model of model/zdomain.py on each
half as read and on the differential reading, in which each capacitor is the
mean of its halves less the mean of the capacitance from each half's top plate
to the other half's bottom plate. f0 and Q of each must lie within 0.5 % of the
table of build/bp1k/ratios.toml. It exits 1 on a miss and 2 on an input that
it cannot read, and it needs every capacitor of the table in exactly one array.

.. list-table:: Layout-ratio check of bp1k (``make layout-ratios``)
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - reading
     - f0, Hz
     - error
     - Q
     - error
   * - table
     - 1000.860
     -
     - 4.99936
     -
   * - half p, half n
     - 1000.036
     - −0.082 %
     - 4.99932
     - −0.001 %
   * - differential
     - 1000.736
     - −0.012 %
     - 5.00124
     - +0.038 %

The reading was compared once with the response bench. ``signoff sim
response --schematic --corner tt --samples 0`` ran the block's schematic with a
configuration whose caparray1 and caparray2 took their extracted netlists in
place of their schematics, once and outside CI, in three variants made by
deleting wiring capacitors from those netlists. The variant that keeps only the
devices and the wiring between each capacitor's own nets moves f0 by −0.080 %,
Q by −0.003 % and the gain by −0.004 dB from the schematic arrays, where the
check's halves read −0.082 %, −0.001 % and −0.003 dB.

.. list-table:: Response bench at tt with the extracted arrays of bp1k
   :header-rows: 1
   :widths: 36 14 12 14

   * - arrays
     - f0, Hz
     - Q
     - gain, dB
   * - schematic
     - 1000.58
     - 4.9598
     - −0.065
   * - extracted, capacitors' own nets only
     - 999.78
     - 4.9596
     - −0.069
   * - extracted, without capacitance to ground
     - 1000.13
     - 4.9410
     - −0.098
   * - extracted, whole
     - 1000.09
     - 4.9380
     - −0.104

The stray between the halves (193 fF between vg1p and vg1n, 160 fF between
outp and outn) loads the OTAs and lowers Q by a further 0.38 %, and the
capacitance to ground by 0.06 %. The ideal charge model of the check cannot
see that loss, which depends on the OTAs' gain and settling.

checks/tests/test_layout_ratios.py types extracted netlists of a small design
and holds the check to them: a wiring capacitance just inside and just past
0.5 % on f0 (on C8) and on Q (on C3), unequal halves in both orders, wiring on
shared nets, capacitance across the halves, the kit's formula on two device
sizes, and missing or garbled inputs. After the extraction,
checks/tests/extracted_arrays.py compares the reading with two other methods.
C6 must read within 1 % of 11 times the extracted mimunit (device and its
plate-to-plate wiring), and reads 0.18 % above it. C2's devices must read
within 2 % of 80 × 2 × 5.15² fF, and read exactly that. C2's total with its
wiring is 4.61 % over that hand calculation, past the 2 % that the second
method allows, and stands in signoff/pending as layout:c2-total-hand, which
the test holds listed while the miss lasts.

Common centroid
~~~~~~~~~~~~~~~

checks/centroid.py reads the GDS with the klayout module, finds the nets by
connectivity from the pin labels (via3 on a capm joins it to met4 only), and
takes each capm as a unit with its top and bottom net. It holds, in pitches of
6.48 um:

* every capacitor's centroid, both halves together, within 0.1 of the centre
  of all capm in x and in y,
* each half of four units or more within 0.5,
* the halves mirror images about the vertical centre line within 5 nm,
* each half's unit count equal to ratios.toml, with every capacitor of the
  table in one of the arrays.

The centre and the centroids are physical, so the channels count. In ``make
centroid`` on bp1k the largest half offset is 0.116 pitches (C3p of caparray1),
and every capacitor's centroid lies on the centre.
checks/tests/test_centroid.py draws small arrays and holds the check to one C2
unit swapped with a dummy, unequal offsets in two capacitors in both orders,
offsets just inside and just past both bars, halves that are not mirrored, a
wrong count, and missing labels or files.

Other designs
~~~~~~~~~~~~~

The arrays of the ten other specifications of tests/cases that ``build``
accepts (bp10k, bp12k5_8x, bp1k_q0707, bp1k_q10, bp1k_q20, bp5k, hp1k, lp1k,
lp2k_6db and notch1k) were built and run through ``signoff run --only
drc,lvs,pex,lef`` with a configuration whose library held mimunit, caparray1
and caparray2 of that design, then extracted, and both checks run on them, once
and outside CI. Every array is clean in DRC, LVS, extraction and the LEF
check, and both checks pass for every design. The largest f0 error is −0.129 %
(hp1k) and the largest half offset 0.154 pitches (C1p of hp1k). Before the
middle row's quadruples alternated sides, the centroid check failed notch1k,
bp5k, bp12k5_8x and lp2k_6db, with half offsets of 0.69 to 1.33 pitches.

Fault
-----

The fault c3_unit_lvs of signoff/biquad.toml draws one C3 unit of half p
without its capm. LVS must find caparray1 one unit short. The layout-ratio
check cannot read that array, because signoff extract writes no netlist for a
layout that does not match its schematic. The fault's Q part waits for the
block's layout (layout:fault-c3-unit in signoff/pending).
