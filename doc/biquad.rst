Biquad
======

The biquad cell holds the whole filter: two OTAs (OA1 and OA2, cell ``ota``),
each with its switched-capacitor CMFB (cell ``cmfb``), the bias cell, the clock
generator (cell ``clkgen``), one capacitor array for each integrator (cells
``caparray1`` and ``caparray2``) and the switch network of unit transmission
gates (cell ``tgate``). ``kabquadsizer build --spec designs/bp1k.toml`` writes
its netlist to spice/biquad.spice from src/cells/biquad.rs. The clkgen and
both arrays are drawn and listed in the sign-off library, which gives the
block's benches their subcircuits from spice/clkgen.spice,
spice/caparray1.spice and spice/caparray2.spice. doc/caparray.rst describes the
arrays' layout and its checks. The block has no layout yet, and its benches run
on this schematic.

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

Clock generator layout
~~~~~~~~~~~~~~~~~~~~~~

src/cells/clkgen.rs draws the cell from its netlist, with the row router and
tap rings of the OTA and the bias cell. For bp1k, whose drivers have one
finger, it is 76.99 x 16.465 um in lef/clkgen.lef, and the lvs check of
``signoff run signoff/biquad.toml`` matches 34 devices. Each transistor is a
diffusion of its own in a tap ring. The nfets form the lower row in p+ rings on
vssa, and the pfets the upper row in n+ rings on vddd inside one n-well. Each
column holds the nfet and the pfet of one stage, centred on one line. CKB is in
the middle, with phase 1 to its right and phase 2 to its left. From the middle
outwards each side holds the NAND's first and second inputs, then S, B, T, SD,
TD and BD. The NAND's series nfets are drawn apart and joined by a met2 bus,
because two 0.15 um fingers on different gate nets would put their gate
contacts closer than poly.2.

Sources and drains reach met2 buses below each row, and gates reach buses
above it. Every port, and every net with buses in more than one of those four
places, has a vertical met3 trunk that joins its buses through via2. The 18
trunks sit at the mean x of their nets' columns, moved right where needed to
keep the 1 um trunk pitch. Every pin is met3, 1 um of its trunk at the lower
edge of the cell.

Every further driver finger adds 0.43 um to each of the eight driver columns,
so three fingers give 83.87 x 16.465 um. The pex check finds 143 fF of wiring
for bp1k, most of it between vddd and vssa. Of the signal nets, p1db and p2db
carry the most (17 and 19 fF), because each crosses half the cell to the other
side's NAND.

Clock generator bench
~~~~~~~~~~~~~~~~~~~~~

benches/clkgen.sp drives the clkgen alone from a 100 kHz clock and loads each
pair of phase lines with the gates of its unit tgates in the block, each with
both sides on a mid-rail source and so held on, and with the 10 fF of wiring
that the driver sizing assumes on every line. benches/clkgen_deck.py counts the
tgates through spice/biquad.spice and the cmfb, 14 on p1 and p1b and on p2 and
p2b, 6 on each delayed pair, and writes the deck, which signoff holds equal to
the one that ``make decks`` builds. The bench runs four periods and measures
the third. It prints the non-overlap gaps from each delayed fall to the other
phase's rise (gap12_ns, gap21_ns), the early-to-delayed fall of each phase
(early1_ns, early2_ns), both phase lengths at half the supply, the 10 to 90 %
rise and fall of every line and the slowest of them (edge_ns), and the mean
vddd current (iddd_ua). The project's own rows on cell clkgen hold both gaps and
both early-to-delayed falls to 2 ns or more and both phases to 4.8 us or more.

