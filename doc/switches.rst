Switches
========

Every switch is one or more unit transmission gates (cell ``tgate``) in
parallel. The unit is an nfet_01v8 of 0.42 um and a pfet_01v8 of 0.84 um, both
0.15 um long, so a switch of k fingers has k times those widths and 1/k of the
unit's on-resistance Ron. The switched capacitors are C5 to C8 where the design
has them, and the refresh capacitor Cr of each CMFB.

Each plate of a switched capacitor reaches its node through a switch of its
own, so in either phase the capacitor charges through two switches in series,
the signal or virtual-ground switch and the VCM switch. A capacitor C is given
the fewest fingers k for which

.. math::

   5 \cdot \frac{2 R_{on}}{k} \cdot C \le \frac{1}{2 f_c} - 2 t_{no}

where Ron is the highest that the unit shows from VCM − 0.55 V to
VCM + 0.55 V (0.35 to 1.45 V, the output swing) at any corner of the limits
file, C is the units times the nominal unit capacitance, and t_no = 0.1 us is
the non-overlap gap at each end of a phase. At 100 kHz the phase leaves
4.8 us. Wider switches are not used, because they inject more charge. A
capacitor that would need more than 16 fingers is refused with one error line
and exit status 1.

Measured on-resistance
----------------------

``kabquadsizer lut`` measures the unit at every corner of the limits file,
beside the gm/ID sweeps, in its own run folder (``run/tgate_<corner>/``). The
deck holds the tgate's netlist as ``build`` writes it, with the nfet's gate at
the corner's vdd, the pfet's gate at 0 V, the pfet's body at vdd and the
nfet's at 0 V. A drop of 1 mV is held across the switch, centred on the signal voltage, which is
swept from 0.1 V to vdd − 0.1 V in 10 mV steps. Ron is the drop over the
current. Each corner's table is written to ``tgate_<corner>.tsv`` in the lut
folder. ``size`` refuses a missing table, a garbled or short line, a
resistance that is not a positive finite number, a voltage off the grid, a
table that ends early, and a table swept at another corner, vdd or
temperature than the limits file gives.

The figures below, in kOhm, are from the tables that ``kabquadsizer lut --out
build/lut --jobs 3`` wrote.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 22

   * - corner
     - 0.35 V
     - 0.9 V
     - 1.45 V
     - highest
     - at
   * - tt
     - 3.19
     - 26.52
     - 6.27
     - 28.78
     - 0.94 V
   * - ss
     - 6.34
     - 39.56
     - 6.78
     - 77.19
     - 0.78 V
   * - ff
     - 1.89
     - 5.58
     - 5.82
     - 13.96
     - 1.10 V

Ron peaks near the middle of the range, where both devices are weakest, and
most at ss. The test
``ron_table_agrees_with_an_rc_charge_through_the_tgate_at_tt_mid_rail`` checks
the tt table by a second method. It steps the source of the committed tgate
from 0.895 V to 0.905 V into 1 pF and takes the time to 1 − 1/e of the step
as Ron · C. It gave 26.55 kOhm against the table's 26.52 kOhm at 0.9 V, and it
fails beyond 20 %.

Switches of bp1k
----------------

Every switch of bp1k is one unit. The worst Ron is 77.19 kOhm, at ss and
0.78 V.

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 10 14 12

   * - capacitor
     - units
     - fF
     - fingers
     - 5 R C, us
     - phase, us
   * - C6
     - 11
     - 583.5
     - 1
     - 0.450
     - 4.8
   * - C7
     - 1
     - 53.0
     - 1
     - 0.041
     - 4.8
   * - C8
     - 1
     - 53.0
     - 1
     - 0.041
     - 4.8
   * - Cr
     - 1
     - 53.0
     - 1
     - 0.041
     - 4.8

On a 30 um unit (1818 fF) the same design needs 4 fingers for C6, whose 5 R C
is then 3.86 us (``tests/cases/bp1k_unit30.toml``). bp5k on that unit would
need more than 16 for its 92 units of C6 and is refused by ``size``
(``tests/cases/refused_switches/bp5k_unit30.toml``). The test
``a_large_unit_gets_the_fewest_fingers_that_settle_in_a_phase`` in
tests/sizing.rs holds the unit30 case to the fewest fingers with the tables
of build/lut, because the OTA of that design does not size.

``build/<design>/switches.toml``, which ``size`` and ``build --spec`` write,
holds one table for each switched capacitor, named after it in lower case
(``[switch.c6]``, ``[switch.cr]``), after the design's name.

.. list-table::
   :header-rows: 1
   :widths: 16 40

   * - key
     - meaning
   * - units, ff
     - the capacitor, in units and fF
   * - fingers
     - unit tgates in parallel
   * - nfet_w_um, pfet_w_um
     - widths of the switch's devices
   * - worst_ron_kohm, worst_corner, worst_v
     - the unit's highest Ron over the swing, and where it occurs
   * - settle_us
     - 5 R C of the charging path
   * - phase_us
     - the phase less both non-overlap gaps

``size`` takes the tables from ``--lut`` (build/lut by default) and the
corners built into the tool, or those of ``--limits``. It sizes the switches
before the OTA, so a capacitor that no switch charges in a phase is refused
first. A missing or broken table gives one error line and exit status 1, and a
bad limits file exit status 2. Neither writes anything.

``build --spec`` sizes the switches of its design in the same way and fails
with one error line and exit status 1 when the drawn tgate, which the cmfb
instantiates, is narrower in either device than the switches of Cr need.

Limitations
-----------

The settling rule counts the switches only. The OTA's own settling, the
wiring and the switches' charge injection are left to the response bench.
Every switch is held to the unit's worst Ron over the whole swing, though the
VCM and virtual-ground switches stay near 0.9 V. ``build`` compares widths
only, so a drawn tgate with a longer channel than the unit's is not caught.

The rule holds at the corners of the limits file only, and at ss, −40 °C and
1.62 V, one of the plan's crossings, the switches of C6 do not settle it in a
phase and the response fails its Q and gain rows (crossings:response-ss-cold in
signoff/pending).
