OTA
===

The OTA of the biquad is a fully differential two-stage amplifier whose input
pair runs in weak inversion on 0.4 uA. It is sized for the loads of OA2 and
for the output swing that OA1 needs. ``kabquadsizer size SPEC`` sizes it from
gm/ID tables of nfet_01v8 and pfet_01v8 at every corner, and ``kabquadsizer
build --spec designs/bp1k.toml`` writes its netlist (spice/ota.spice), its GDS
and its LEF (lef/ota.lef) as the cell ``ota``, all from one description in
src/cells/ota.rs.

Circuit
-------

The first stage is the NMOS input pair M1A and M1B on the NMOS tail M0. The
gates of the pair are inp and inn, their sources meet at the tail node, and
their drains are the first-stage outputs xa and xb. The gate of the tail is
vbn. The tail has one finger for each 0.1 uA reference of the bias cell, whose
reference device is one finger of the same nfet (see the page on the CMFB and
bias).

Each first-stage output is loaded by a diode-connected pfet M3 of 4 fingers in
parallel with a cross-coupled pfet M4 of 3 fingers, whose gate is on the other
output. For the common mode both act as diodes, so the first stage sets its
own output common mode at VDD − VSG and needs no CMFB. For the differential
signal the cross-coupled pfet cancels three quarters of the diode's
conductance, which raises the first-stage gain about four times.

The second stage of each half is a common-source pfet M5 (M5A with its gate on
xa drives outp) and an NMOS current sink M6 whose gate is vcmfb. M5 has the
length of the load and runs at the same current density, so it mirrors the
load in the ratio of their fingers. vcmfb is the control voltage of the
switched-capacitor CMFB (cell cmfb). One device sits between
each output and each rail. A cascoded output cannot reach the 1.42 V
that OA1 needs at 1.62 V and 85 C (finding 1 of the design review), while this
one keeps its gain above 60 dB to within about 0.17 V of VDD at ss (from
``kabquadsizer size designs/bp1k.toml``, build/bp1k/ota.toml).

Each half is compensated by a Miller capacitor (CCA, CCB) in series with a
nulling resistor, from the first-stage output to the output. The capacitor is
58 units of cap_mim_m3_1, 5 x 5 um each (3077 fF nominal). The top plates are
on the resistor's side and the bottom plates (met3) on the output, which is
the low-impedance node. The resistor is a stack of 4 nfets, W 2 um and L 8 um,
in series with their gates at vdda and their bodies at vssa, so they operate
in triode. Their on-resistance moves the right-half-plane zero of the Miller
capacitor into the left half plane. The cell contains no resistor and no ideal
element.

outp rises with inp.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 50

   * - port
     - direction
     - description
   * - inp, inn
     - input
     - differential input, common mode at VCM (0.9 V)
   * - outp, outn
     - output
     - differential output
   * - vcmfb
     - input
     - gate of both output sinks, from the CMFB. A higher vcmfb pulls the
       output common mode down.
   * - vbn
     - input
     - gate of the tail, the ibias pin of the bias cell, which makes the tail
       carry 0.4 uA
   * - vdda
     - supply
     -
   * - vssa
     - ground
     -

Devices
-------

Every finger is 2 um wide, the width at which the tables are swept, so each
device is simulated exactly as the table was. The table gives the devices of
bp1k and their operating point at tt (from ``kabquadsizer size
designs/bp1k.toml``, build/bp1k/ota.toml). For the pfets the last column is
VSG.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 8 8 8 8 10 8

   * - device
     - instances
     - model
     - fingers
     - W, um
     - L, um
     - gm/ID, 1/V
     - ID, nA
     - VGS, V
   * - tail
     - M0
     - nfet_01v8
     - 4
     - 8
     - 4
     - 21.9
     - 400.0
     - 0.547
   * - input
     - M1A, M1B
     - nfet_01v8
     - 4
     - 8
     - 0.5
     - 24.9
     - 200.0
     - 0.565
   * - diode
     - M3A, M3B
     - pfet_01v8
     - 4
     - 8
     - 2
     - 17.3
     - 114.3
     - 0.914
   * - cross
     - M4A, M4B
     - pfet_01v8
     - 3
     - 6
     - 2
     - 17.3
     - 85.7
     - 0.914
   * - output
     - M5A, M5B
     - pfet_01v8
     - 13
     - 26
     - 2
     - 17.3
     - 371.3
     - 0.914
   * - sink
     - M6A, M6B
     - nfet_01v8
     - 1
     - 2
     - 8
     - 15.1
     - 371.3
     - 0.641
   * - nulling
     - MZA0 to MZA3, MZB0 to MZB3
     - nfet_01v8
     - 1
     - 2
     - 8
     -
     -
     -

