CMFB and bias
=============

Each OTA of the biquad has its own switched-capacitor CMFB (cell ``cmfb``),
which holds the output common mode at VCM by setting the gate of both output
sinks. One bias cell (cell ``bias``) serves both OTAs. It takes the 100 nA
reference into its ibias pin, gives the tails their gate voltage, and gives
the CMFBs vbcm, the sink gate voltage at which the outputs sit at VCM.
``kabquadsizer build --spec designs/bp1k.toml`` writes the netlists
(spice/cmfb.spice, spice/bias.spice), the GDS and the LEF (lef/cmfb.lef,
lef/bias.lef) of both from their descriptions in src/cells/cmfb.rs and
src/cells/bias.rs. Neither cell contains a resistor or an ideal element.

CMFB
----

Circuit
~~~~~~~

Each output has a sense capacitor Cs from the output to the control node
vcmfb, and a refresh capacitor Cr. In phase 1 Cr is charged between vcm and
vbcm. In phase 2 it is put between the output and vcmfb, in parallel with Cs.
Four transmission gates (cell ``tgate``) switch each Cr, and the capacitors are
instances of ``mimunit``. The top plates (met4) face vcmfb or the switch that
leads to it, because vcmfb is the high-impedance node, and the bottom plates
face the output or vcm.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 12

   * - switch
     - between
     - and
     - closed in
     - gates
   * - S1P, S1N
     - rpo, rno
     - vcm
     - phase 1
     - p1, p1b
   * - S2P, S2N
     - rpc, rnc
     - vbcm
     - phase 1
     - p1, p1b
   * - S3P, S3N
     - rpo, rno
     - outp, outn
     - phase 2
     - p2, p2b
   * - S4P, S4N
     - rpc, rnc
     - vcmfb
     - phase 2
     - p2, p2b

In steady state Cr carries the same charge at the end of both phases, so the
voltage across it in phase 2 equals VCM − vbcm. The output common mode then
settles at VCM + (vcmfb − vbcm), where vcmfb is the sink gate voltage that the
output stage actually needs. A vbcm that is off by some millivolts moves the
output common mode by the same amount, so the bias cell makes vbcm from a
replica of the output stage.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 12 50

   * - port
     - direction
     - description
   * - outp, outn
     - inout
     - outputs of the OTA, sensed
   * - vcmfb
     - output
     - control node, to the vcmfb port of the OTA
   * - vcm
     - input
     - common-mode reference, 0.9 V
   * - vbcm
     - input
     - sink gate voltage from the bias cell
   * - p1, p1b, p2, p2b
     - input
     - the two non-overlapping phases and their complements, VDDD swing
   * - vdda, vssa
     - supply
     - wells of the transmission gates

Sizing
~~~~~~

The sense capacitor must be at least four refresh capacitors (finding 3 of
the design review). In phase 2 the charge of Cr is shared with Cs, and with a
high loop gain vcmfb stays put, so one clock period removes the share
Cr / (Cs + Cr) of a common-mode error. The correction must take an error of
0.9 V (half the supply) within 20 mV of VCM in at most 50 periods, half the
startup row's 100. Every unit of Cs or Cr also loads the OTA, so the sizing
takes the smallest capacitors that meet both rules, 4 units of Cs and 1 unit
of Cr on each output. They correct 20 % of the error per period and need 18
periods for the start error, as ``kabquadsizer ratios designs/bp1k.toml``
prints. ``kabquadsizer ratios`` prints both with the
capacitor table. The OTA is sized with Cs and Cr on each output in both
phases.

``kabquadsizer build`` takes other values as ``--set cmfb.cs=N`` and
``--set cmfb.cr=N``, and with ``--spec`` it sizes the OTA for them. It refuses
a Cs below 4 Cr, a Cr of 0 and a pair that needs more than 50 periods, with
exit status 2. The tests in tests/cli.rs refuse Cs = 3 with Cr = 1 and Cs = 7
with Cr = 2, and accept 4 with 1 and 8 with 2.