The deck limits the time step to 1 ns. With 20 ns the slowest edge read
7.56 ns at tt, where 1 ns and 0.2 ns give 6.36 and 6.27 ns. The figures are
those of ``signoff sim signoff/biquad.toml clkgen`` on the extracted cell, at
each corner's own supply, on the tree of this section.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12

   * - figure
     - tt
     - ss
     - ff
     - row
   * - gap, phase 1 to 2, ns
     - 33.3
     - 53.3
     - 20.6
     - at least 2
   * - gap, phase 2 to 1, ns
     - 32.9
     - 52.9
     - 20.5
     - at least 2
   * - early to delayed, phase 1, ns
     - 11.88
     - 19.32
     - 6.95
     - at least 2
   * - early to delayed, phase 2, ns
     - 12.81
     - 21.15
     - 7.58
     - at least 2
   * - phase 1, us
     - 4.954
     - 4.926
     - 4.972
     - at least 4.8
   * - phase 2, us
     - 4.955
     - 4.927
     - 4.972
     - at least 4.8
   * - slowest edge (fall of p2b), ns
     - 6.36
     - 8.95
     - 4.73
     - 2, not yet a row
   * - vddd current, uA
     - 0.111
     - 0.091
     - 0.136
     -

ff is the worst corner for both gaps and both early-to-delayed falls, ss for
the phase lengths and the edges. At ff and 1.98 V the gaps are 20.6 and 20.5 ns
on the extracted cell, against 13.3 and 13.2 ns for the same deck on the
schematic and 12.5 and 11.5 ns in the supply bench of the whole block on the
schematic (Figures). The wiring of the layout, most of it on p1db and p2db,
lengthens them, and the block's own phase lines with their switches on live
nodes shorten them. Early to delayed is 6.95 ns on the extracted cell against
4.33 ns on the schematic.

The falls of p1b and p2b miss the 2 ns that the drivers are sized for at
every corner, and the slowest is that of p2b. At tt the rises of p1b and p2b
take 2.3 ns, and at ss the rises of p1b and p2b take 3.4 ns and six more edges
2.2 to 2.4 ns. B1 and B2 drive p1b and p2b straight from the slow inverters,
whose output ramps at about 0.05 V/ns at tt, so their output follows that ramp
into the 14 pfet gates of the line. The driver sizing's
estimate of 2.2 · 2·R·C / k gives 0.65 ns at ss for one finger on 23.8 fF and
reads 14 times low, because it leaves out the ramp at the driver's input, the
next driver's gate and the extracted wiring. Two unit inverters between the
slow stage and B, tried once on this tree with the delayed chain still fed from
the slow node and with steps of at most 20 ns, brought the slowest edge from
7.56, 11.78 and 5.43 ns to 4.31, 2.90 and 1.67 ns at tt, ss and ff on the
extracted cell and kept every gap over 20 ns. They are not
adopted, because the edge still misses and the whole block's timing would move
with them. signoff/pending lists the edge as layout:clkgen-edge and the
estimate as sizer:clkgen-edge-estimate. The edge has no row yet, because a row
of the project's own that misses cannot stand in the pending list.

The supply bench measures the phases through the block as v(xdut.p1) and the
like, which are nets of the biquad's own subcircuit, where the clkgen's ports
meet the switches. On the block's layout those nets will carry labels of the
same names in the top cell, so that the extracted block keeps them.

Capacitor arrays
~~~~~~~~~~~~~~~~

Each array holds both halves of its capacitors as whole mimunit instances, with
no multiplier, in common centroid inside a ring of dummy units whose plates are
on vssa. doc/caparray.rst gives the placement, the layout and the checks.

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
+1.2 V differential for eight periods and back to zero. The input moves 1 us
into phase 2 and holds through the next phase 1, where C7 samples it, which
is the input x[n] of the z-domain model of the ratios page. ``linearize`` with a
step of one clock period samples the differential output and input at the end
of every phase 2, and the deck writes the 109 samples of 1.08 ms to
response.dat. In runs of this deck at tt on mismatch samples 13 and 25, with
V1 written as well, the output rang to 112 and 113 mV differential and V1 to
523 and 517 mV, so each half of V1 stayed within 0.27 V of vcm, half of the
±0.55 V swing of OA1. A held sine of 0.1 V at f0 drives the output and V1 to
the same level.

