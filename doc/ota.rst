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
nulling pfet (MZA, MZB), from the first-stage output to the output. The
capacitor is two cap_mim_m3_1 devices of 19 x 19 um (1467 fF nominal). The
top plates are on the nulling side and the bottom plates (met3) on the output,
which is the low-impedance node. The nulling pfet works in triode at zero
drain voltage, and its resistance moves the right-half-plane zero of the
Miller capacitor into the left half plane. Its body is on its source, the
first-stage output, in an n-well of its own. The cell contains no resistor and
no ideal element.

The gate of both nulling pfets, zg, comes from a replica stack, one for the
OTA. A diode-connected copy of the output pfet (MRO, 4 fingers) hangs from
vdda to zr, a diode-connected copy of the nulling pfet (MRZ, 15 fingers, body
on zr) sits below it from zr to zg, and one finger of the tail's nfet (MRS,
gate on vbn) sinks the reference current of 0.1 uA from zg. MRO runs at about
the output pfet's current density, so zr lies at the first stage's common mode,
and the nulling pfet sees the VSG of MRZ. In weak inversion a pfet at zero
drain voltage conducts its saturated current over U_T, and gm6 is I6 / (n U_T),
so

.. math::

   R_z \, g_{m6} = \frac{W_{MRZ}}{W_{MZ}} \, \frac{I_6}{I_{rep}} \, \frac{1}{n}

is a ratio of widths and currents, and the zero of the Miller branch,
1 / (2π Cc (Rz − 1/gm6)), follows the output pole over process, supply and
temperature. The tables give Rz gm6 = 2.38, 2.41 and 2.63 at tt, ss and ff.
What spread is left comes from the pfet's conductance at zero drain voltage
over its saturated current times U_T, which the tables' g0_w gives as 0.85,
0.90 and 0.77 at tt, ss and ff for L 0.5 um at 3 nA/um (read off build/lut of
``kabquadsizer lut``). The earlier compensation, a stack of
nfets with their gates at vdda, spread from 160 to 738 kohm against a nearly
constant 1/gm6 (finding 9 of the design review). A single diode cannot bias
the nulling pfet (finding 12), because a copy of the output pfet alone puts
its gate at its own source voltage.

zg sits two VSG below vdda, at 0.194, 0.227 and 0.100 V at tt, ss and ff. ff
leaves the least room, because the pfet's threshold is highest at −40 C. Both
copies are therefore 0.5 um long and MRZ runs at a low current density, and
the sizing holds MRS to at least 95 % of the current that it carries with its
drain at the tail node (98.1, 98.4 and 95.4 %), at 1.62 V and 85 C as at
every other corner.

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
     - MZA, MZB
     - pfet_01v8
     - 15
     - 30
     - 0.5
     -
     -
     - 0.692
   * - replica output
     - MRO
     - pfet_01v8
     - 4
     - 8
     - 2
     -
     - 98.1
     - 0.905
   * - replica nulling
     - MRZ
     - pfet_01v8
     - 15
     - 30
     - 0.5
     -
     - 98.1
     - 0.701
   * - replica sink
     - MRS
     - nfet_01v8
     - 1
     - 2
     - 4
     -
     - 98.1
     - 0.547

The sink's VGS is vcmfb at tt. The nulling pfet's VSG is that of MRZ less the
small difference between zr and the first stage, and it carries no current.
The replica's VSG are the tables' diode voltages at 98.1 nA, zr at 0.895 V and
zg at 0.194 V. The netlist has one instance per finger, such as XM5A_0 to
XM5A_12 with drain and source swapped on every other finger, and one per
Miller capacitor device (XCCA0 and XCCA1).

Current budget
--------------

The plan allows 0.4 to 0.6 uA for the first stage, 0.4 uA for each output
branch and 0.1 uA for the replica stack, so the sizing holds the whole OTA to
1.5 uA. The search tries a tail of 0.4 uA first and 0.6 uA only where 0.4 uA
meets no requirement, and bp1k keeps 0.4 uA. The output pfet gets the largest
finger count, at most twice the load's 7, whose branch current stays within
0.4 uA at every corner. The mirror runs a little high where the output's
source-drain voltage exceeds the load's. With 14 fingers the branch would
carry about 0.4003 uA at ff (the 13-finger current scaled by 14/13), so 13 are
used. Each branch then carries 0.371 uA and the replica 0.098 uA, and the OTA
draws 1.241 uA at tt, 1.240 uA at ss and 1.239 uA at ff (from ``kabquadsizer
size designs/bp1k.toml``).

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
     - 0.4 or 0.6 uA
     -
   * - current of each output branch
     - at most 0.4 uA
     -
   * - current of the OTA with its replica stack
     - at most 1.5 uA
     -
   * - gm/ID of the input pair
     - at least 20 /V
     -
   * - predicted phase margin of OA2, in phase 1 and in phase 2
     - at least 60 degrees
     - 70 degrees
   * - zero of the Miller branch, against the crossover of either phase
     - at or above it
     -
   * - current of the replica's sink, against its current with its drain at
       the tail node
     - at least 95 %
     -

