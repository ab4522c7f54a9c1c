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
The delayed edge trails the early one by about one slow stage, whose delay
grows with the square of its length. Every other device is the unit tgate's
own nfet (0.42/0.15 um) or pfet (0.84/0.15 um), and the NAND's devices are
0.84 um wide. The cell runs from vddd.

The drivers are sized for the heaviest phase line, counted through every tgate
of the switch network and of both CMFBs (14 unit tgates on p1 and p1b for
bp1k). The load is the gate capacitance of that many pfets of the unit tgate,
taken from the gm/ID table's cgg at 0.5 and 1 um and carried down to 0.15 um,
plus 10 fF of wiring. A driver of k unit inverters gives a 10 to 90 % edge of
2.2 · 2·R·C / k, with R the larger on-resistance of the unit tgate's devices at
the rails (the first and last point of its tgate table) and the factor 2 for a
driver in saturation. The fewest k that keeps the edge within 2 ns at every
corner is used, which is one for bp1k.

At the fastest corner (ff, 1.98 V, −40 °C) the delayed edge must trail the
early one by at least twice the 2 ns edge that the drivers are sized for, so
that a top-plate switch is off before its bottom-plate switch starts to open.
Both non-overlap gaps must be as long. The slow inverters are 6 um long, the
shortest whole or half micron that meets this. The table gives the gaps at ff
and 1.98 V for the lengths that were tried. For each length the netlists were
built again, and each figure comes from the ff deck that ``signoff sim
signoff/biquad.toml supply --corner ff --schematic`` then left in
build/signoff, run in ngspice on one thread with vdd set to 1.98 V and a
measurement of the early-to-delayed gap of phase 2 added.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 14 14

   * - length
     - early to delayed, phase 1, ns
     - early to delayed, phase 2, ns
     - non-overlap, 1 to 2, ns
     - non-overlap, 2 to 1, ns
     - phase 1 length, us
   * - 4 um
     - 2.21
     - 2.08
     - 6.3
     - 5.9
     - 4.992
   * - 5 um
     - 3.22
     - 3.40
     - 9.3
     - 9.3
     - 4.988
   * - 5.5 um
     - 3.70
     - 3.91
     - 11.3
     - 10.9
     - 4.986
   * - 5.75 um
     - 4.21
     - 4.32
     - 11.4
     - 11.1
     - 4.985
   * - 6 um
     - 4.37
     - 4.71
     - 12.5
     - 11.5
     - 4.983

The length does not set the time of the response bench. Its tt and ss decks
from ``signoff sim signoff/biquad.toml response --corner tt --schematic`` (ss
with ``--samples 0``), run in ngspice on one core with each length, took 72
and 50 s with 4 um and 71 and 51 s with 6 um.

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

Benches
-------

Both benches drive the block from sources on its ports, with clk a 100 kHz
pulse of vddd swing whose rising edge, the start of phase 1, falls 20 ns after
each multiple of the period. ibias takes 100 nA. Each run starts from the
settled state, with .ic on both integrator outputs (0.9 V) and on the control
nodes of both CMFBs (0.64 V, their value at tt), and the CMFBs take the control
nodes the rest of the way within the first periods. Both decks use gear
integration with steps of at most 250 ns. On the ff deck of the response bench
with its 155-sample record, trapezoidal integration gives Q = 4.42 with steps
of at most 100 ns, 4.917 with 50 ns and 4.960 with 25 ns, and gear gives 4.963
with 100 ns and 4.964 with 250 ns (runs in ngspice with the step and method
changed). Without a step limit, trapezoidal integration gives 4.39 at tt.

Response
~~~~~~~~

benches/response.sp holds the input at vcm for four periods, then steps it to
+0.4 V differential for eight periods and back to zero. The input moves 1 us
into phase 2 and holds through the next phase 1, where C7 samples it, which
is the input x[n] of the z-domain model of the ratios page. ``linearize`` with a
step of one clock period samples the differential output and input at the end
of every phase 2, and the deck writes the 109 samples of 1.08 ms to
response.dat. In a tt run of an earlier form of this deck, with a ten-period
burst of the same size, the output stayed within ±41 mV differential and each
half of V1 within 0.11 V of vcm, far inside the OTA's linear range.

benches/response.py fits

   y[n] = c1 y[n−1] + c2 y[n−2] + b0 x[n] + b1 x[n−1] + b2 x[n−2] + d