benches/response.py fits the third-order difference equation

   y[n] = a1 y[n−1] + a2 y[n−2] + a3 y[n−3] + b0 x[n] + … + b3 x[n−3] + d

by least squares to the 108 samples from three before the input first moves.
Its poles must hold one complex pair inside the unit circle, and that pair
gives s = fc ln z, ω0 the modulus of s and Q = ω0 / (−2 Re s). The third
pole is real and takes up what is not second order, such as the error of an
OTA at the end of a phase, which carries into the next phase, or a slow creep
or ramp of the output, which a pole near z = 1 and the constant d describe. gain_db is the
magnitude of H(z) of the whole fitted equation at z = exp(j 2π f0 / fc), with
the specification's f0, which is where the tool evaluates the gain of a
band-pass. The script then fits the first 86 samples alone, the window without
its last fifth, and fails the run where f0 moves by more than 0.2 %, Q by more
than 1 % or the gain by more than 0.02 dB, naming both values. It prints the
three moves as fit_drift_f0_pct, fit_drift_q_pct and fit_drift_gain_db, the
third pole as real_pole, and fit_error, the rms residual over the rms output.
It also refuses a record whose samples are not one clock period apart, a
window of fewer than 100 samples, a fit_error over 0.02 and a fit that is
rank deficient in more than the one direction that an exactly second-order
record leaves free (a real pole with a zero on it).

Why the plain fit misread ss
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The bench used to fit the second-order equation (a1, a2, b0 to b2 and d) to a
burst of 0.4 V. At 100 samples per period of f0, A(z) = 1 − a1 z⁻¹ − a2 z⁻² is
nearly (1 − z⁻¹)², so the equation error that least squares makes small is the
output error weighted by (2 sin(π f / fc))²: 0.004 at f0 and up to 4 near
fc/2. Sample errors, which are broadband, steer such a fit, while the ringing
at f0 that carries f0 and Q weighs little, and y[n−1] and y[n−2] are nearly
the same regressor. With the OTA's earlier nulling resistor, OA2 left part of
each step unsettled at ss, and that third state moved the plain fit to
1019.6 Hz and Q 5.558 where held sines gave 990.3 Hz and 5.21. With the
tracking nulling pfet the plain fit still moved by 0.44 % in Q and 0.044 dB in
the gain at ss when the last fifth of its window was dropped.