Layout
~~~~~~

src/cells/cmfb.rs draws the cell from the same sizes, with the tgate and the
mimunit as their own generators draw them. It is 36.7 x 20.11 um in
lef/cmfb.lef, and the lvs check of ``signoff run signoff/biquad.toml`` matches
26 devices. The N half is the mirror image of the P half about the vertical
centre line, with its nets renamed, so both outputs see the same wiring.

The capacitors are at the top. The 4 Cs units of each half sit 2 x 2 on one
met3 plate on the output, the plates of both halves 1.3 um apart at the centre
line, and one met4 sheet on vcmfb covers all 8 units. Each Cr unit has a plate
of its own on rpo (rno) outside its half's Cs plate. Every other met3 keeps at
least 1.3 um below the plates, which is 1.44 um from the capm and clear of
Magic's 1.34 um from capm to unrelated met3.

Below the capacitors each half has one row of its four tgates, S2, S1, S3 and
S4 from the outer edge inwards, in one n-well. Each switch terminal reaches a
met3 trunk of its own net through a via1 and a short met2 stub. The rpo and
output trunks rise into their plates, and the rpc and vcmfb trunks rise to
met4 through via3. The clocks, vcm, vbcm, vdda and vssa run as met2 buses
across both halves, below and above the rows, and each has a trunk on either
side of the centre line, so that both halves carry the same wiring.

Every pin is met3, 1 um of its trunk at the lower edge of the cell. The
clocks and supplies are pinned on their trunk left of the centre line, vcm and
vbcm on the trunks of the P half's switches.

Bias
----

Circuit
~~~~~~~

IBIAS flows into the ibias pin, through the cascode MBJ and into the
reference MB0, whose gate is the pin. The pin's voltage is therefore vbn, and
the OTA's vbn port is wired to it. MBJ has the geometry of the input pair and
runs at the pair's current density with its gate at vcm, so MB0's drain sits
at the OTA's tail node, as the tails' drains do. Each tail is 4 fingers of
MB0's device and carries 4 × IBIAS, 0.4 uA, at every corner.

MB1 and its cascode MBI copy IBIAS into MB2, a diode-connected pfet with as
many fingers as one half of the OTA's load. MB3 shares MB2's gate and has 2
fingers, so it carries 2/7 of IBIAS, the current of one finger of the OTA's
output pfet M5. MB3 feeds MS, a stack of the sink's nfet (W 2 um, L 8 um) in
series and wired as a diode. Its gate is vbcm.

One sink of the OTA carries 13 fingers' worth of M5's current. A stack of 13
sinks in series carries 1/13 of that at the same gate voltage in the
long-channel model, but in the kit's models it carries less. At the gate
voltage where one sink at 0.9 V carries the output branch's current, a stack
of 13 carries 7.2 % less at tt, 8.5 % at ss and 4.4 % at ff, as printed by
the test ``the_stack_shortfall_that_shortens_the_replica_holds_at_every_corner``
in tests/cmfb_bias.rs. At the sink's gm/ID of 15.1 /V at tt (the device table
of ``kabquadsizer size designs/bp1k.toml``), 7 % less current
puts vbcm, and with it the output common mode, about 5 mV off. The sizing
therefore shortens the stack by 7 %, to 12 devices.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 8 8 30

   * - device
     - model
     - fingers
     - W, um
     - L, um
     - nets (drain, gate, source)
   * - MB0
     - nfet_01v8
     - 1
     - 2
     - 4
     - t0, ibias, vssa
   * - MBJ
     - nfet_01v8
     - 2
     - 4
     - 0.5
     - ibias, vcm, t0
   * - MB1
     - nfet_01v8
     - 1
     - 2
     - 4
     - t1, ibias, vssa
   * - MBI
     - nfet_01v8
     - 2
     - 4
     - 0.5
     - xr, vcm, t1
   * - MB2
     - pfet_01v8
     - 7
     - 14
     - 2
     - xr, xr, vdda
   * - MB3
     - pfet_01v8
     - 2
     - 4
     - 2
     - vbcm, xr, vdda
   * - MS0 to MS11
     - nfet_01v8
     - 1 each
     - 2
     - 8
     - vbcm to vssa in series, gates on vbcm