The gain over the swing gets no margin because the model reads it low at ss
(60.19 dB predicted against 60.94 dB from ngspice, see Checks against ngspice).
The phase margin gets 10 degrees, because the model reads it 3 to 4 degrees
high against ngspice on the schematic and the layout's coupling between the
first stage, the nulling node and the output takes up to 4 degrees more (see
Loop and settling benches). The plan's budget of 3.5 us for the settling of
OA2 is not a requirement of the search, which picks the compensation that
settles fastest instead. ``size`` prints a line for each corner where the
small-step settling of the sizing's model misses it.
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
output, the node between the nulling pfet and the Miller capacitor, output).
The device capacitances (cgg, cgd and cdd) are read from the tables at each
device's bias, and the cgd of the output pfet bridges the first stage and the
output. The nulling pfet is its conductance at zero drain voltage, the
tables' g0_w at its VSG, with half its channel capacitance at each end. The
loop gain is the feedback factor times the open-loop gain. Its unity-gain
frequency is found by a scan from 1 Hz to 1 GHz at 50 points per decade and
bisection on the crossing. The phase margin is 180 degrees plus the phase at
the crossing, unwrapped from DC. The capacitors, the Miller capacitor and the
loads alike, take the corner's spread of the kit's MIM model (the limits'
``cap`` key): 2.23 fF/um² with 0.245 um added to each side at ss, 1.78 fF/um²
with 0.055 um at ff, against 2 fF/um² with 0.15 um at tt, from the kit's
parameters_cap_high, _low and _nom files. A 5 um unit is then 15.7 % larger at
ss and 14.3 % smaller at ff.

The small-step settling of the search is the same half circuit in its
feedback loop, stepped at its input and solved by backward Euler in steps of
5 ns over 40 us, to 0.1 % of its final value.

Search
~~~~~~

The candidates cover these devices:

* input pair of L 0.5, 1 or 2 um and 4, 8 or 12 fingers, because the layout
  draws the pair in two-finger units in the order ABBA
* load of L 1, 2 or 4 um with 7 or 14 fingers (diode and cross-coupled in the
  ratio 4 to 3)
* sink of L 2, 4 or 8 um
* tail of L 4 or 8 um, with one finger for each 0.1 uA reference

The input pair also takes 12 fingers, which a tail of 0.6 uA needs for its
bias cell. The output pfet takes the length of the load and the finger count
of the current budget. Among the candidates that meet every requirement but
those of the compensation, each at its sized value, the smallest total gate
area wins, and on a tie the higher worst gain.

The compensation is searched next. For each length of the nulling pfet, 0.5
and 1 um, the replica's MRO takes the output pfet's fingers scaled by the
reference over the branch current, and MRZ the fewest fingers, up to 64, that
keep MRS above 95 % at every corner. Then every nulling pfet of 1 to 32
fingers is tried with every Miller capacitor of one to four square devices of
8 to 30 um sides in 0.5 um steps. Among those that keep the zero at or above
the crossover and give the sized phase margin in both phases at every corner,
the one whose slowest small-step settling is shortest wins, and on a tie the
smaller capacitor. The search takes about 20 s.

When no candidate meets the requirements, the command prints one error line
that names each requirement the closest candidate misses, with its corner, the
value found and the value needed, and exits with status 1.

Figures
-------

The predicted figures come from ``kabquadsizer size designs/bp1k.toml``
(build/bp1k/ota.toml). The measured DC gain is the ota bench of ``signoff run
signoff/biquad.toml`` in the ``make check`` run of the Loop and settling
benches section, on the extracted netlist (spec row ota_gain).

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
     - 69.943
     - 67.7
     - 0.699
     - 1.241
     - 0.641
   * - ss
     - 1.62
     - 85
     - 69.2
     - 69.127
     - 60.2
     - 0.552
     - 1.240
     - 0.632
   * - ff
     - 1.98
     - −40
     - 70.4
     - 70.324
     - 69.2
     - 0.736
     - 1.239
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
     - 370
     - 375.3
     - 70.0
     - 406.5
     - 74.4
   * - ss
     - 418
     - 287.5
     - 72.1
     - 310.9
     - 76.5
   * - ff
     - 326
     - 549.8
     - 70.9
     - 601.8
     - 74.9

The unity-gain frequency spreads by a factor of 1.9 from ss to ff. The input
pair's gm/ID follows 1/T in weak inversion (85 C against −40 C), and the
capacitors are 12 to 16 % larger at ss and smaller at ff. The nulling
resistance, at 2.4 to 2.6 times 1/gm6, keeps the zero at or above the
crossover at every corner.

The row ota_gain asks for at least 60 dB on the extracted netlist at every
corner, and it is met with 9.1 dB to spare at ss.