Three methods were refitted to the 43 records (three corners and 40 mismatch
samples at tt) of two runs: those of ``make check`` on commit 19c64c9, with the
0.4 V burst, and those of ``signoff sim signoff/biquad.toml response
--schematic --samples 40`` on commit 84c2875, with the 1.2 V burst. The
second-order output-error fit drives the model with the recorded input and
holds its output, with the two modes of its start and an offset, to the record
(its pair found by scipy's least_squares). The table gives the largest move of
each figure when the last fifth of the window is dropped, over the 43 records.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14

   * - method
     - burst, V
     - f0, %
     - Q, %
     - gain, dB
   * - second-order equation
     - 0.4
     - 0.081 (ss)
     - 0.440 (ss)
     - 0.044 (ss)
   * - second-order output error
     - 0.4
     - 0.038
     - 0.140
     - 0.016
   * - third-order equation
     - 0.4
     - 0.019
     - 0.150
     - 0.014
   * - second-order equation
     - 1.2
     - 0.075 (ss)
     - 0.418 (ss)
     - 0.042 (ss)
   * - second-order output error
     - 1.2
     - 0.043
     - 0.168
     - 0.019
   * - third-order equation
     - 1.2
     - 0.015
     - 0.101
     - 0.0087
   * - limit of the drift rule
     -
     - 0.2
     - 1
     - 0.02

The gain's limit binds, because 0.02 dB is a move of 0.23 % in the peak, which
follows Q. On synthetic records of the bp1k response with white sample errors of
1e-4 of the ringing's rms (200 records each), the second-order equation
scattered Q by 0.10 % rms and moved it by 0.32 % rms, so that 101 of 200
records moved the gain past 0.02 dB. The third-order equation gave 0.065 % and
0.155 % (25 of 200), and the output-error fit 0.007 % and 0.012 % (none). At
1e-5 no method failed. On the bench's records the residuals are smaller: the
third-order fit leaves a fit_error of 1.4e-6 to 3.0e-5 over the 43 records.

The output-error fit is the best against white sample errors, but the records
hold more than sample errors. Its residual on tt mismatch sample 25 is an
oscillation near 2.3 kHz that grew from 3 to 12 uV when the burst grew from
0.4 to 1.2 V, so it follows the signal and is not numerical. Where it comes
from was not traced. The output-error fit cannot take it up, and there it
moved by 0.168 % in Q and 0.019 dB. The third-order equation takes part of it
up with its real pole and moved by 0.081 % and 0.008 dB. Freeing a third pole
in the output-error fit, or a second pair, left the extra pole poorly fixed,
and those fits moved by up to 0.92 % in Q and 0.078 dB on the records of
commit 19c64c9. The larger burst lowers the share of the sample errors, and on
sample 13 it cut the third-order fit's move from 0.081 % to 0.022 % in Q. The
bench therefore fits the third-order equation to the 1.2 V burst. In the run with 40 samples above, every corner
and sample passed the drift rule, the largest moves being 0.015 % in f0
(sample 37), 0.101 % in Q (sample 1) and 0.0087 dB in the gain (sample 37).

The record stays at 108 samples, the response row of the plan's budget of
clock periods. benches/tests/test_response.py holds the fit to records made
from known difference equations: the bp1k response with an offset, with a
real pole at z = 0.3 that carries 2 % of the response (f0, Q and the gain come
back, the third pole at 0.3), with a creep of 0.5 % of the peak and with a
ramp of 5 % (taken up by a pole near 1), and with its last fifth moved towards
another design just inside and just past the gain's drift limit. The drift
rule itself is held just inside and just past each of its limits, in both
senses and in both orders of the two figures, and the short, missing,
garbled and non-finite records still fail.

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
signoff/biquad.toml`` in ``.ci/run`` on a fresh clone of commit 84c2875, which
gave the response bench its third-order fit and its 1.2 V burst. The supply
bench gave the same figures as on the earlier tree, which gave the OTA its
tracking nulling pfet (OTA page, Circuit). signoff runs the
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
     - 1000.58
     - 1000.23
     - 1000.54
     - 970 to 1030
   * - q
     - 4.960
     - 4.963
     - 4.964
     - 4.5 to 5.5
   * - gain_db
     - −0.065
     - −0.057
     - −0.057
     - −0.5 to +0.5
   * - fit_error
     - 3.4e-6
     - 3.4e-6
     - 4.5e-6
     - at most 0.02
   * - fit_drift_f0_pct
     - −0.003
     - +0.006
     - +0.001
     - within ±0.2
   * - fit_drift_q_pct
     - +0.008
     - −0.019
     - −0.006
     - within ±1
   * - fit_drift_gain_db
     - +0.0009
     - −0.0023
     - −0.0006
     - within ±0.02
   * - real_pole
     - −0.40
     - −0.01
     - −0.48
     -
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

The 40 mismatch samples at tt give f0 from 999.35 to 1001.04 Hz, Q from 4.952
to 4.968 and the gain from −0.083 to −0.050 dB, and their fits move by
−0.015 to +0.007 % in f0, −0.038 to +0.101 % in Q and −0.0040 to +0.0087 dB
in the gain when the last fifth of the window is dropped. The real pole lies
between −0.50 and +0.13 at every corner and sample, well inside the unit
circle. Where a record is nearly second order that pole is poorly fixed,
because any real pole with a zero on it fits, so its value is printed and not
read as a property of the circuit.

With the earlier OTA, whose nulling resistor was a stack of nfets with their
gates at vdda, the second-order fit of the 0.4 V burst on commit da42a22 gave
1019.54 Hz, Q 5.565 and +0.317 dB at ss with a fit_error of 1.1e-3, and Q
missed its row there. OA2 did not settle within a phase at ss, and the
unsettled charge carried into the next phase as a third state. With the
tracking nulling pfet and the third-order fit the three corners lie within
0.35 Hz, 0.004 and 0.008 dB of each other.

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
specification (900, 1000 and 1100 Hz). Each run has a lead-in of 1000 periods,
or six time constants 2Q/ω0 of the filter where that is longer (955 periods
for bp1k), and a window of 200 periods. The gain is the ratio of the
least-squares phasors of output and input over the window.

The script runs at one corner, named on its command line, and at one mismatch
sample where a seed follows it. It reads the corner's table from
signoff/biquad.limits.toml and writes the same lines at the head of the deck
as signoff does for the response bench: the kit's model files for the process
and for res and cap, the seed with the kit's mismatch switched on, then .temp
and .param vdd. The response record must come from a run at the same corner
and seed, and the script stops when the run.sp beside the record lacks any of
those lines. The deck of sample 1 gave the same operating point, node for
node, as signoff's run of that sample. The script fits the record as
benches/response.py does, and exits 1 where the fit and the sines differ by
more than 0.5 % in f0, 2 % in Q or 0.05 dB in the gain at f0. At tt on sample
1, for example, it is run with

::

   .venv/bin/python benches/coherent.py signoff/biquad.limits.toml tt \
       build/bp1k/ratios.toml \
       build/signoff/biquad/spec/response/tt_sample_1/response.dat \
       build/coherent 1

and leaves its runs in build/coherent/tt_sample_1. The tables below come from
one run at each of tt, ss and ff and one on tt sample 1, each on the record of
its corner and sample from ``signoff sim signoff/biquad.toml response
--schematic --samples 40`` on commit 84c2875, whose records are those of the
CI run of the Figures section. The four ran side by side on six cores, about
40 minutes in all.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 14 14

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
     - −3.305
     - 44.76
   * - tt
     - 1000
     - −0.068
     - −1.56
     - −0.065
     - −1.56
   * - tt
     - 1100
     - −2.818
     - −45.28
     - −2.819
     - −45.32
   * - ss
     - 900
     - −3.296
     - 44.66
     - −3.284
     - 44.68
   * - ss
     - 1000
     - −0.073
     - −1.73
     - −0.057
     - −1.76
   * - ss
     - 1100
     - −2.846
     - −45.44
     - −2.829
     - −45.44
   * - ff
     - 900
     - −3.301
     - 44.75
     - −3.299
     - 44.76
   * - ff
     - 1000
     - −0.058
     - −1.56
     - −0.057
     - −1.59
   * - ff
     - 1100
     - −2.813
     - −45.32
     - −2.816
     - −45.36
   * - tt sample 1
     - 900
     - −3.340
     - 44.91
     - −3.333
     - 44.90
   * - tt sample 1
     - 1000
     - −0.076
     - −1.26
     - −0.071
     - −1.29
   * - tt sample 1
     - 1100
     - −2.805
     - −45.14
     - −2.806
     - −45.19

The three sine gains of each run, read as a band-pass G / (1 + Q²(f/f0 −
f0/f)²)^½, give these figures beside those of the fit, and the differences of
the fit from the sines.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 9 10 8 9 9 9 9

   * - corner
     - sines f0, Hz
     - sines Q
     - sines gain, dB
     - fit f0, Hz
     - fit Q
     - fit gain, dB
     - f0, %
     - Q, %
     - gain, dB
   * - tt
     - 1000.64
     - 4.958
     - −0.067
     - 1000.58
     - 4.960
     - −0.065
     - −0.005
     - +0.035
     - +0.002
   * - ss
     - 1000.18
     - 4.960
     - −0.073
     - 1000.23
     - 4.963
     - −0.057
     - +0.005
     - +0.049
     - +0.017
   * - ff
     - 1000.60
     - 4.962
     - −0.058
     - 1000.54
     - 4.964
     - −0.057
     - −0.006
     - +0.032
     - +0.001
   * - tt sample 1
     - 1001.15
     - 4.960
     - −0.075
     - 1001.04
     - 4.962
     - −0.071
     - −0.011
     - +0.055
     - +0.005

Every run lies within the bars of 0.5 % in f0, 2 % in Q and 0.05 dB, the
largest differences being 0.011 % in f0 (sample 1), 0.055 % in Q (sample 1)
and 0.017 dB in the gain (ss). The gain at ss is the nearest to its bar: there
the fit reads 0.017 dB above the sines, and the sines' gains differ from the
fitted H(z) by 0.012 to 0.017 dB at all three frequencies. With the
second-order fit of the 0.4 V burst on the previous tree, the same sines at ss
stood 0.14 % in f0, 0.28 % in Q and 0.008 dB from the fit. The held sines at
ss lie within 0.05 % of tt in f0 and Q and 0.006 dB in gain. With the nfet
stack they gave 990.3 Hz, Q 5.209 and +0.404 dB at ss against 997.4 Hz, 5.037
and +0.092 dB at tt.

benches/tests/test_coherent.py holds the band-pass reading and the phasor fit
to synthetic sines, the lead-in for Q = 5 and 10 at 1 kHz and Q = 20 at 2 kHz,
the comparison just inside and just past each bar in both senses, the setup of
the deck at each corner and for a seed, V1's column in the deck and its peak at
full scale against a hand calculation, and the refusal of an unknown corner, a
bad seed, a bad full scale, a run without V1, a missing or garbled limits file
and a record of another corner. This
comparison is recorded here and is not repeated in CI.

The test ``test_the_block_draws_what_its_otas_and_bias_are_sized_for`` in
benches/tests/test_second_method.py runs the supply bench at tt on the
committed netlists and holds idd_ua within 10 % of analog_supply_ua in
build/bp1k/ota.toml, the sum of both OTAs from their sizing and the bias
branches with IBIAS (2.710 uA at tt, against 2.711 uA from the supply bench
of the Figures section).

Predictions
-----------

``kabquadsizer size`` predicts the block at every corner and writes the
figures to the ``[block.<corner>]`` tables of ``build/<design>/predictions.toml``.
The model is the charge model of both phases that gives the exact response of
the capacitors (ratios page, V1 swing), with each OTA made finite. An OTA has
the DC gain of its sizing at the corner, the capacitance of its input device
at its virtual ground, and a unity-gain frequency of gm of the input device
over Cc, with Cc at the corner's MIM spread. In each phase it settles as one
pole, with the feedback factor that the capacitors on its input give it there,
for the 4.8 us that the switch sizing leaves in a phase. OA1 has 35/81 of
feedback in phase 1 (C4 over C3, C4 and C6) and 35/70 in phase 2, OA2 80/80
and 80/82 (C2, then C2, C7 and C8), each less the input device. The supply
current is the sizing's, both OTAs, the bias cell and IBIAS at the corner's
own vdd.

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 12 12 12

   * - corner
     - figure
     - ideal
     - predicted
     - response bench
     - held sines
   * - tt
     - f0, Hz
     - 1000.86
     - 1000.29
     - 1000.58
     - 1000.64
   * - tt
     - Q
     - 4.9994
     - 4.9602
     - 4.9598
     - 4.9581
   * - tt
     - gain, dB
     - +0.004
     - −0.062
     - −0.065
     - −0.067
   * - ss
     - f0, Hz
     - 1000.86
     - 999.98
     - 1000.23
     - 1000.18
   * - ss
     - Q
     - 4.9994
     - 4.9600
     - 4.9628
     - 4.9603
   * - ss
     - gain, dB
     - +0.004
     - −0.060
     - −0.057
     - −0.073
   * - ff
     - f0, Hz
     - 1000.86
     - 1000.37
     - 1000.54
     - 1000.60
   * - ff
     - Q
     - 4.9994
     - 4.9611
     - 4.9635
     - 4.9619
   * - ff
     - gain, dB
     - +0.004
     - −0.061
     - −0.057
     - −0.058

The predictions come from ``kabquadsizer size designs/bp1k.toml`` on the tree
that added them, and the bench and sine figures from the runs of the Figures and
Second methods sections. The finite gain of about 70 dB takes Q down by 0.8 %
from the exact response, as the benches show, and the predictions lie within
0.03 % in f0, 0.06 % in Q and 0.005 dB in the gain of the response bench at
every corner. From tt to ss the predicted f0 falls by 0.031 %, as the bench's
falls by 0.035 % and the sines' by 0.046 %. The predicted Q stays within
0.004 % of tt, while the bench's rises by 0.060 % and the sines' by 0.044 %.
At ss OA1 leaves 4.7e-3 of its step at the end of phase 1, against 8.8e-4 at
tt, which raises Q, and its gain is 0.8 dB lower, which lowers it. The two
nearly cancel in the model, and the switches, the wiring and the OTA's second
pole, which it leaves out, decide the sign. The miss is listed in
signoff/pending as sizer:block-q-shift.

The predicted supply current is 2.710, 2.709 and 2.706 uA at tt, ss and ff. The
supply bench gives 2.711 uA at tt. It runs every corner at 1.8 V, the idd row's
supply, where it gives 2.718 uA at ss and 2.584 uA at ff, whose replica stacks
leave saturation at −40 C (OTA page, Supply below the corners), so only tt is
compared.

V1 was measured once, outside CI, on the held sines of benches/coherent.py at
tt, which write V1 = v(xdut.v1p) − v(xdut.v1n) beside the output (the code of
commit b893e4d, 799 s on three cores). At 1 kHz the sine of 0.1 V gives V1
5.029 times and the output 0.9923 times the input, so at 400 mVpp each half of
V1 would peak at 0.5068 V. The ideal charge model, sampled at the same instant
(the end of phase 2) at f0, gives 5.073 and 1.0005 times, and 0.5071 V, so the measured peak
is 0.9994 of the prediction. The tool's V1 check takes the greater of both
phases over frequency, ±0.515 V for each half, which lies at the end of phase 1
near f0.

tests/predictions.rs holds the predictions at tt, ss and ff within 0.1 % in f0,
0.2 % in Q and 0.02 dB of the response bench's figures above, the sign of the
move of f0 from tt to ss, and the supply at tt within 1 % of the supply bench.
The sign of Q's move is held as the listed miss, so the test fails when the
sign agrees while the row is still listed. src/ratios/charge.rs holds the ideal
model to the exact transfer function of the capacitors to 1e-9 at five
frequencies for four designs, V1 of the ideal model to the charge that C4
integrates, and the move of f0 and Q with OA1 unsettled in phase 1 within 1 % of
the hand calculation in the test, which carries the missing share of the step
through C8, C6 and the two integrators into the pole polynomial.

Netlist checks
--------------

tests/biquad.rs reads the committed netlists and holds that every instance of
spice/biquad.spice is a kit device (nfet_01v8, pfet_01v8, cap_mim_m3_1) or a
subcircuit of the project with no multiplier, that clkgen and both arrays
come from their own netlists and not from the block, that the mimunits of both arrays
give every capacitor of the design its units in each half between the nets of
the table above, that the arrays hold dummies, and that every switched
capacitor has its four switches on the nets and phases of the switch table. The
nets and phases are written out in the test apart from the generator. It also
compares the clkgen's gate-load estimate with a hand calculation, and runs the
supply bench at ff (1.98 V, −40 °C) with the early-to-delayed gap of phase 2
added, holding both early-to-delayed gaps and both non-overlap gaps at no less
than twice the 2 ns edge of the phase lines.
