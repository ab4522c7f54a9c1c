Capacitor ratios
================

``kabquadsizer ratios SPEC`` sizes the eight capacitors of the biquad in whole
MIM units. It solves them on the exact z-domain transfer function of the
two-phase circuit, rounds each one down and up, and keeps the rounding with the
smallest total capacitance whose exact response meets the specification. The
circuit is the stray-insensitive two-integrator loop of Figure 4.2(a) of "Time
Multiplexed Switched Capacitor Filters", Section 4.2.1, with the equal-value
choice C5 = C7 = C8 = Cw of that section.

Circuit and phases
------------------

OA1 integrates on C4 and drives V1. OA2 integrates on C2 and drives the output.
Every capacitor below exists once in each half of the differential circuit, and
the tables give one half.

.. list-table::
   :header-rows: 1
   :widths: 8 16 16 30

   * - capacitor
     - phase 1
     - phase 2
     - role
   * - C1
     - input to OA2's virtual ground
     - the same
     - unswitched feed-in
   * - C2
     - OA2's virtual ground to output
     - the same
     - integrating
   * - C3
     - output to OA1's virtual ground
     - the same
     - damping, sets Q
   * - C4
     - OA1's virtual ground to V1
     - the same
     - integrating
   * - C5
     - input to OA1's virtual ground
     - both plates at VCM
     - inverting, delay-free
   * - C6
     - output to OA1's virtual ground
     - both plates at VCM
     - inverting, delay-free, sets f0
   * - C7
     - input to VCM
     - VCM to OA2's virtual ground
     - non-inverting, delayed
   * - C8
     - V1 to VCM
     - VCM to OA2's virtual ground
     - non-inverting, delayed

The input is held through phase 1 and settles by the end of phase 2, as the
output of another such stage does. The output is read at the end of phase 2 and
is held through phase 1. Charge conservation at both virtual grounds over one
period gives

.. math::

   H(z) = -\frac{C_1 C_4 (z-1)^2 - C_4 C_7 (z-1) + C_5 C_8 z}
                {C_2 C_4 (z-1)^2 + C_3 C_8 (z-1) + C_6 C_8 z}

The pole polynomial is z² + (a + b − 2) z + (1 − b), with the loop gain
a = C6 C8 / (C2 C4) and the damping b = C3 C8 / (C2 C4). Equation (10) of the
reference is its limit for a clock far above f0.

Each pole is mapped to the s-plane by s = fc ln z. f0 and Q follow from
ω0² = s1 s2 and ω0/Q = −(s1 + s2), which holds for a complex and for a real
pair. The gain is \|H(z)\| at the point where the specification applies it.

.. list-table::
   :header-rows: 1
   :widths: 12 20 14 30 24

   * - response
     - capacitors present
     - gain at
     - solved from the specification
     - free choice
   * - bandpass
     - C2, C3, C4, C6, C7 = C8 = Cw
     - f0
     - C2 from the gain, C6 from f0, C3 from Q
     - C4
   * - lowpass
     - C2, C3, C4, C6, C5 = C8 = Cw
     - DC
     - C6 from the gain (C5/C6), C4 from f0, C3 from Q
     - C2
   * - highpass
     - C1, C2, C3, C4, C6, C8 = Cw
     - half the clock
     - C6 from f0, C3 from Q, C1 from the gain
     - C2 and C4
   * - notch
     - C1, C2, C3, C4, C6, C5 = C8 = Cw
     - DC
     - C6 from the gain, C4 from f0, C3 from Q, C1 from the zeros at f0
     - C2

The band-pass is non-inverting at f0. The low-pass, high-pass and notch invert,
and the differential output absorbs the sign, so only the magnitude of the gain
is specified.

Search
------