Checks against ngspice
----------------------

The tests in tests/sizing.rs run the ota bench, or a variant of it, in ngspice
on spice/ota.spice and compare the result with the sizing of the same run. The
figures below come from ``cargo test --release --test sizing --test tracking -- --nocapture``.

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
     - 1.2178 uA
     - 1.2401 uA
     - 5 %
   * - loop of OA2 at tt, phase 1
     - 374.9 kHz, 67.4 deg
     - 375.3 kHz, 70.0 deg
     - 15 %, 6 deg
   * - loop of OA2 at tt, phase 2
     - 408.2 kHz, 71.3 deg
     - 406.5 kHz, 74.4 deg
     - 15 %, 6 deg
   * - loop of OA2 at ss, phase 1
     - 325.8 kHz, 69.0 deg
     - 326.4 kHz, 71.4 deg
     - 15 %, 6 deg
   * - loop of OA2 at ss, phase 2
     - 353.5 kHz, 73.2 deg
     - 353.0 kHz, 75.8 deg
     - 15 %, 6 deg
   * - loop of OA2 at ff, phase 1
     - 465.9 kHz, 69.3 deg
     - 481.4 kHz, 72.1 deg
     - 15 %, 6 deg
   * - loop of OA2 at ff, phase 2
     - 510.5 kHz, 73.2 deg
     - 526.8 kHz, 76.2 deg
     - 15 %, 6 deg
   * - Rz gm6 at tt, ss and ff
     - 2.372, 2.413, 2.615
     - 2.379, 2.411, 2.628
     - 10 %

The supply current from ngspice is the bench's vdda current less the 0.1 uA of
its tail reference, and it is lower than predicted because the tail, whose
drain sits at the tail node, carries a little less than its diode-connected
reference. The loop runs use the ota bench with each output loaded by the
phase's capacitance to ground and the loop gain taken as the feedback factor
times the differential gain. The kit's plain sections hold the capacitors
nominal, so the model is taken at the nominal spread for this comparison. The
model reads the unity-gain frequency within 3.3 % and the phase margin 2.4 to
3.1 degrees high.

tests/tracking.rs runs the ota bench's operating point on spice/ota.spice at
each corner and sums the conductance at zero drain voltage of half a's
nulling pfet and the gm of its output pfet. Their product agrees with the
sizing's within 0.6 % (test
``the_nulling_resistance_follows_the_output_stage_at_every_corner``, held
within 10 %). The same bench with a second finger beside MRS, which doubles the
replica's current, gives a product far outside 10 % and must fail the
comparison. At tt the weak-inversion estimate of the Circuit section, with the
bench's branch and replica currents, the widths and n = 1.3, gives 2.911
against 2.372, and the test holds it within 30 %.

Predictions
-----------

``kabquadsizer size SPEC`` and ``kabquadsizer build --spec SPEC`` write
``build/<design>/predictions.toml`` from src/sizing/predictions.rs. At each
corner it holds the DC loop gain and unity-gain frequency of OA2 in phase 2,
the phase margin of its differential loop in phase 1 and in phase 2 and the
lower of the two (pm_deg), the unity-gain frequency and phase margin of its
common-mode loop with the CMFB sensing, and the 0.1 % settling time of OA2 for
a full-scale differential step of 0.4 V in phase 2. The loopgain, cmloop and
settling benches divide their measurements by these figures. The predictions
leave out the wiring of the drawn capacitor arrays, which makes OA2 in the
block slower than predicted.

Capacitance around OA2
~~~~~~~~~~~~~~~~~~~~~~

The predictions take the capacitors of the design with the parasitics that the
layout generator draws. Each MIM unit gains the fringe between its plates, from
the top plate's edge over the bottom plate's rim, and its bottom and top plates
have their own capacitance to the substrate, all computed from the drawn
geometry with the nominal values of the kit's Magic technology file. The
wiring of the ota's nets outp, inp, xa, za and vcmfb and of the cmfb's nets
outp and vcmfb is the area and outline of its drawn li and met1 to met4, each
against the substrate (src/layout/parasitics.rs).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - parasitic of bp1k
     - estimate, fF
     - Magic, fF
   * - MIM unit, between the plates
     - 2.311
     - 2.308
   * - MIM unit, bottom plate to the substrate
     - 1.211
     - 1.211
   * - MIM unit, top plate to the substrate
     - 0.734
     - 0.723
   * - ota, outp to the supplies and vbn
     - 35.3
     - 30.9
   * - ota, xa to the supplies and vbn
     - 35.7
     - 33.7
   * - cmfb, outp to the supplies, vcm and vbcm
     - 4.4
     - 3.4