by least squares to the 107 samples from two before the input first moves.
The poles z of z² − c1 z − c2 give s = fc ln z, and f0 and Q follow from the
pair as in the z-domain model (ω0² = s1 s2, Q = ω0 / −(s1 + s2)). gain_db is
the magnitude of H(z) of the fitted equation at z = exp(j 2π f0 / fc), with the
specification's f0, which is where the tool evaluates the gain of a band-pass.
The script also prints fit_error, the rms residual over the rms output, and
refuses a record whose samples are not one clock period apart, a window of
fewer than 100 samples, a fit_error over 0.02 and poles that are not a complex
pair inside the unit circle.

The plan's method asks for about 150 samples. The bench uses 107, because 43
response runs (three corners and 40 mismatch samples) at about 90 s each on
one core must fit in a CI run on 2 cores. The fit does not need more samples
on a second-order record. With the earlier OTA the record at ss was not second
order, and the fitted Q there depended on the record's length (see Figures).
The response bench's fit is not yet held to the drift rule of the plan.

Supply
~~~~~~

benches/supply.sp holds the input at vcm and gives ibias a source of its own,
so that vdda carries the block's current alone. idd_ua is the mean of the vdda
current over the ten whole periods from 100 to 200 us plus the 100 nA of
ibias, and iddd_ua is the mean vddd current over the same periods. The bench
also measures the phases of the last whole period: the early-to-delayed gap of
phase 1, both non-overlap gaps and both phase lengths. The idd row is specified
at 1.8 V, so signoff runs this bench at 1.8 V at every corner.

Figures
-------

The figures below are schematic figures, from ``signoff run
signoff/biquad.toml`` in ``make check`` on the tree of the change that gave
the OTA its tracking nulling pfet (OTA page, Circuit). signoff runs the
response and supply benches on spice/biquad.spice because the block has no
layout, and it judges the item ROW/schematic of each row while the row itself
stays open for the layout.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 14

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - f0_hz
     - 1000.68
     - 998.80
     - 1000.53
     - 970 to 1030
   * - q
     - 4.959
     - 4.946
     - 4.964
     - 4.5 to 5.5
   * - gain_db
     - −0.065
     - −0.065
     - −0.051
     - −0.5 to +0.5
   * - fit_error
     - 2.7e-6
     - 4.7e-5
     - 5.0e-6
     - at most 0.02
   * - idd_ua (at 1.8 V)
     - 2.711
     - 2.718
     - 2.584
     - at most 4
   * - iddd_ua (at 1.8 V)
     - 0.058
     - 0.070
     - 0.054
     -
   * - early to delayed edge, ns (at 1.8 V)
     - 7.8
     - 9.8
     - 5.4
     -
   * - non-overlap, phase 1 to 2, ns (at 1.8 V)
     - 25.3
     - 26.8
     - 16.1
     -
   * - phase 1 length, us (at 1.8 V)
     - 4.971
     - 4.964
     - 4.978
     -

The 40 mismatch samples at tt give f0 from 999.3 to 1001.0 Hz, Q from 4.949 to
4.968 and the gain from −0.084 to −0.047 dB.

With the earlier OTA, whose nulling resistor was a stack of nfets with their
gates at vdda, the same bench on commit da42a22 gave 1019.54 Hz, Q 5.565 and
+0.317 dB at ss with a fit_error of 1.1e-3, and Q missed its row there. OA2
did not settle within a phase at ss, and the unsettled charge carried into the
next phase as a third state. With the tracking nulling pfet the three corners
lie within 1.9 Hz, 0.018 and 0.014 dB of each other, and the fit_error at ss
is 4.7e-5.

idd_ua is lower at ff because the bench holds every corner at 1.8 V, where
the replica stacks of both OTAs leave saturation at −40 C (OTA page, Supply
below the corners): each carries about 0.04 uA there instead of 0.095 uA.

At the corners' own supplies, where the response bench runs, the clkgen gives
12.4 ns from the early to the delayed edge of phase 1 (12.9 ns in phase 2),
non-overlap gaps of 35.7 and 34.1 ns and phases of 4.951 us or more at ss
(1.62 V), and 4.37 ns (4.71 ns), 12.5 and 11.5 ns and 4.983 us at ff
(1.98 V). These come from the decks of ``signoff sim signoff/biquad.toml
supply --corner ss --schematic`` and of the same with ``--corner ff``, on the
netlists with 6 um slow inverters, run in ngspice as in the Clock generator
section with vdd set to those values. Every phase is longer than the 4.8 us
that the switch sizing assumes.