The finger counts follow the OTA's sizing. The tail has as many fingers as
0.4 uA holds references, the cascodes have the pair's fingers scaled to one
reference, MB3 has half the tail's fingers, and the stack is as long as M5 has
fingers, less 7 %. The sizing refuses a tail current that is not an even
number of references.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 12 50

   * - port
     - direction
     - description
   * - ibias
     - input
     - 100 nA into the pin; its voltage is vbn, the gate of both tails
   * - vcm
     - input
     - common-mode reference, 0.9 V, to the gates of the cascodes
   * - vbcm
     - output
     - to the vbcm port of both CMFBs
   * - vdda, vssa
     - supply
     - analog supply and ground

Layout
~~~~~~

src/cells/bias.rs draws the cell from the same sizes, with the row router and
tap rings of the OTA. For bp1k it is 101.37 x 14.3 um in lef/bias.lef. The lower
row is the stack, one nfet diffusion of 12 gates in a p+ ring on vssa, with
its gates tied in li to the vbcm strip. The upper row holds, from left to
right, MBJ, then MB0 and MB1 back to back on one diffusion around their shared
vssa source, then MBI, each in a p+ ring on vssa, and last MB2 and MB3 on one
pfet diffusion in an n-well with an n+ ring on vdda. MB3's two fingers sit
between four and three fingers of MB2, so that a gradient along the diffusion
shifts both alike. Each cascode has a dummy finger at each end whose gate and
strips are all on its source net, so LVS drops the four dummies, and the lvs
check of ``signoff run signoff/biquad.toml`` matches 27 devices.

The order puts t0, t1 and xr between neighbouring blocks. Buses run on met2
below and above the upper row, and out to met3 trunks, vssa, ibias and vcm at
the left and vdda and vbcm over the middle of the stack. Every pin is met3,
1 um of its trunk at the lower edge of the cell.

Supply current
--------------

``kabquadsizer size`` predicts the analog supply current at each corner from
the gm/ID tables: both OTAs (tail, both output branches and the replica stack
of the nulling pfets), the mirror and replica branches of the bias cell, and
IBIAS. The CMFBs draw no DC current.
The figures below are those that ``kabquadsizer size designs/bp1k.toml``
printed, held against the specification's 4 uA.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 12 14

   * - corner
     - one OTA, uA
     - bias branches, uA
     - IBIAS, uA
     - supply, uA
   * - tt
     - 1.241
     - 0.129
     - 0.100
     - 2.710
   * - ss
     - 1.240
     - 0.129
     - 0.100
     - 2.709
   * - ff
     - 1.239
     - 0.129
     - 0.100
     - 2.706

The bias branches and IBIAS come to 0.229 uA, within the plan's 0.5 uA. The
sizing reports a miss where the bias branches and IBIAS exceed 0.5 uA or the
supply exceeds 4 uA at any corner.

The test ``predicted_currents_agree_with_the_bias_bench_at_tt`` in
tests/cmfb_bias.rs runs the bias bench on the committed netlists at tt, reads
each branch at its own device and holds every predicted current within 10 %
of it. It printed these figures.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14

   * - branch
     - predicted, nA
     - bias bench, nA
   * - IBIAS
     - 100.00
     - 100.00
   * - tail of one OTA
     - 400.00
     - 400.11
   * - one output branch
     - 371.35
     - 371.49
   * - mirror MB1
     - 100.00
     - 100.03
   * - replica MB3
     - 28.70
     - 28.71
   * - one OTA
     - 1240.78
     - 1241.24
   * - bias branches and IBIAS
     - 228.70
     - 228.74
   * - analog supply
     - 2710.26
     - 2711.26