The estimates are the ``[parasitics_ff]`` table of build/bp1k/predictions.toml
from ``kabquadsizer size designs/bp1k.toml``. The Magic figures are the
extracted mimunit, ota and cmfb of ``signoff extract signoff/biquad.toml``
(the ota's from the netlist of the ``make check`` run of the Loop and settling
benches section), summed over each net's capacitors to the named nets. The
wiring of the nulling pfet's well, on xa, is not in the estimate.
The test ``wiring_estimates_agree_with_magic_extraction`` in
tests/predictions.rs runs that extraction and holds the unit's figures within
5 %, the ota's within 30 % and the cmfb's within 50 %.

In each phase the output of one half carries C3, the bottom plates of C2 and
C3, the CMFB's capacitors and the wiring of both cells. Phase 1 adds C6 and its
bottom plate. The virtual ground carries C2 and the top plates of every
capacitor on it, C7 and C8 in phase 2 only, the input wiring and the input
pair's gate capacitance. Cr of the CMFB sits across the output and vcmfb in
phase 2 only. The Miller capacitor also gains its plate fringe.

Loops
~~~~~

The differential loop is the half circuit of the Loop section with a fourth
node, the virtual ground that the output feeds through C2. That node is the
other half's gate, so the input pair's gate-drain capacitance couples it to
the first stage with the opposite sign. The loop gain is the return ratio of
the input pair's transconductance, and the DC loop gain is its magnitude at
1 mHz. The common-mode loop is broken at the sinks' transconductance. In it
the first stage is held by the load's common-mode conductance (diode plus
cross-coupled pfet), the gates follow the outputs through C2 with the tail
node following them, and vcmfb is a node of its own with the CMFB's
capacitors to the output and the sinks' gates and the wiring to ground. At
each corner the capacitors take the corner's spread of the MIM model, as in
the sizing.

Zero and crossover
~~~~~~~~~~~~~~~~~~

The predictions give the zero of the Miller branch, 1 / (2π Cc (Rz − 1/gm6))
with the plate fringe in Cc, the output pole gm6 Cc / (2π (C1 C2 + Cc (C1 +
C2))) with C1 the first stage and C2 the output's whole load in each phase,
and the crossover of each phase. ``kabquadsizer size designs/bp1k.toml``
prints them.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 14 14 14 14

   * - corner
     - Rz, kohm
     - zero, kHz
     - pole phase 1, kHz
     - pole phase 2, kHz
     - crossover phase 1, kHz
     - crossover phase 2, kHz
   * - tt
     - 370
     - 500.0
     - 253.0
     - 294.0
     - 343.6
     - 366.5
   * - ss
     - 418
     - 389.5
     - 207.0
     - 241.2
     - 266.7
     - 284.3
   * - ff
     - 326
     - 601.8
     - 343.0
     - 397.1
     - 492.4
     - 528.5

The zero lies 1.4, 1.4 and 1.1 times above the crossover of phase 2 and 1.5
to 1.7 times above the output pole, at every corner. The tracking holds the
zero to the output pole, but the crossover moves with gm1 / Cc, which spreads
by a factor of 1.9 from ss to ff, so ff sets how low the zero may go. A zero
that cancelled the output pole would leave it under the crossover at ff, and
the sizing of this page without the requirement of the zero at or above the
crossover picked such a compensation (4 devices of 13 x 13 um, 13 fingers, from
``kabquadsizer size designs/bp1k.toml`` on the tree before that requirement):
its model settled a small step faster at tt and ss (3.14 and 4.22 us) and
slower at ff (2.58 us), and it was not kept.

Settling
~~~~~~~~

The settling time comes from a large-signal model of both halves in the
phase-2 configuration, ten nodes solved by backward Euler in steps of 5 ns
with Newton iterations (src/sizing/settling.rs). Every transistor's current is
read from its gm/ID table at its own terminal voltages, and the capacitances
are those of the operating point. The nulling pfet's gate is held at zg, and
its higher end is its source. Below the tables' lowest drain voltage of 50 mV
its current follows a parabola with the measured conductance at zero and the
table's current at 50 mV. The step is made as the settling bench makes it, by
the charge of a voltage step on the bottom plates of C7 and C8. The output is
taken to −0.2 V differential and held for 30 us, then stepped by 0.4 V, and
the settling time runs to the last time the output lies 0.4 mV or more from
its value 40 us later.

A full-scale step slews. Its charge first takes the virtual ground several
hundred millivolts away, and the output with it through C2, the wrong way: in
the settling bench at tt the differential output falls from −0.2 V to
−0.83 V before it turns, so it travels 1.03 V. The falling output can only be
pulled down by its sink, 0.371 uA into about 2.6 pF, which gives 0.29 V/us of
differential slew at tt and 0.25 V/us at ss (the extracted settling bench of
``signoff sim signoff/biquad.toml settling``). The slewing alone therefore
takes 3.6 us at tt, past the plan's 3.5 us before any linear settling, and no
compensation changes it within the branch budget of 0.4 uA. The full step
settles in 9.07, 10.89 and 7.25 us at tt, ss and ff on that bench, and
``signoff/pending`` keeps sizer:oa2-settling open with these figures and this
analysis.