For each Cw from one unit up, and each value of the free choice, the ideal
value of each solved capacitor is computed on the exact loop of those already
rounded, and is rounded down and up. A rounding is accepted only when its exact
response meets f0 and Q within 0.25 % and the gain within 0.05 dB, and for a
notch the zeros within 0.25 % of f0. Among accepted roundings the smallest
total wins, then the smaller largest error, then the smaller units in order, so
the choice does not depend on the order of the search. The total of one half
may not exceed 1000 units. Where no rounding within that limit is accepted, the
tool names the closest one and exits with status 1.

A rounding of C6 that misses its ideal value by more than 2 % is not tried,
because f0 then misses by about half that.

V1 swing
--------

With the equal-value choice, V1 swings about √(1 + Q²)/H0 times the output at
f0, and no choice of C4 alone changes that. The tool therefore takes the peak
of V1 from the exact response of every design. A charge model of both phases
(``src/ratios/charge.rs``) gives V1 at the end of phase 1 and of phase 2 and
the output at the end of phase 2 over frequency. The input that brings the
output's own peak to the full scale of ``full_scale_mvpp`` then gives V1's
peak for each half, which must stay within the ±0.55 V swing that the plan
budgets for each half of OA1 at 1.62 V and 85 C. The peak is sought on 4001
points from DC to half the clock and refined between the neighbours of the
largest.

A design whose V1 passes the swing is refused with one error line that names
the peak, the full scale and the largest full scale that fits, exit status 1,
and no file. With ``v1_scaling = true`` the tool instead multiplies C4 and C8
by the fewest whole times that fit, which leaves the transfer function to the
output as it was and divides V1 by the same factor. The table then says that
C8 differs from C7, and ``ratios.toml`` gives the factor in its ``[v1]``
table with the peak and the swing. bp1k peaks at ±0.515 V for each half at
400 mVpp. The Q = 10 band-pass of finding 7 of the design review peaks at
±1.011 V, and 217 mVpp is the largest full scale that fits. With
``v1_scaling = true`` C4 and C8 double (54 and 2 units) and V1 peaks at
±0.506 V. ``kabquadsizer size`` also holds V1's peak to the largest swing at
which the sized OTA keeps its gain at every corner (±0.552 V at ss for bp1k).

Specification file
------------------

A specification is a TOML file whose stem names the design. A missing, unknown,
garbled or out-of-range key gives one error line that names it, exit status 2,
and no file.

.. list-table::
   :header-rows: 1
   :widths: 14 40 30

   * - key
     - meaning
     - supported
   * - response
     - bandpass, lowpass, highpass or notch
     -
   * - f0_hz
     - pole frequency, and for a notch the zero frequency, Hz
     - 1 to 100000
   * - q
     - pole Q
     - 0.5 to 50
   * - gain_db
     - gain at f0 (bandpass), at DC (lowpass, notch) or at half the clock
       (highpass), dB
     - −40 to +40
   * - clock_hz
     - clock frequency, Hz
     - 1000 to 1000000, and at least 8 f0
   * - unit_side_um
     - side of the square cap_mim_m3_1 unit, um
     - 1 to 30, on the 5 nm grid
   * - full_scale_mvpp
     - differential output at full scale, peak to peak, mV (optional, 400
       by default)
     - 1 to 2200
   * - v1_scaling
     - true lets the tool scale C4 and C8 so that V1 fits the swing (optional,
       false by default)
     - true or false

``designs/bp1k.toml`` is the default design, a 1 kHz, Q = 5, 0 dB band-pass at
100 kHz.

Results
-------

The command prints the table and writes ``build/<design>/ratios.toml`` through
a temporary file. Below the table it gives the sense and refresh capacitors of
the CMFB on each output (Cs = 4 and Cr = 1 unit for every design, see the page
on the CMFB and bias), which are also in the file's ``[cmfb]`` table with the
share of a common-mode error that they correct per period. ``kabquadsizer
size`` sizes the switches of these capacitors (Switches page). A unit of 5 um is
53.045 fF at the kit's nominal corner, from
its cap_mim_m3_1 model (2 fF/um² over the side plus 0.15 um, squared). The test
``test_unit_capacitance`` measures the same figure with ngspice at tt.