The sink's VGS is vcmfb at tt. The netlist has one instance per finger, such
as XM5A_0 to XM5A_12 with drain and source swapped on every other finger, and
one per Miller unit (XCCA0 to XCCA57).

Current budget
--------------

The plan allows 0.4 uA for the first stage and 0.4 uA for each output branch,
1.2 uA per OTA. The tail carries 0.4 uA. The output pfet gets the largest
finger count, at most twice the load's 7, whose branch current stays within
0.4 uA at every corner. The mirror runs a little high where the output's
source-drain voltage exceeds the load's. With 14 fingers the branch would
carry about 0.4003 uA at ff (the 13-finger current of the run below scaled by
14/13), so 13 are used. Each branch then carries 0.371 uA, and
the OTA draws 1.143 uA at tt, 1.142 uA at ss and 1.143 uA at ff (from
``kabquadsizer size designs/bp1k.toml``).

Sizing
------

Requirements
~~~~~~~~~~~~

Every requirement holds at each corner of the limits file (tt, ss and ff).
The search holds each candidate to the sized value, which adds a margin for
what the model leaves out (mismatch, wiring, the CMFB's own devices). The
defaults are ``Requirements::default`` in src/sizing.rs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 16

   * - requirement
     - value
     - sized to
   * - DC gain at the common mode
     - at least 60 dB
     - 63 dB
   * - DC gain with each output at 0.9 V ± 0.55 V
     - at least 60 dB
     - 60 dB
   * - tail current
     - 0.4 uA
     -
   * - current of each output branch
     - at most 0.4 uA
     -
   * - current of the OTA
     - at most 1.2 uA
     -
   * - gm/ID of the input pair
     - at least 20 /V
     -
   * - predicted phase margin of OA2, in phase 1 and in phase 2
     - at least 60 degrees
     - 65 degrees

The gain over the swing gets no margin because the model reads it low at ss
(60.19 dB predicted against 60.94 dB from ngspice, see Checks against ngspice).
The swing of ±0.55 V covers the ±0.52 V that OA1 needs at full scale in the
Q = 5 design (finding 1 of the design review). The swing is fixed for every
specification, and the check of each specification's own peak of V1 is still
open (sizer:v1-swing in ``signoff/pending``).

Operating point
~~~~~~~~~~~~~~~

The operating point at each corner comes from the tables alone. The load pfets
share half the tail current at one current density, which gives their VSG, so
the first stage sits at VDD − VSG. The VGS of the input pair follows from its
current density, and the tail node from VCM less that VGS, iterated until both
agree. The output pfet has the VSG of the load and a source-drain voltage of
VDD − VCM. vcmfb is the gate voltage at which the sink carries the output
pfet's current with its drain at VCM. The DC gain at the common mode is the
product of the two stages.

.. math::

   A_1 = \frac{g_{m1}}{g_{m3} - g_{m4} + g_{ds1} + g_{ds3} + g_{ds4}}
   \qquad
   A_2 = \frac{g_{m5}}{g_{ds5} + g_{ds6}}

The gain at a swing is computed on a six-node DC small-signal model of the
whole circuit (tail node, both first-stage outputs, both outputs and the sink
gate). A common-mode loop of gain 1000, as in the ota bench, holds the output
common mode, and each half is biased at its own output voltage. The CMFB sets
one gate voltage for both sinks, and the first stage moves its outputs apart
until each output pfet carries what its sink does. The largest swing is found
by bisection up to 0.05 V short of the nearer rail.

Loads
~~~~~

OA2 drives the capacitors below in each phase, together with the capacitors of
its CMFB (4 units of Cs and 1 unit of Cr on each output). The figures are those of bp1k (C1 = 0, C2 = 80,
C3 = 35, C6 = 11 and C7 = C8 = 1 unit of 53.0 fF).

.. list-table::
   :header-rows: 1
   :widths: 10 40 18 18 12

   * - phase
     - on each output
     - feedback factor
     - bp1k load, fF
     - bp1k feedback
   * - 1
     - C3, C6, CMFB, C2 in series with C1
     - C2 / (C1 + C2)
     - 2705.3
     - 1.0000
   * - 2
     - C3, CMFB, C2 in series with C1 + C7 + C8
     - C2 / (C1 + C2 + C7 + C8)
     - 2225.3
     - 0.9756

In phase 1 C7 and C8 sample away from OA2. In phase 2 they dump into its
virtual ground and C6 sits at VCM.

Loop
~~~~

The loop of OA2 is predicted on a half circuit of three nodes (first-stage
output, the node between the nulling stack and the Miller capacitor, output).
The device capacitances (cgg, cgd and cdd) are read from the tables at each
device's bias, and the cgd of the output pfet bridges the first stage and the
output. The nulling stack is its on-resistance near zero drain voltage,
extrapolated from the first two drain points of the table, with half its
channel capacitance at each end. The loop gain is the feedback factor times
the open-loop gain. Its unity-gain frequency is found by a scan from 1 Hz to
1 GHz at 50 points per decade and bisection on the crossing. The phase margin
is 180 degrees plus the phase at the crossing, unwrapped from DC.

Search
~~~~~~

The candidates cover these devices:

* input pair of L 0.5, 1 or 2 um and 4 or 8 fingers, because the layout
  draws the pair in two-finger units in the order ABBA
* load of L 1, 2 or 4 um with 7 or 14 fingers (diode and cross-coupled in the
  ratio 4 to 3)
* sink of L 2, 4 or 8 um
* tail of L 4 or 8 um, with one finger for each 0.1 uA reference

The output pfet takes the length of the load and the finger count of the
current budget. Among the candidates that meet every requirement but the
phase margin, each at its sized value, the smallest total gate area wins, and
on a tie the higher worst gain. The Miller capacitor is then the fewest units,
from 1 to 200, for which some nulling stack gives the sized phase margin in
both phases at every corner. The stacks tried are 1 to 8 nfets of W 2 um in
series at each table length, and the one with the best worst phase margin is
kept.

When no candidate meets the requirements, the command prints one error line
that names each requirement the closest candidate misses, with its corner, the
value found and the value needed, and exits with status 1.

Figures
-------

The predicted figures come from ``kabquadsizer size designs/bp1k.toml``
(build/bp1k/ota.toml). The measured DC gain is the ota bench of ``signoff run
signoff/biquad.toml`` on the extracted netlist (spec row ota_gain). ``signoff
sim signoff/biquad.toml ota --corner C --schematic`` gives the same figures to
three decimals on spice/ota.spice, because the extraction adds capacitance
only and the gain is read at 0.1 Hz.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 12 12 14 12 10 10

   * - corner
     - VDD, V
     - temp, C
     - gain, dB
     - measured gain, dB
     - gain at ±0.55 V, dB
     - 60 dB up to, ±V
     - IDD, uA
     - vcmfb, V
   * - tt
     - 1.8
     - 27
     - 70.0
     - 69.945
     - 67.7
     - 0.699
     - 1.143
     - 0.641
   * - ss
     - 1.62
     - 85
     - 69.2
     - 69.124
     - 60.2
     - 0.552
     - 1.142
     - 0.632
   * - ff
     - 1.98
     - −40
     - 70.4
     - 70.318
     - 69.2
     - 0.736
     - 1.143
     - 0.660

.. list-table::
   :header-rows: 1
   :widths: 10 16 18 16 18 16

   * - corner
     - nulling, kohm
     - phase 1 unity gain, kHz
     - phase 1 margin, degrees
     - phase 2 unity gain, kHz
     - phase 2 margin, degrees
   * - tt
     - 356
     - 259.1
     - 86.9
     - 278.4
     - 91.2
   * - ss
     - 738
     - 472.1
     - 69.5
     - 534.4
     - 67.5
   * - ff
     - 160
     - 234.8
     - 65.3
     - 240.4
     - 69.1

The unity-gain frequency at ss is high because the nulling resistance there
puts the left-half-plane zero below the crossover, which leaves a pole-zero
doublet. The settling bench of a later part measures its effect.

The row ota_gain asks for at least 60 dB on the extracted netlist at every
corner, and it is met with 9.1 dB to spare at ss.

Checks against ngspice
----------------------

The tests in tests/sizing.rs run the ota bench, or a variant of it, in ngspice
on spice/ota.spice and compare the result with the sizing of the same run. The
figures below come from ``cargo test --release --test sizing -- --nocapture``.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 14

   * - figure
     - ngspice
     - predicted
     - held within
   * - DC gain at tt
     - 69.94 dB
     - 69.99 dB
     - 20 %
   * - DC gain at ss, outputs at 0.9 V ± 0.55 V
     - 60.94 dB
     - 60.19 dB
     - 1.5 dB
   * - OTA supply current at ss
     - 1.1208 uA
     - 1.1417 uA
     - 5 %
   * - loop of OA2 at tt, phase 1
     - 240.8 kHz, 87.2 deg
     - 259.1 kHz, 86.9 deg
     - 15 %, 6 deg
   * - loop of OA2 at tt, phase 2
     - 256.8 kHz, 91.9 deg
     - 278.4 kHz, 91.2 deg
     - 15 %, 6 deg
   * - loop of OA2 at ss, phase 1
     - 466.3 kHz, 73.9 deg
     - 472.1 kHz, 69.5 deg
     - 15 %, 6 deg
   * - loop of OA2 at ss, phase 2
     - 533.0 kHz, 72.0 deg
     - 534.4 kHz, 67.5 deg
     - 15 %, 6 deg
   * - loop of OA2 at ff, phase 1
     - 223.3 kHz, 63.3 deg
     - 234.8 kHz, 65.3 deg
     - 15 %, 6 deg
   * - loop of OA2 at ff, phase 2
     - 228.6 kHz, 67.1 deg
     - 240.4 kHz, 69.1 deg
     - 15 %, 6 deg

The supply current from ngspice is the bench's vdda current less the 0.1 uA of
its tail reference, and it is lower than predicted because the tail, whose
drain sits at the tail node, carries a little less than its diode-connected
reference. The loop runs use the ota bench with each output loaded by the
phase's capacitance to ground and the loop gain taken as the feedback factor
times the differential gain. The model reads the unity-gain frequency 0.3 to
8.4 % high. At ss its phase margin reads about 4.5 degrees below ngspice, but at
ff about 2 degrees above, so at ff in phase 1 ngspice gives 63.3 degrees
against the 65 degrees that the sizing aims for, which is still above the
60 degrees required.

Layout
------

The layout is drawn by src/cells/ota.rs from the sizes of the description, and
every shape passes the generator's own width, spacing and short checks as it
is added (src/layout). It is built of blocks, each one diffusion of fingers in
its own closed tap ring, placed in three rows that are mirror images about the
vertical centre line, with the Miller capacitors above them. For bp1k the cell
is 119.04 x 63.155 um in its LEF, and LVS reports 7518 um² (ota.area_um2 of
``signoff run``).

.. list-table::
   :header-rows: 1
   :widths: 12 30 30

   * - row
     - middle
     - each side, from the middle out
   * - 1 (bottom)
     - tail M0 in a p+ ring
     - nulling stack, 4 nfets on one diffusion, in a p+ ring
   * - 2
     - input pair with dummies in the guard ring
     - sink M6 in a p+ ring
   * - 3 (top)
     -
     - loads M3 and M4 on one diffusion, then output M5, each in an n+ ring

The input pair is one diffusion of two-finger units, each a drain between two
tail strips, in the order A B B A (A is M1A), with one dummy finger at each
end. The dummy's gate is tied in li to its outer strip, so all its terminals
are on the tail, and LVS drops it. A closed p+ tap ring on vssa encloses the
pair alone. Its hole is 8.74 x 2.99 um for bp1k (``make guard-ring``). The p+ rings of the other
nfet blocks are on vssa as well. The pfet blocks sit in one n-well on vdda,
and each has its own n+ ring. The diode and cross-coupled loads of one half
share a diffusion, the diode's fingers nearer the middle.

Every ring is 0.41 um of tap with licons every micron or so and li over its
centre line. It keeps 0.2 um from the block's implant and poly, which gives
0.325 um from the diffusion and keeps the ring's implant off the block's.

Each source and drain strip carries mcons and a met1 stub down to a met2
track below its row, and each gate contact bar a stub up to a track above.
The lower corners of each ring reach their net's track the same way. A net
and its image in the other half have buses of the same length, mirrored, and
share a track where they do not overlap. Each bus runs out to a met3 trunk at
the side, nets of half a on the left and of half b on the right, with vias at
every crossing. vssa, vdda, vbn and vcmfb have a trunk on both sides, and the
tail a trunk on the centre line.

Each Miller capacitor is a grid of units on one met3 bottom plate tied to the
output trunk, 10 columns and 6 rows for 58 units, the last row filled from the
outer edge. The top plates are joined by one met4 sheet over the array, which
drops to a via3 on the trunk of the nulling node below the plate. A sheet is
used because straps across the 0.84 um gaps between plates leave met4 slivers
that break Magic's met4.5a. The bottom plates keep 2.5 um from every other
met3 (capm.2b_a and Magic's 1.34 um to unrelated met3).

.. list-table::
   :header-rows: 1
   :widths: 16 10 40

   * - pin
     - layer
     - place
   * - inp, outp
     - met3
     - foot of their trunks on the left
   * - inn, outn
     - met3
     - foot of their trunks on the right
   * - vcmfb, vbn, vdda, vssa
     - met3
     - foot of their left trunks

Each pin is 1 um of its trunk at the lower edge of the cell. The LEF has
these pins and every other routing shape as an obstruction.

Extraction
~~~~~~~~~~

``signoff run signoff/biquad.toml`` passes drc (the kit's KLayout deck and
Magic's full rules), lvs with 178 devices and 8 ports, pex and lef on the
cell. The extracted wiring capacitance is 677.9 fF (ota.wiring_fF). The
extraction has capacitance only, so the DC gain is the schematic's. The table
gives the extracted capacitance of each net of one half against its image,
summed over every coupling capacitor of the net in
build/signoff/biquad/netlists/ota.spice.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 14

   * - net
     - fF
     - image
     - fF
   * - inp
     - 13.0
     - inn
     - 9.7
   * - xa
     - 46.8
     - xb
     - 50.7
   * - za
     - 180.4
     - zb
     - 180.5
   * - outp
     - 220.9
     - outn
     - 218.5

The remaining differences come from the pair and the cross-coupled loads. In
ABBA the drains and gates of M1A sit at both ends of the pair, so the buses of
inp, inn, xa and xb cross the centre line, and a net and its image then lie
on neighbouring tracks with different neighbours. The largest difference is
3.9 fF, on xa and xb.

Guard-ring check
~~~~~~~~~~~~~~~~

``make guard-ring`` runs ``python -m checks.guard_ring build/gds/ota.gds``, a
KLayout script that extracts the flattened layout on its own. It finds the
nfets whose gates are on the nets labelled inp and inn, and requires one
closed p+ tap ring on the net labelled vssa around all of their gates. It
prints one line per input and exits with status 1 on any failure, including
a file it cannot read or a layout with no input pair. On bp1k it prints

.. code-block:: text

   PASS inp: 4 gates inside the closed p+ tap ring on vssa, inner 8.740 x 2.990 um
   PASS inn: 4 gates inside the closed p+ tap ring on vssa, inner 8.740 x 2.990 um
   guard ring: PASS

tests/guard_ring.rs holds the reported hole equal to the one that the
generator drew, and runs the check on three other sets of sizes. The fault
no_guard_ring of signoff/biquad.toml leaves the ring out, and the check must
then fail.

Ota bench
---------

benches/ota.sp measures the differential DC gain in an AC analysis. The
difference v(outp) − v(outn) is fed back onto the inputs through an RC
low-pass of 1e9 ohm and 1 F, which fixes the DC point and leaves the loop open
at every AC frequency used. An E source closes a common-mode loop of its own
with vcmfb = 0.6 + 1000 × (output common mode − 0.9). The tail is biased by one
finger of the tail's nfet, diode-connected and fed 0.1 uA. dc_gain_db is read
at 0.1 Hz. The test tests/bench_ota.rs holds the bench's reference device to
the model and length of the tail of spice/ota.spice, and to its width in the
ratio of the tail current to the reference current.

gm/ID tables
------------

``kabquadsizer lut`` writes one table per device and corner, such as
``nfet_01v8_tt.tsv``. Each table is tab-separated text. It opens with ``#``
lines that name the generator, the kit's open_pdks commit, the device, the
corner and the swept width, then a line of column names, then one row per grid
point. Every device is swept at one finger of 2 um, at lengths of 0.5, 1, 2, 4
and 8 um, and the biases are source-referenced magnitudes, so vgs is VSG for
the pfet.

.. list-table::
   :header-rows: 1
   :widths: 24 10 40

   * - column
     - unit
     - grid or meaning
   * - l_um
     - um
     - 0.5, 1, 2, 4, 8
   * - vgs
     - V
     - 0 to 2 in 20 mV steps
   * - vds
     - V
     - 0.05 to 2 in 50 mV steps
   * - vsb
     - V
     - 0 to 1.2 in 0.1 V steps
   * - id_w
     - A/um
     - drain current over width
   * - gm_id
     - 1/V
     - gm over drain current
   * - gds_id
     - 1/V
     - gds over drain current
   * - vt
     - V
     - threshold voltage
   * - cgg_w, cgs_w, cgd_w, cdd_w
     - F/um
     - capacitances over width, cgs and cgd as positive values

The vsb axis reaches 1.2 V because the nulling nfets sit at the first-stage
output with their bodies at vssa.

The kit is found through ``$PDK_ROOT``. The process of each corner of the
limits file must be one of the kit's sections tt, ss, ff, sf or fs, and its
``res`` and ``cap`` keys are ignored. Each sweep is one single-threaded ngspice
process. ngspice carries on after most errors, so a sweep counts as failed when
its log holds an error line or its output has a missing row, an off-grid bias,
a number that is not finite, or a drain current that is not positive. The
error line names the file and its first offending line. The sweeps of all six
tables take about 8 s wall on 8 cores (``make lut``).

``kabquadsizer::gmid`` loads the tables. A lookup is made at one of the table
lengths exactly, because the kit's models are binned in length. It is
interpolated trilinearly in vgs, vds and vsb, with ln(id_w) in place of id_w
across vgs and vsb, where the current is exponential in weak inversion, and
id_w itself across vds, where it is close to linear in triode. A point outside
any axis is refused. At five test points halfway between grid values, in weak
and strong inversion, in triode and at the saturation edge, the interpolated
id_w and gm_id agree with a fresh ngspice operating point within 1 % (the test
``interpolation_agrees_with_ngspice_within_one_percent`` in tests/lut.rs).

The pfet's gm/ID is not monotonic in moderate inversion at tt and ff, where it
rises again by up to 0.2 /V at tt (near 18 /V) and 1.2 /V at ff (between 20
and 23 /V). A gm/ID target there is met at more than one vgs, and the lookup
returns the lowest.

Limitations
-----------

The predictions rest on a model with these simplifications:

* Device capacitances come from the tables at each bias (cgg, cgd and cdd).
  The drains have no junction capacitance, because the sweeps have no drain
  area.
* The nulling stack is one resistor with half its channel capacitance at each
  end.
* The input pair has no gmb at the tail node.
* The first stage keeps its common-mode figures when the gain is computed at a
  swing.
* The MIM capacitors are nominal at every corner, and bottom-plate and wiring
  capacitance are not included in the predictions, though the layout and its
  extraction now exist.
* The feedback factor leaves out the OTA's own input capacitance.
* The CMFB load is its capacitors only, without its switches.
* There is no mismatch.