A step of 0.4 V in one phase does not occur in the biquad, where OA2 moves by
at most about 13 mV per period at full scale and 1 kHz (2π · 1 kHz · 0.2 V /
100 kHz, by hand), so the file also gives the settling of a step of 4 mV
(small_step_settling_us), which stays linear. The model gives 3.65, 4.46 and
2.10 us at tt, ss and ff. The extracted settling bench with the step cut to
4 mV, run in ngspice from the run folders of the same ``signoff sim`` run,
settles in 3.37, 3.47 and 2.46 us, within the plan's 3.5 us at every corner.
The model reads ss slow because the last part of the step is a small doublet
of the zero and the output pole that lingers near the 0.1 % band, so that the
band's crossing moves with a few microvolts. With the nfet stack the same bench
left 3.8 % of the step after 4.8 us at ss and reached 0.1 % after about 24 us.
The test ``a_small_step_settles_near_a_single_pole_loop`` holds the model's
small-step settling between 0.9 and 1.5 times ln(1000) time constants of its
crossover at every corner.

What the model leaves out is listed in the file's ``leaves_out``: poles above
the nulling zero other than those of the first stage, the output and the
virtual ground; the switches' on-resistance and junction capacitance;
coupling between nets other than across the MIM plates; the wiring of the
drawn capacitor arrays (section Predictions); and, in the common-mode loop,
the input pair's common-mode transconductance and the bias cell.

Loop and settling benches
-------------------------

Three benches measure OA2 in a copy of its circuit built from unit capacitors,
on the extracted ota, cmfb, bias, mimunit and tgate. benches/decks.py writes
their decks from the capacitor units of build/bp1k/ratios.toml and the step of
build/bp1k/predictions.toml, and ``make decks`` writes them into build/benches,
where a ``[[rebuilt]]`` entry of signoff/biquad.toml holds the committed
copies in benches/ equal to them.
Each deck holds OA2 with its bias cell, its CMFB and the capacitors and
switches of both outputs, with the switches' gates held at the levels of one
phase. OA1's virtual ground, Vin and V1 are tied to VCM. After each run a post
script in benches/ reads what the deck wrote into its run folder and prints the
figures, with each ratio taken against the prediction of the same corner
(``SIGNOFF_CORNER``).

.. list-table::
   :header-rows: 1
   :widths: 12 36 52

   * - bench
     - circuit
     - figures
   * - loopgain
     - phase 1 and phase 2, probe at both outputs of OA2
     - loop_gain, loop_gain_db and loop_ugf_khz of phase 2,
       loop_ugf_phase1_khz, feedback_phase1, feedback_phase2, pm_phase1_deg,
       pm_phase2_deg, pm_deg (the lower margin), dc_ratio, ugf_ratio
   * - cmloop
     - phase 2 with the CMFB sensing, probe between its vcmfb and the OTA's
     - cm_ugf_khz, pm_deg, pm_ratio
   * - settling
     - phase 2, a voltage step on the bottom plates of C7 and C8
     - output_step_v, settling_us, ratio

A probe is a 0 V source from the OTA's side to the load's side and a 0 A
source into the load's side. One AC run with 1 V on the voltage source and one
with 1 A on the current source keep the loading of both sides. The loopgain
probe is differential, half of each source in antiphase on each output.

The extracted OTA couples each output to its own non-inverting input by 1.3 to
1.7 fF. Against about 4.5 pF on the virtual ground this closes a positive loop
of about unity gain inside the cell at low frequency, which no probe at its
pins can break. Middlebrook's double injection at the outputs, applied to the
data of the loopgain bench at tt of ``signoff sim signoff/biquad.toml loopgain
--corner tt``, reads 7,600 (phase 2) to 23,000 (phase 1) at 1 Hz, with a
resonance near 5 Hz, although
the circuit as a whole has a loop gain near 3,000. The post script therefore
also records the OTA's input in both runs and takes the return ratio of the
OTA's gain, with the cell's own coupling counted as feedback. Where nothing
couples the output back to the input this equals double injection (a test
holds them within 1e-4), and at the crossovers of bp1k in the same run the two
margins differ by about 0.1 degrees. The open switches at the virtual grounds leak and lower
the feedback factor below a few hertz, so the DC loop gain is the loop gain at
1 Hz taken with the feedback factor of the unity-gain frequency.

The virtual grounds and vcmfb have no DC path in the circuit. In the AC
benches each virtual ground reaches its output through 1e15 H, and a bench
servo with a gain of 10 drives vcmfb through 1e15 H from the output common
mode. At 1 Hz the inductor is 6e15 ohm against 3.8e10 ohm for C2. With the
deck's inductors set to 1e12 H and to 1e18 H, ``signoff sim signoff/biquad.toml
loopgain --corner tt`` printed every figure the same to five digits. In the
settling bench, switches of 1 Mohm close these paths for the operating point
and open at 0.5 us.

