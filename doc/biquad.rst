Biquad
======

The biquad cell holds the whole filter: two OTAs (OA1 and OA2, cell ``ota``),
each with its switched-capacitor CMFB (cell ``cmfb``), the bias cell, the clock
generator (cell ``clkgen``), one capacitor array for each integrator (cells
``caparray1`` and ``caparray2``) and the switch network of unit transmission
gates (cell ``tgate``). ``kabquadsizer build --spec designs/bp1k.toml`` writes
its netlist to spice/biquad.spice from src/cells/biquad.rs. The clkgen and both
arrays have no layout yet, so the sign-off library does not list them, and
their subcircuits are written into spice/biquad.spice after the block's own.
Each also has a netlist of its own (spice/clkgen.spice, spice/caparray1.spice
and spice/caparray2.spice). The block has no layout yet, and its benches run on
this schematic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 40

   * - port
     - direction
     - description
   * - inp, inn
     - input
     - differential input, common mode at vcm
   * - outp, outn
     - output
     - differential output of OA2, valid at the end of phase 2
   * - vcm
     - input
     - common-mode reference, 0.9 V
   * - ibias
     - input
     - bias reference, 100 nA into the pin
   * - clk
     - input
     - clock, 100 kHz, vddd swing; phase 1 while it is high
   * - vdda, vssa
     - supply
     - analog supply and ground
   * - vddd
     - supply
     - clock generator and switch drivers, on vssa

Circuit
-------

Each half of the differential circuit is a copy of the two-integrator loop of
Figure 4.2(a) of "Time Multiplexed Switched Capacitor Filters" (Section
4.2.1). The virtual ground of a half is the OTA input that inverts to that
half's output, so half p of OA1 has its virtual ground vg1p on the inn pin of
OA1 and its output v1p on outp. The inputs inp and inn feed half p and half n.

.. list-table::
   :header-rows: 1
   :widths: 8 18 18 24

   * - capacitor
     - top plate (met4)
     - bottom plate (met3)
     - array
   * - C1
     - vg2
     - in
     - caparray2
   * - C2
     - vg2
     - out
     - caparray2
   * - C3
     - vg1
     - out
     - caparray1
   * - C4
     - vg1
     - v1
     - caparray1
   * - C5
     - switched, to vg1 or vcm
     - switched, to in or vcm
     - caparray1
   * - C6
     - switched, to vg1 or vcm
     - switched, to out or vcm
     - caparray1
   * - C7
     - switched, to vcm or vg2
     - switched, to in or vcm
     - caparray2
   * - C8
     - switched, to vcm or vg2
     - switched, to v1 or vcm
     - caparray2

A capacitor with no units in the design (C1 and C5 of a band-pass) has no
units, ports or switches.

Switch network
~~~~~~~~~~~~~~

Every switched capacitor has four switches in each half. The switches on the
top plate, which faces a virtual ground, close on the early phases (p1, p2).
The switches on the bottom plate close on the delayed phases (p1d, p2d), so at
the end of each phase the top plate opens first and the charge that the
capacitor keeps does not depend on the bottom-plate switch or on its
parasitics.

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 16 16

   * - capacitor
     - top, phase 1 (p1)
     - bottom, phase 1 (p1d)
     - top, phase 2 (p2)
     - bottom, phase 2 (p2d)
   * - C5
     - vg1
     - in
     - vcm
     - vcm
   * - C6
     - vg1
     - out
     - vcm
     - vcm
   * - C7
     - vcm
     - in
     - vg2
     - vcm
   * - C8
     - vcm
     - v1
     - vg2
     - vcm

C5 and C6 thus charge into OA1 in phase 1 and are cleared in phase 2, and C7
and C8 sample their input to vcm in phase 1 and give the charge to OA2 in
phase 2. Each switch is as many unit tgates in parallel as the 5·R·C rule of
the ratios page gives (one for every switch of bp1k), each a separate
instance. Both CMFBs take the early phases (p1, p1b, p2, p2b), so that Cr is
across the outputs in phase 2, as the loop predictions of the OTA page assume.

Clock generator
~~~~~~~~~~~~~~~

The clkgen is a NAND latch of two sides. The side of phase 1 gates clk with
p2db, the complement of the delayed phase 2, and the side of phase 2 gates the
inverted clock with p1db. A phase can therefore rise only after the other
delayed phase has fallen. Behind each NAND, a slow inverter (nfet and pfet
0.42/6 um) gives the early phase through two drivers (p1b, then p1), and a
second slow inverter gives the delayed phase through two more (p1d, then p1db).
The delayed edge trails the early one by about one slow stage. Every other
device is the unit tgate's own nfet (0.42/0.15 um) or pfet (0.84/0.15 um), and
the NAND's devices are 0.84 um wide. The cell runs from vddd.

The drivers are sized for the heaviest phase line, counted through every tgate
of the switch network and of both CMFBs (14 unit tgates on p1 and p1b for
bp1k). The load is the gate capacitance of that many pfets of the unit tgate,
taken from the gm/ID table's cgg at 0.5 and 1 um and carried down to 0.15 um,
plus 10 fF of wiring. A driver of k unit inverters gives a 10 to 90 % edge of
2.2 · 2·R·C / k, with R the larger on-resistance of the unit tgate's devices at
the rails (the first and last point of its tgate table) and the factor 2 for a
driver in saturation. The fewest k that keeps the edge within 2 ns at every
corner is used, which is one for bp1k.

Capacitor arrays
~~~~~~~~~~~~~~~~

Each array holds both halves of its capacitors as whole mimunit instances, with
no multiplier. The used units sit on a grid with an even number of columns and
an odd number of rows, the smallest that holds them with neither side over 1.5
times the other, and one ring of dummy units surrounds the grid. Every
capacitor's units in half p are point-symmetric about the centre of the array,
and half n is their mirror image about the middle column line. The one unit
left over by an odd half sits on the middle row, half p right of the centre
and half n at its mirror place. The smaller capacitors take the places nearest
the centre. Places that no capacitor takes are dummies too, and every dummy has
both plates on vssa. The placement is the one that the array's layout will
follow.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 14 14

   * - array
     - capacitors, units in each half
     - grid with ring
     - used places
     - dummies
   * - caparray1
     - C4 35, C3 35, C6 11
     - 18 × 13
     - 162
     - 72
   * - caparray2
     - C2 80, C7 1, C8 1
     - 18 × 13
     - 164
     - 70