Second methods
--------------

benches/coherent.py drives the same netlist with a sine held in the same way
as the burst, 0.1 V differential, at f0 and at f0 (1 ± 1/(2Q)) of the
specification (900, 1000 and 1100 Hz). Each run is 1200 periods, and the gain
is the ratio of the least-squares phasors of output and input over the last
200 samples, where the start-up transient has decayed below 0.2 %.

The script runs at one corner, named on its command line. It reads the
corner's table from signoff/biquad.limits.toml and writes the same lines at the
head of the deck as signoff does for the response bench: the kit's model files
for the process and for res and cap, then .temp and .param vdd. The response
record must come from a run at the same corner, and the script stops when the
run.sp beside the record lacks any of those lines. At ss, for example, it is
run with

::

   .venv/bin/python benches/coherent.py signoff/biquad.limits.toml ss \
       build/bp1k/ratios.toml \
       build/signoff/biquad/spec/response/ss/response.dat build/coherent

and leaves its runs in build/coherent/ss. The tables below come from one run
at tt and one at ss, each on the record of its corner from the run of the
Figures section, held to four cores with taskset (1084 and 987 s).

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 14 14 14

   * - corner
     - frequency, Hz
     - sine gain, dB
     - sine phase, deg
     - fit gain, dB
     - fit phase, deg
   * - tt
     - 900
     - −3.308
     - 44.74
     - −3.309
     - 44.78
   * - tt
     - 1000
     - −0.068
     - −1.56
     - −0.065
     - −1.50
   * - tt
     - 1100
     - −2.818
     - −45.28
     - −2.815
     - −45.29
   * - ss
     - 900
     - −3.296
     - 44.66
     - −3.215
     - 44.44
   * - ss
     - 1000
     - −0.073
     - −1.73
     - −0.065
     - −2.35
   * - ss
     - 1100
     - −2.846
     - −45.44
     - −2.884
     - −45.58

The three sine gains of each corner, read as a band-pass G / (1 + Q²(f/f0 −
f0/f)²)^½, give these figures beside those of the fit.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14

   * - corner
     - method
     - f0, Hz
     - Q
     - gain at 1 kHz, dB
   * - tt
     - held sines
     - 1000.64
     - 4.958
     - −0.067
   * - tt
     - response fit
     - 1000.68
     - 4.959
     - −0.065
   * - ss
     - held sines
     - 1000.18
     - 4.960
     - −0.073
   * - ss
     - response fit
     - 998.80
     - 4.946
     - −0.065

The held sines at ss now lie within 0.05 % of tt in f0 and Q and 0.006 dB in
gain. With the nfet stack they gave 990.3 Hz, Q 5.209 and +0.404 dB at ss
against 997.4 Hz, 5.037 and +0.092 dB at tt. The fit agrees with the sines
within 0.004 % and 0.02 % at tt, and within 0.14 % in f0, 0.28 % in Q and
0.008 dB at ss, where the sines' gains differ from the fitted H(z) by up to
0.08 dB at 900 Hz. benches/tests/test_coherent.py holds the band-pass reading
and the phasor fit to synthetic sines, the setup of the deck at each corner,
and the refusal of an unknown corner, a missing or garbled limits file and a
record of another corner. This comparison is
recorded here and is not repeated in CI.

The test ``test_the_block_draws_what_its_otas_and_bias_are_sized_for`` in
benches/tests/test_second_method.py runs the supply bench at tt on the
committed netlists and holds idd_ua within 10 % of analog_supply_ua in
build/bp1k/ota.toml, the sum of both OTAs from their sizing and the bias
branches with IBIAS (2.710 uA at tt, against 2.711 uA from the supply bench
of the Figures section).

Netlist checks
--------------

tests/biquad.rs reads the committed netlists and holds that every instance of
spice/biquad.spice is a kit device (nfet_01v8, pfet_01v8, cap_mim_m3_1) or a
subcircuit of the project with no multiplier, that the mimunits of both arrays
give every capacitor of the design its units in each half between the nets of
the table above, that the arrays hold dummies, and that every switched
capacitor has its four switches on the nets and phases of the switch table. The
nets and phases are written out in the test apart from the generator. It also
compares the clkgen's gate-load estimate with a hand calculation, and runs the
supply bench at ff (1.98 V, −40 °C) with the early-to-delayed gap of phase 2
added, holding both early-to-delayed gaps and both non-overlap gaps at no less
than twice the 2 ns edge of the phase lines.