The settling bench steps the output to −0.2 V differential at 1 us and to
+0.2 V at 31 us, and runs to 71 us. The settling time runs from 31 us to the
last time the differential output is more than 0.1 % of step_v from its final
value, the mean of the last quarter of the record. The script fails if the
output moves by more than half of that band in the last quarter before either
step's end, or if it steps by more than 10 % more or less than step_v.

A post script exits with status 1 and prints no figure when its data or the
predictions are missing or garbled, the corner or a key is missing, a loop
never crosses unity or its phase cannot be unwrapped, or the output has not
settled. The tests in benches/tests hold this, hold figures just past each
limit of the rows to their values, take the lower of two unequal margins in
both orders, and run the probe on a behavioural loop of known gain in ngspice,
where DC gain, unity-gain frequency and margin agree with the closed form
within 2 % and voltage injection alone does not.

Two tests compare the benches with figures found another way, at tt on the
committed netlists (benches/tests/test_second_method.py). The loop gain of the
loopgain bench in phase 2, 3059, is the ota bench's gain of 69.94 dB times the
feedback factor C2 / (C1 + C2 + C7 + C8) = 80/82 of the capacitor units, 3065,
within 0.2 %, and the test holds 10 %. The settling bench with a step of 4 mV
settles in 3.79 us, against ln(1000) time constants of the loopgain bench's
unity-gain frequency of 263.0 kHz, 4.18 us, and the test holds 30 %.

Predictions and measurements
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The predictions are build/bp1k/predictions.toml of ``kabquadsizer size
designs/bp1k.toml``, and the measurements are the post scripts' figures of
``signoff run signoff/biquad.toml`` in ``make check`` on the extracted
netlists (build/signoff/biquad/spec/BENCH/CORNER/post.log). The settling of a
4 mV step is the settling bench of ``signoff sim signoff/biquad.toml
settling`` on the same netlists, rerun in ngspice from its run folders with
the step source cut to a hundredth. Every one of the six rows is met at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - figure
     - tt predicted
     - tt measured
     - ss predicted
     - ss measured
     - ff predicted
     - ff measured
   * - DC loop gain, phase 2
     - 3027
     - 3008
     - 2754
     - 2740
     - 3158
     - 3137
   * - unity gain, phase 2, kHz
     - 366.5
     - 362.9
     - 284.3
     - 282.5
     - 528.5
     - 523.9
   * - feedback factor, phase 2
     - 0.9583
     - 0.9534
     - 0.9606
     - 0.9563
     - 0.9555
     - 0.9499
   * - phase margin, phase 1, degrees
     - 67.0
     - 64.4
     - 69.3
     - 67.4
     - 67.6
     - 63.8
   * - phase margin, phase 2, degrees
     - 70.6
     - 67.0
     - 73.0
     - 70.0
     - 70.9
     - 66.4
   * - CMFB loop unity gain, kHz
     - 126.3
     - 116.5
     - 103.4
     - 96.5
     - 157.4
     - 145.0
   * - CMFB loop phase margin, degrees
     - 113.5
     - 113.4
     - 113.7
     - 113.7
     - 112.8
     - 112.9
   * - 0.1 % settling of 0.4 V, us
     - 8.80
     - 9.07
     - 10.53
     - 10.89
     - 7.03
     - 7.25
   * - 0.1 % settling of 4 mV, us
     - 3.65
     - 3.37
     - 4.46
     - 3.47
     - 2.10
     - 2.46

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - row
     - tt
     - ss
     - ff
     - limit
   * - loop_gain_model (dc_ratio)
     - 0.994
     - 0.995
     - 0.993
     - 0.8 to 1.2
   * - loop_ugf_model (ugf_ratio)
     - 0.990
     - 0.994
     - 0.991
     - 0.8 to 1.2
   * - loop_pm (pm_deg)
     - 64.4
     - 67.4
     - 63.8
     - at least 60
   * - cm_pm (pm_deg)
     - 113.4
     - 113.7
     - 112.9
     - at least 45
   * - cm_pm_model (pm_ratio)
     - 1.000
     - 1.000
     - 1.001
     - 0.8 to 1.2
   * - settling_model (ratio)
     - 1.031
     - 1.035
     - 1.032
     - 0.8 to 1.2

The model reads the phase margins 2 to 4 degrees high, in both phases and at
every corner, and the sized margin of 70 degrees leaves 3.8 degrees over the
row at ff in phase 1, the lowest. The lower margin is in phase 1 at every
corner, so both phases are needed (finding 8 of the design review). The
earlier nfet stack, with its gates at vdda, had the unity-gain frequency
spread from 221.6 to 465.2 kHz with the zero below it at ss, settled the full
step in 7.13, 19.42 and 8.13 us and held loop_pm at ff with 1.8 degrees to
spare.