Bias bench
----------

benches/bias.sp holds the bias cell, both OTAs with their inputs at VCM and
both CMFBs. Each cell has its own supply source so that its current can be
read, and IBIAS comes from a supply of its own. Ideal sources give the two
phases at 100 kHz with 0.1 us of non-overlap. The control nodes start at
0.64 V and the outputs at VCM, the CMFBs run for 30 periods, and from 297 us
phase 2 is held. The figures are averages over 310 to 320 us, in the sensing
state.

.. list-table::
   :header-rows: 1
   :widths: 18 50

   * - figure
     - meaning
   * - ibias_na
     - IBIAS into the pin
   * - bias_na
     - vdda current of the bias cell, MB1 and MB3
   * - ota1_na, ota2_na
     - vdda current of each OTA, tail and both output branches
   * - idd_ua
     - vdda current of all cells and IBIAS
   * - bias_ua
     - bias branches and IBIAS
   * - vbn_v, vbcm_v
     - the pin's voltage, and vbcm
   * - vcmfb1_v, vcmfb2_v
     - control node of each OTA
   * - tail1_v
     - tail node of OA1
   * - cm1_offset_mv, cm2_offset_mv
     - output common mode of each OTA less VCM
   * - cm_offset_mv
     - the larger magnitude of the two

``signoff run signoff/biquad.toml`` runs the bench on the extracted netlists of
all three cells at every corner. Its logs in a ``make check`` run of the
tracking nulling pfet (build/signoff/biquad/spec/bias/) gave these figures.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12

   * - figure
     - tt
     - ss
     - ff
   * - ibias_na
     - 100.0
     - 100.0
     - 100.0
   * - bias_na
     - 128.7
     - 128.7
     - 128.8
   * - ota1_na, ota2_na
     - 1241.2
     - 1240.5
     - 1239.3
   * - idd_ua
     - 2.711
     - 2.710
     - 2.707
   * - bias_ua
     - 0.229
     - 0.229
     - 0.229
   * - vbn_v
     - 0.5473
     - 0.5215
     - 0.5829
   * - tail1_v
     - 0.3354
     - 0.3659
     - 0.2948
   * - vbcm_v
     - 0.6411
     - 0.6327
     - 0.6578
   * - vcmfb1_v, vcmfb2_v
     - 0.6411
     - 0.6315
     - 0.6596
   * - cm1_offset_mv, cm2_offset_mv
     - −0.11
     - −2.03
     - +2.21

Both OTAs give the same figures, because they see the same circuit. The output
common mode is within 2.3 mV of VCM at every corner, mostly from the
difference between vcmfb and vbcm (0.0, −1.1 and +1.8 mV), which is the
replica's error. The remaining 0.1 to 0.9 mV was not traced further, and
charge injected by the switches is its likely source.

Mismatch moves the output common mode further. ``signoff sim
signoff/biquad.toml bias --corner tt --samples 20`` ran the bench on the
extracted netlists with 20 fixed-seed mismatch samples. cm1_offset_mv ranged
from −10.7 to +14.2 mV (sigma 5.5 mV) and cm2_offset_mv from −7.7 to +9.4 mV
(sigma 4.6 mV), and each OTA's current spread by a sigma of 5 to 7 %. The
replica carries most of the offset, since vbcm_v alone spread by a sigma of
4.6 mV against 2.5 to 2.7 mV for each control node. The rows of this bench
are held at the corners only, and these figures are a score, not a gate.

On the extracted netlists the devices are renumbered, so the bench reads the
currents at the supply sources. The bias cell's two branches and each OTA's
tail and output branches then appear summed. The test above reads them one
by one on the schematic.

The project's configuration holds two rows on this bench at every corner:
bias_cm, cm_offset_mv at most 10 mV, half of the cm_error row's 20 mV, and
bias_current, bias_ua at most 0.5 uA.