The figures below are those that ``make acceptance`` and ``make cases``
printed on the tree that added the V1 check, with the tool's figure and the
model's equal to every printed digit. bp1k_q10, bp1k_q20 and bp10k peak past
the swing at 400 mVpp with C7 = C8 (±1.011, ±2.010 and ±0.557 V for each half),
so their files set ``v1_scaling = true``, and ``tests/cases/refused/bp1k_q10.toml``
holds the refusal of the same specification without it.

.. list-table::
   :header-rows: 1
   :widths: 16 22 26 8 10 10 10

   * - design
     - specification
     - C1 to C8, units
     - total
     - f0, Hz
     - Q
     - gain, dB
   * - bp1k
     - bandpass, 1 kHz, Q 5, 0 dB
     - 0 80 35 35 0 11 1 1
     - 163
     - 1000.86
     - 4.9994
     - +0.004
   * - bp1k_q0707
     - bandpass, 1 kHz, Q 0.707
     - 0 47 45 45 0 2 4 4
     - 147
     - 1000.85
     - 0.70699
     - +0.004
   * - bp1k_q10
     - bandpass, 1 kHz, Q 10, V1 scaled
     - 0 160 27 54 0 17 1 2
     - 261
     - 1000.13
     - 10.023
     - +0.004
   * - bp1k_q20
     - bandpass, 1 kHz, Q 20, V1 scaled
     - 0 319 23 92 0 29 1 4
     - 468
     - 1001.55
     - 20.043
     - −0.012
   * - bp5k
     - bandpass, 5 kHz, Q 5
     - 0 50 59 58 0 92 3 3
     - 265
     - 5008.07
     - 4.9966
     - −0.042
   * - bp10k
     - bandpass, 10 kHz, Q 5, V1 scaled
     - 0 53 23 44 0 70 6 12
     - 208
     - 10018.9
     - 4.9975
     - +0.049

The acceptance test ``make acceptance`` runs the z-domain model on
``build/bp1k/ratios.toml`` and holds f0 and Q within 1 % and the gain within
0.1 dB of both the specification and the tool's figures. ``make cases`` does
the same for every specification in ``tests/cases``, which adds a low-pass, a
high-pass, a notch, a 6 dB low-pass, a band-pass at exactly 8 f0 and bp1k on
a 30 um unit to the band-pass cases above. A case that fails stays in and is listed in
``signoff/pending`` as ``sizer:zdomain-case:<name>``.

Z-domain model
--------------

The model in ``model/`` is written apart from the Rust code. It takes the
plate connections of each capacitor in each phase from a table, writes the
charge balance of both virtual grounds for each phase, solves it for V1 and the
output, and chains the two phases into one state-space system for scipy. Its
poles, zeros and gain come from that system alone. The signoff fault
``swap_c6_c8`` swaps C6 and C8 in the tool's damping term. In the ``make
check`` run of 2026-12-24 the model then read Q = 41.0 and +17.5 dB where the
tool reported 4.99 and −0.01 dB (build/signoff/biquad/faults/swap_c6_c8).

Limitations
-----------

The tool and the model share the conventions above (input timing, where the
gain applies, the mapping s = fc ln z), so an error in a convention would pass
both. The transistor-level response bench, which is not built yet, is the check
of those.

Because C5 = C8 for a low-pass or a notch, a high pass-band gain needs a large
Cw. A 40 dB, Q = 5 low-pass at 1 kHz has no design within 1000 units, which
the test ``specifications_with_no_design_fail_and_write_nothing`` holds with
``tests/cases/refused/lp1k_40db.toml``.

The peak of V1 is that of a sine at full scale. A step or a burst that rings
the filter can drive V1 further, and the swing bench, which is not built yet,
is the check of that.