Supply below the corners
~~~~~~~~~~~~~~~~~~~~~~~~

zg sits VSG6 plus the VSG of MRZ below vdda, and both are largest at −40 C,
where the pfet's threshold is highest. Below about 1.9 V at ff, and at ss at
−40 C, MRS leaves saturation, the replica's current falls, the nulling pfet's
VSG drops with zg stuck near ground, and its resistance rises far above
2.6/gm6. The zero then falls under the output pole and the loop loses its
margin. ``signoff sim signoff/biquad.toml loopgain --corner C --at ...`` on
the extracted netlists gave these lower margins.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 18 18

   * - process
     - temp, C
     - vdd, V
     - unity gain, kHz
     - lower margin, degrees
   * - ff
     - −40
     - 1.98
     - 523.9
     - 63.8
   * - ff
     - −40
     - 1.9
     - 697.1
     - 63.5
   * - ff
     - −40
     - 1.85
     - 951.1
     - 38.4
   * - ff
     - −40
     - 1.8
     - 1036.6
     - 21.4
   * - ss
     - −40
     - 1.62
     - 939.5
     - 13.9
   * - tt
     - 27
     - 1.62
     - 558.1
     - 63.7
   * - ss
     - 85
     - 1.8
     - 277.4
     - 66.1

The limits' corners all hold the row, but the supply floor of about 1.9 V at
ff and −40 C, and the failure at ss and −40 C, one of the plan's crossings,
are a weakness of a pfet nulling device on this process: a pfet at the first
stage's output needs its gate about one VSG lower, and two pfet thresholds
stacked from vdda do not fit at the cold end. No width of the replica fixes
this, because each 60 mV of VSG at −40 C costs ten times the width at the
same current. ``signoff/pending`` lists it as sizer:nulling-headroom. An nfet
nulling device with its gate one VGS above the first stage would need only
VSG6 above VGS plus a current source's saturation voltage, at any supply, and
is the candidate for a later change.

Layout
------

The layout is drawn by src/cells/ota.rs from the sizes of the description, and
every shape passes the generator's own width, spacing and short checks as it
is added (src/layout). It is built of blocks, each one diffusion of fingers in
its own closed tap ring, placed in four rows that are mirror images about the
vertical centre line, with the Miller capacitors above them. For bp1k the cell
is 134.92 x 56.39 um in its LEF, and LVS reports 7608 um² (ota.area_um2 of
``signoff run``).

.. list-table::
   :header-rows: 1
   :widths: 12 30 30

   * - row
     - middle
     - each side, from the middle out
   * - 1 (bottom)
     - replica nulling diode MRZ in an n+ ring and an n-well on zr
     -
   * - 2
     - replica sink MRS and tail M0 on one diffusion, in a p+ ring
     - nulling pfet MZA in an n+ ring and an n-well on xa
   * - 3
     - input pair with dummies in the guard ring
     - sink M6 in a p+ ring
   * - 4 (top)
     - replica output diode MRO in an n+ ring
     - loads M3 and M4 on one diffusion, then output M5, each in an n+ ring

The input pair is one diffusion of two-finger units, each a drain between two
tail strips, in the order A B B A (A is M1A), with one dummy finger at each
end. The dummy's gate is tied in li to its outer strip, so all its terminals
are on the tail, and LVS drops it. A closed p+ tap ring on vssa encloses the
pair alone. Its hole is 8.74 x 2.99 um for bp1k (``make guard-ring``). The
p+ rings of the other nfet blocks are on vssa as well. The pfet blocks of the
top row sit in one n-well on vdda, and each has its own n+ ring. Each nulling
pfet and MRZ have an n-well of their own, tied by their n+ ring to their body
net, xa, xb or zr. The diode and cross-coupled loads of one half share a
diffusion, the diode's fingers nearer the middle.

Every ring is 0.41 um of tap with licons every micron or so and li over its
centre line. It keeps 0.2 um from the block's implant and poly, which gives
0.325 um from the diffusion and keeps the ring's implant off the block's.

Each source and drain strip carries mcons and a met1 stub down to a met2
track below its row, and each gate contact bar a stub up to a track above.
The lower corners of each ring reach their net's track the same way. A net
and its image in the other half have buses of the same length, mirrored, and
share a track where they do not overlap. Each bus runs out to a met3 trunk at
the side, nets of half a on the left and of half b on the right, with vias at
every crossing. vssa, vdda, vbn, vcmfb, zg and zr have a trunk on both sides,
and the tail a trunk on the centre line.

Each Miller capacitor is a row of its cap_mim_m3_1 devices (two of
19 x 19 um for bp1k) on one met3 bottom plate tied to the output trunk, filled
from the outer edge. The top plates are joined by one met4 sheet over them,
which drops to a via3 on the trunk of the nulling node below the plate. A
sheet is used because straps across the 0.84 um gaps between plates leave met4
slivers that break Magic's met4.5a. Until this change each Miller capacitor
was 58 units of 5 x 5 um, and 116 of the ota's devices were MIM units; now 4
are. The bottom plates keep 2.5 um from every other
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
Magic's full rules), lvs (netgen matches 26 devices, after it merges parallel
fingers, and 8 ports), pex and lef on the cell. The extracted wiring
capacitance is 589.7 fF (ota.wiring_fF). The extraction has capacitance only,
so the DC gain is the schematic's. The table gives the extracted capacitance of
each net of one half against its image, summed over every coupling capacitor
of the net in build/signoff/biquad/netlists/ota.spice of the ``make check``
run behind the figures of the Loop and settling benches section.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 14

   * - net
     - fF
     - image
     - fF
   * - inp
     - 14.7
     - inn
     - 11.8
   * - xa
     - 70.0
     - xb
     - 77.3
   * - za
     - 88.3
     - zb
     - 88.4
   * - outp
     - 113.3
     - outn
     - 110.5

The remaining differences come from the pair and the cross-coupled loads. In
ABBA the drains and gates of M1A sit at both ends of the pair, so the buses of
inp, inn, xa and xb cross the centre line, and a net and its image then lie
on neighbouring tracks with different neighbours. The largest difference is
7.3 fF, on xa and xb. Of xa's 70.0 fF, 11.0 fF couple it to za across the
nulling pfet and 9.8 fF to outp, in parallel with the output pfet's cgd. The
models of this page leave both out, and they cost the loop part of the 3 to
5 degrees by which the extracted margins lie under the predictions.

``signoff extract signoff/biquad.toml ota`` took 1.96, 1.97 and 2.00 s on the
earlier ota, whose Miller capacitors were 116 units of 5 x 5 um, and 2.00,
1.76 and 1.88 s on this one with 4 devices, each run held to two cores with
taskset. The cell alone extracts in about 2 s either way. The saving matters
for the whole biquad, where the two OTAs' Miller units were 232 of its about
720 MIM units (finding 16 of the design review), and it is measured there
once the block is laid out.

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
   * - g0_w
     - S/um
     - drain conductance over width at zero vds

The vsb axis reaches 1.2 V because the nulling nfets sit at the first-stage
output with their bodies at vssa.

g0_w is the conductance of a device used as a resistor with no voltage across
it. The vds axis starts at 50 mV, and an extrapolation from its first rows
misses this conductance in weak inversion, so it is measured directly. At
each vsb the sweep deck runs a second sweep of vgs alone with the drain held
at 0 V and records the BSIM4 gds of each length. g0_w depends on the length,
vgs and vsb only, and every vds row of a point repeats the same value.

The kit is found through ``$PDK_ROOT``. The process of each corner of the
limits file must be one of the kit's sections tt, ss, ff, sf or fs, and its
``res`` and ``cap`` keys are ignored. Each sweep is one single-threaded ngspice
process. ngspice carries on after most errors, so a sweep counts as failed when
its log holds an error line or its output has a missing row, an off-grid bias,
a number that is not finite, or a drain current or zero-drain gds that is not
positive. A table whose id_w or g0_w is not positive is refused as well. The
error line names the file and its first offending line. The sweeps of all six
tables take about 8 s wall on 8 cores (``make lut``).

``kabquadsizer::gmid`` loads the tables. A lookup is made at one of the table
lengths exactly, because the kit's models are binned in length. It is
interpolated trilinearly in vgs, vds and vsb, with ln(id_w) in place of id_w
across vgs and vsb, where the current is exponential in weak inversion, and
id_w itself across vds, where it is close to linear in triode. g0_w is
interpolated the same way. A point outside any axis is refused. At five test
points halfway between grid values, in weak and strong inversion, in triode
and at the saturation edge, the interpolated id_w and gm_id agree with a fresh
ngspice operating point within 1 % (the test
``interpolation_agrees_with_ngspice_within_one_percent`` in tests/lut.rs).
At three points halfway between vgs grid values, in weak and moderate
inversion, g0_w times the width agrees with the gds of a fresh ngspice
operating point at zero vds within 2 % (the test
``zero_drain_conductance_agrees_with_ngspice_within_two_percent`` in
tests/lut.rs).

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
* The nulling pfet is its conductance at zero drain voltage with half its
  channel capacitance at each end. Its well and its junction on the first
  stage, and the layout's coupling of the first stage to the nulling node and
  the output, are left out.
* The input pair has no gmb at the tail node.
* The first stage keeps its common-mode figures when the gain is computed at a
  swing.
* The sizing's loads have no bottom-plate or wiring capacitance, which the
  predictions add from the drawn mimunit, ota and cmfb but not from the
  capacitor arrays.
* The feedback factor leaves out the OTA's own input capacitance.
* The CMFB load is its capacitors only, without its switches.
* There is no mismatch.
