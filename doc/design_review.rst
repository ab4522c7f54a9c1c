Design review
=============

The architecture plan was checked for faults before any circuit was designed.
The check covered ordinary operation, limits and mode changes, and the budgets,
and it worked by reading and analysis only, with no circuit simulation. Findings
1 to 6 come from the design review of the plan. Findings 7 and 8 come from a
second reading of the plan, also without simulation. Findings 9 to 16 come from
simulations of the biquad schematic at tt, ss and ff and from a review of the
change that the plan made for them, by reading and hand calculation. This page
carries findings 9, 11, 12, 14, 15 and 16, which the OTA's tracking
compensation answers, and findings 10 and 13, which the response bench's
third-order fit and its drift rule answer. No requirement was eased to fix any
of them.

The crate so far contains the layout primitives, the tgate, mimunit, ota, cmfb,
bias, clkgen and both capacitor-array cells with their DRC, LVS, extraction and
LEF through ``signoff run``, the layout-ratio and common-centroid checks of the
arrays, the capacitor-ratio search with its z-domain model, the gm/ID tables,
the OTA, CMFB, bias and switch sizing, the V1 check of each specification, the
predictions of OA2's loops and settling and of the block's f0, Q and gain, the
ota, bias, loopgain, cmloop and settling benches, and the biquad schematic with
its response and supply benches. The biquad has no layout yet. Each finding
stays open in signoff/pending, under the keys given in its section, until the
part of the work that carries its test is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 30 20

   * - no.
     - finding
     - severity
     - covered by
     - state
   * - 1
     - OA1 cannot swing to full scale at ss
     - misses a binding row
     - swing bench at ss, unit test of the swing check
     - in part, swing check of the sizing and the extracted ota
   * - 2
     - removing one C3 unit cannot fail the Q row
     - blocks CI as planned
     - the two fault entries, layout-ratio check
     - in part, the LVS entry and the layout-ratio check
   * - 3
     - the sense-capacitor fault is invisible to a mean common-mode figure
     - blocks CI as planned
     - fault entry, test of the swing post script
     - open, not built
   * - 4
     - the noise bench overruns CI or reads kT/C too low
     - breaks the CI time limit or gives a wrong figure
     - noise bench against the kT/C estimate of the tool
     - open, not built
   * - 5
     - one CI run does not fit in 60 minutes on 2 cores
     - blocks landing
     - wall time of each CI run
     - in part, with the response and supply benches
   * - 6
     - the capacitor search ignores the centre gain
     - the tool silently misses the specified gain
     - z-domain tests over a set of specifications
     - closed by the ratio search and its tests
   * - 7
     - OA1 clips for specifications other than the acceptance case
     - the tool silently accepts a clipping design
     - V1 check of the tool and its tests, V1 of a held sine at tt
     - fixed, refused by default, C4 and C8 scaled on request
   * - 8
     - phase margin is measured in phase 2 only
     - a binding row passes on the wrong phase
     - loopgain bench in both phases
     - fixed, the lower margin of both phases on the extracted ota
   * - 9
     - the nulling resistor does not track the output stage at ss
     - the gain row at ss has 0.1 dB left before parasitics
     - settling bench at every corner, response bench at ss
     - fixed, a nulling pfet biased from a replica stack
   * - 10
     - the response fit misreads ss
     - a binding row reported wrong in both senses
     - drift rule of the response bench, held sines at tt, ss, ff and one sample
     - fixed, a third-order fit within the bars of held sines at every corner
   * - 11
     - every sign-off ngspice run takes two cores
     - CI time
     - CI wall time
     - fixed, one ngspice thread in the sign-off configuration
   * - 12
     - one diode cannot bias the nulling device
     - misses binding rows
     - tracking test, loop rows at every corner
     - fixed, a stack of two diodes with the nulling pfet's body on its source
   * - 13
     - the drift rule can fail a correct run
     - a correct design could fail CI
     - the 43 runs of the response bench with the rule, tests of the fit
     - fixed, a third-order fit of a 1.2 V burst, which every corner and sample passes
   * - 14
     - the settling budget relied on the old zero
     - breaks a budget
     - settling bench and its prediction at every corner
     - in part, a small step settles within 3.5 us and a full step does not
   * - 15
     - the replica current was not in the supply budget
     - breaks a budget
     - supply bench, idd row
     - fixed, 0.1 uA for each OTA in the sizing and the prediction
   * - 16
     - the CI budget packed perfectly and left the faults short
     - breaks a budget
     - CI wall time
     - in part, the Miller capacitors are a few large devices
   * - 17
     - the switches of C6 do not settle in a phase at ss, −40 °C and 1.62 V
     - misses binding rows at a crossing of the plan
     - response bench at the crossings
     - open, crossings:response-ss-cold

1. OA1 swing at ss
------------------

With C7 = C8 and 0 dB at f0, V1 is about √(1 + Q²)/H0 times the output, which
is about 5.1 in the acceptance case (Q = 5). At the full-scale output of
400 mVpp differential, each half of V1 swings about ±0.52 V and reaches 1.42 V.
At ss (1.62 V, 85 C) this leaves 0.20 V for the two stacked PMOS devices of a
folded-cascode output, which need at least 0.25 V in weak inversion and 0.30 V
in moderate inversion. OA1 clips near 1.32 V and its common mode moves by 48 to
96 mV, so the cm_error row (20 mV) and the THD stretch row fail at ss. The swing
budget of the plan had been stated at 1.8 V only.

:Severity: Misses a binding row.
:Fix: The OTA has a common-source output stage, which leaves one device between
   the output and each rail. The swing budget is ±0.55 V for each half at
   1.62 V and 85 C, and the tool checks it at every corner.
:Covered by: In part, by the OTA sizing. The ota has a common-source output
   stage, and the sizing holds its DC gain above 60 dB with the outputs at
   0.9 V ± 0.55 V at tt, ss and ff. The test
   ``the_swing_check_fails_just_past_its_limit`` in tests/sizing.rs holds that
   the check fails 3 mV past the largest swing at ss, and
   ``swing_gain_and_supply_agree_with_ngspice_at_ss`` compares the gain at
   ±0.55 V at ss with ngspice (60.94 dB against 60.19 dB predicted, in
   the section Checks against ngspice of the OTA page). The ota now has a
   layout, and the ota bench on its extracted netlist gives 69.945, 69.124 and
   70.318 dB of DC gain at tt, ss and ff (spec row ota_gain of ``signoff run``,
   section Figures of the OTA page), at the common mode only. The biquad
   schematic now exists, and its response bench runs OA1 with each half of V1
   within about ±0.27 V of vcm (biquad page, section Response), half of its
   swing, so that bench tests no full-scale swing. The swing bench at ss (cm_error
   and thd rows) belongs to the part "swing, startup and noise benches".
:State: In part. The swing check of the sizing and the extracted ota are
   built. biquad:spec:cm_error
   and the stretch row layout:biquad-thd stay open in signoff/pending until the
   swing bench is built.

2. C3 fault and the Q row
-------------------------

Q is proportional to 1/C3, and C3 equals C4 for 0 dB. In the acceptance design
(C3 = 35 units) one unit less gives Q = 5.15 and +0.26 dB, as the z-domain
model's test ``test_q_and_gain_stay_inside_their_rows`` holds, and in a 19-unit
design it gives Q = 5.29 and +0.47 dB. Both stay inside the Q row (4.5 to 5.5)
and the gain row. No whole-unit design within 1 % on f0 has fewer than 13 C3
units, and none has a faulted Q above 5.4. A 9-unit design, which would expose
the fault, misses f0 by 1.2 %.

:Severity: Blocks CI as planned, because the fault entry expects a Q failure.
:Fix: The design is not weakened to expose the fault. The fault keeps its two
   entries. LVS catches the missing unit, and the Q part is listed in
   signoff/pending as a known miss with the figures above. A layout-ratio check runs
   the z-domain model on the capacitor values of the extracted netlist and
   holds f0 and Q to the capacitor table within 0.5 %, which the 2.9 % shift of
   C3 fails.
:Covered by: The two fault entries and the layout-ratio check, in the part
   "biquad layout, extraction and the planted faults".
:State: In part. The fault c3_unit_lvs draws one C3 unit of caparray1 without
   its capm, and LVS must find the array one unit short. The layout-ratio check
   runs in ``make check`` on the extracted arrays (doc/caparray.rst). It cannot
   read the faulted array, because signoff extract writes no netlist for a
   layout that does not match its schematic. The Q entry waits for the block's
   layout under layout:fault-c3-unit, and after that stays listed as a known
   miss.

3. Sense-capacitor fault
------------------------

The refresh capacitors of the SC CMFB transfer no net charge in steady state,
so an opened sense capacitor leaves the mean output common mode where it was.
It only adds a common-mode tone at the signal frequency. In OA2 (±100 mV for
each half) the tone is 3 to 19 mV, under the 20 mV row. The plan had taken
cm_error from an FFT, which gives a DC figure.

:Severity: Blocks CI as planned, because the fault entry cannot fail its row.
:Fix: cm_error is the largest deviation of (outp + outn)/2 from VCM for either
   OTA, taken at the end of each phase over whole signal periods. The fault is
   planted in the CMFB of OA1, where the tone is 32 to 80 mV, and Cs is at
   least 4 Cr.
:Covered by: The fault entry belongs to the part "biquad layout, extraction and
   the planted faults". The test of the swing post script on a synthetic
   common-mode tone belongs to "swing, startup and noise benches".
:State: Built in part. The CMFB sizing refuses a Cs below 4 Cr (tests in
   tests/cli.rs and src/sizing/cmfb.rs), and bp1k has Cs = 4 Cr. The fault
   entry and the cm_error row are not built, and layout:fault-sense-cap and
   biquad:spec:cm_error stay open in signoff/pending until they are.

4. Noise bench
--------------

A trnoise source of 4kT·Ron leaves kT/C on a capacitor only if its time step
is below Ron·Cs, which is 0.2 to 13 ns here. A record long enough for a 20 %
rms estimate in the 314 Hz noise band is 20 to 80 ms. That is 10⁷ to 10⁸
forced time points and hours of simulation. With a cheap step of 1 us the
noise reads 16 to 50 times too low.

:Severity: Breaks the CI time limit or gives a wrong figure.
:Fix: One trnoise source is placed in series with the VCM switch of each
   switched capacitor and steps once per phase. Its rms value is the integrated
   .noise of the switch and the capacitor (kT/C). The record is 25 ms at tt.
:Covered by: The noise bench, with its figure compared against the kT/C
   estimate of the tool, in the part "swing, startup and noise benches".
:State: Not built. The noise row is a stretch row, so it is kept open in
   signoff/pending as layout:biquad-noise until that part is built.

5. CI run time
--------------

With 5 ms response runs at 60 s each (43 runs), a 13 ms swing bench, about 360
MIM units to extract, and fault copies that rerun extraction and the response
bench, one CI run takes about 125 CPU minutes. On 2 cores that is 62 minutes or
more before the build is counted, against a limit of 60 minutes.

:Severity: Blocks landing.
:Fix: The architecture plan carries a run-time table that totals about 35
   minutes on 2 cores (section Budgets). Every transient bench except startup
   begins from the settled state. The response bench fits the exact
   second-order difference equation to about 150 held samples (2.5 ms), and the
   swing bench starts from the steady state.
:Covered by: The wall time of each CI run, which is recorded in its log, in the
   part "CI run-time budget".
:State: In part. The response bench records 1.08 ms, 107 samples in its fit
   window against about 150 in the plan, and the supply bench 0.2 ms, both from
   the settled state. The response bench runs 43 times (three corners and 40
   mismatch samples) on the biquad schematic. ``.ci/run`` on a fresh clone of
   commit ae4d547, held to 2 cores with taskset, took 3145 s, of which the spec
   group of ``signoff run`` took 2670 s. A response run at tt took about 116 s
   there. The clock generator's slow inverters were then shortened from 6 to
   4 um, which took a tt response run on one core to 87 s, and ``.ci/run`` on
   a fresh clone of that commit (9970a0b), held to 2 cores, took 2718 s. The
   slow inverters are 6 um again, chosen for their timing at ff (biquad page,
   Clock generator), and a response run took about 71 s at tt on one core
   with either length. With the tracking nulling pfet, ``.ci/run`` on a fresh
   clone of 6a9f4e8 held to 2 cores took 2194 s, of which the spec group took
   1672 s. With the response bench's 1.2 V burst and third-order fit it took
   2157 s on a fresh clone of 84c2875 held to 2 cores (spec group 1662 s), and
   783 s on the machine's 8 cores (spec group 423 s). The swing, startup and
   noise benches do not exist yet, so sizer:ci-time stays open in
   signoff/pending.

6. Centre gain in the capacitor search
--------------------------------------

C2 was taken from the s-domain formula, and the search held only f0 and Q. The
review gave gain errors of 0.56 dB for a 1 kHz, Q = 0.707 design, 0.36 dB for
a 5 kHz, Q = 5 design and 0.93 dB for a 10 kHz, Q = 5 design, with no error
raised.

On the exact transfer function of the plan's phase table these figures did
not come out. The ideal s-domain design misses f0 by +2.35 %, +2.06 % and
+5.28 % for the three cases, and the gain at the specified f0 by 0.00,
−0.06 and −0.53 dB. The Rust test
``s_domain_formulas_miss_where_the_search_meets`` holds these figures. The
finding stands all the same, because each of the three designs misses the
search's tolerances.

:Severity: The tool silently misses the specified gain.
:Fix: C2 is solved from the centre gain on the exact transfer function. A
   whole-unit rounding is accepted only within 0.05 dB, and the z-domain test
   checks the gain as well as f0 and Q.
:Covered by: The Rust tests ``acceptance_design``,
   ``every_response_meets_its_specification``,
   ``tolerances_hold_exactly_at_their_edges`` and
   ``s_domain_formulas_miss_where_the_search_meets``; ``make acceptance``,
   which runs the z-domain model on the default design and holds its gain
   within 0.1 dB of the specification and of the tool; and ``make cases``,
   which does the same for the ten specifications in tests/cases.
:State: Closed. The search holds the gain within 0.05 dB, and the model
   agrees with the tool on all eleven designs to every printed digit
   (``make acceptance`` and ``make cases`` on 2026-12-24).

7. OA1 swing for other specifications
-------------------------------------

The swing check of finding 1 uses the fixed ±0.55 V of the Q = 5 case. Take a
band-pass with f0 = 1 kHz, Q = 10, 0 dB and fc = 100 kHz. With C7 = C8, V1 is
about √(1 + Q²)/H0 = 10 times the output at f0, so at full scale (±100 mV for
each half of the output) each half of V1 must swing about ±1.0 V. At 1.62 V
only 0.72 V is available above VCM. The tool accepts the design all the same,
and OA1 clips at about 55 % of full scale. Every signoff row runs on the Q = 5
design and still passes. A check against the true swing would refuse every
0 dB design above a Q of about 5.4, although C8 = 2·C7 halves V1 to about
±0.50 V, which fits. These figures come from the analysis alone.

:Severity: The tool silently accepts a design whose OA1 clips, for ordinary
   specifications.
:Rule: The tool computes the peak of V1 from each specification and checks it
   against the swing of the OTA at every corner. The capacitor search may raise C8
   above C7 so that V1 fits, and the design is refused only where no choice
   fits. Note that a C8 above C7 departs from the equal-value choice of
   "Time Multiplexed Switched Capacitor Filters", Section 4.2.1, on which the
   shared Cw of the time-multiplexed variant relies.
:Covered by: ``kabquadsizer ratios`` takes V1's peak for each half at the
   specification's full scale from a charge model of both phases and holds it
   to ±0.55 V (ratios page, V1 swing). The tests in src/ratios.rs hold the peak
   of bp1k (±0.515 V at 400 mVpp) within 2 % of the hand figure
   0.1 V · (1 + Q²)^½, a full scale 0.1 % inside the largest that fits and one
   0.1 % past it, and the Q = 10 case refused by default (±1.011 V, 217 mVpp
   fits) and accepted with ``v1_scaling = true`` with C4 and C8 doubled and
   the same response. tests/cli.rs refuses ``tests/cases/refused/bp1k_q10.toml``
   and a full scale 2 mVpp past the largest with exit status 1, and garbled
   values of both keys with exit status 2. ``size`` holds the peak to the
   largest swing of the sized OTA at every corner. A held sine at f0 through the
   biquad schematic at tt, run once outside CI, gives V1's peak at 400 mVpp as
   0.9994 of the charge model's at the same instant (biquad page,
   Predictions).
:State: Fixed. The tool refuses a design whose V1 passes the swing unless the
   specification asks for the scaling of C4 and C8, as the plan's Filter
   section prescribes, so the search itself still keeps C8 = C7. bp1k_q10,
   bp1k_q20 and bp10k in tests/cases now set ``v1_scaling = true``.

8. Phase margin in phase 1
--------------------------

In phase 2, C6 has both plates at VCM, so OA2 drives C3 (35 units) and about
6 units of CMFB and other load. In phase 1, C6 adds 11 units to the output, and
C7 and C8 leave the virtual ground, so the feedback factor rises slightly. The
load grows from about 41 to 52 units, which lowers the output pole of the
two-stage OTA by about 1.27 times. A design with 60 degrees in phase 2 (unity
gain at 0.58 of that pole) has about 54 degrees in phase 1. The loop_pm row
asks for 60 degrees for the differential loop and names no phase, and the
loopgain bench measures phase 2 only, so the row passes.

:Severity: A binding row passes, although the margin is missed in phase 1.
:Rule: The loopgain bench runs OA2 in both its phase 1 and its phase 2
   configuration and reports the lower phase margin as pm_deg. dc_ratio and
   ugf_ratio are still taken in phase 2.
:Covered by: The loopgain bench (benches/loopgain.sp, written by
   benches/decks.py) runs OA2 with the loads of both phases, and its post
   script prints pm_phase1_deg and pm_phase2_deg and reports the lower as
   pm_deg. The tests in benches/tests/test_loopgain.py hold that the lower
   margin is taken with either phase lower.
:State: Fixed. On the extracted netlists of ``signoff run
   signoff/biquad.toml`` the lower margin is in phase 1 at tt (85.6 against
   89.2 degrees) and ff (61.8 against 64.9 degrees) and in phase 2 at ss (75.1
   against 78.1 degrees), and loop_pm is met at every corner.

9. Nulling resistance at ss
---------------------------

The nulling stack's gates sat at vdda, so its resistance spanned 160 to
738 kohm over tt, ss and ff while 1/gm of the output stage hardly moved. At ss
the zero fell to about 92 kHz, below the crossover of 413 to 465 kHz, and OA2
needed 19.4 us to settle a full step. Held sines through the biquad schematic
gave f0 990.3 Hz, Q 5.21 and +0.40 dB at 1 kHz at ss, against 997.4 Hz, 5.04
and +0.09 dB at tt.

:Severity: The gain row at ss had 0.1 dB left before any layout parasitics.
:Fix: A pfet nulling device in each half, its body on the first-stage output,
   with its gate biased from a replica stack (finding 12). The OTA page gives
   the circuit and its analysis.
:Covered by: The settling and loopgain benches at every corner, tests/tracking.rs,
   and the response bench and held sines at ss (biquad page, Figures and Second
   methods).
:State: Fixed. Rz gm6 is 2.38, 2.41 and 2.63 at tt, ss and ff, and the
   response bench on the schematic gives f0 1000.23 Hz, Q 4.963 and −0.057 dB
   at ss against 1000.58 Hz, 4.960 and −0.065 dB at tt, with the third-order
   fit of finding 10.

10. Response fit at ss
----------------------

The least-squares fit of the second-order difference equation gave 1019.6 Hz
and Q 5.558 at ss on the OTA with the nfet nulling stack, where held sines gave
990.3 Hz and 5.21. Refitting the same record on its first 90 samples gave
1035.3 Hz and 5.116, and at tt the fitted Q was 5.50 on 50 samples and 5.009 on
107. The comparison with a second method had been made at tt only.

:Severity: A binding row was reported wrong in both senses: a false miss of Q,
   and a gain nearer its limit than printed.
:Fix: The response bench fits a third-order difference equation, whose complex
   pair gives f0 and Q, to the output rung by a 1.2 V burst, and
   benches/response.py fails a run whose f0, Q or gain moves by more than
   0.2 %, 1 % or 0.02 dB when the last fifth of the window is dropped (biquad
   page, Response). benches/coherent.py compares it with held sines at any
   corner and mismatch sample.
:Covered by: The drift rule in every run of the response bench, and the
   held-sine table at tt, ss, ff and tt sample 1 (biquad page, Second
   methods), a comparison made outside CI.
:State: Fixed. The held sines and the fit differ by at most 0.011 % in f0,
   0.055 % in Q and 0.017 dB in the gain (at ss) over tt, ss, ff and tt sample
   1, against bars of 0.5 %, 2 % and 0.05 dB, and the response bench at ss
   gives 1000.23 Hz, Q 4.963 and −0.057 dB.

11. One ngspice thread
----------------------

signoff sets OMP_NUM_THREADS=1, but ngspice starts a second OpenMP thread of
its own that only spins. Two response runs held to 2 cores took 352 s each,
against 42 and 45 s with ``set num_threads=1``, and the spec group took
2323 s on 2 cores without the line and 1190 s with it.

:Severity: CI time.
:Fix: ``[spice] init = ["set num_threads=1"]`` in signoff/biquad.toml.
:Covered by: The wall time of a CI run on 2 cores, with and without the line.
:State: The line is in the configuration, but the fault does not show with
   signoff 1.6c on this machine. ``.ci/run`` on fresh clones of commit
   6a9f4e8, each with an empty HOME and held to 2 cores with taskset, took
   2194 s with the line and 2216 s without it (spec group 1672 and 1700 s).
   A response run of ``signoff sim`` without the line had one ngspice thread,
   while the same response deck run in ngspice outside signoff, even with
   OMP_NUM_THREADS=1, had two threads at 180 % of a core unless its control
   block held ``set num_threads=1``.

12. Biasing the nulling device
------------------------------

The output pfet's gate, which is the nulling device's source, sits at
VDDA − VSG6. A single diode that copies the output pfet puts the nulling
device's gate at the same voltage, so its VSG is zero and its resistance is
tens of megohms. A diode referred to VSSA moves with the 0.36 V supply
difference between ss and ff.

:Severity: Misses binding rows.
:Fix: A diode copy of the output pfet from vdda above a diode copy of the
   nulling pfet, with its body on its own source as the nulling pfet's is on
   the first stage, both carrying 0.1 uA from one finger of the tail's nfet.
   The sizing holds that finger to 95 % of its current at every corner.
:Covered by: tests/tracking.rs, which holds Rz gm6 from ngspice on the
   committed ota within 10 % of the sizing at tt, ss and ff and shows that a
   replica with twice its current fails, and the loop rows.
:State: Fixed at the limits' corners, where the sink carries 98.1, 98.4 and
   95.4 % of its current. Below about 1.9 V at ff and −40 C, and at ss and
   −40 C, the stack leaves saturation and the loop loses its margin (21.4
   degrees at ff and 1.8 V, 13.9 degrees at ss, −40 C and 1.62 V), because two
   pfet thresholds do not fit under vdda at the cold end. signoff/pending
   lists it as sizer:nulling-headroom.

13. A drift rule that fails correct runs
----------------------------------------

With an exact Q = 5 response of 110 samples, sample errors of 1e-4 rms of the
ringing scatter the second-order fit's Q by 0.4 %, so a drift rule of 1 % on
that fit fails some correct runs. The review also took the fit to lack a
constant term. It had one, and an offset or an inexact start is second order,
so that part did not apply.

:Severity: A correct design could fail CI.
:Fix: A better-conditioned measurement, shown to pass the rule at every corner
   and mismatch sample before the rule gates CI. The biquad page, section Why
   the plain fit misread ss, compares three fits on 43 records each of the old
   and the new burst, and on synthetic records with sample errors.
:Covered by: ``signoff sim signoff/biquad.toml response --schematic --samples
   40`` on commit 84c2875, where every corner and sample passed with
   moves of at most 0.015 % in f0, 0.101 % in Q and 0.0087 dB against limits of
   0.2 %, 1 % and 0.02 dB, and the tests of benches/tests/test_response.py
   (biquad page, Response).
:State: Fixed. On synthetic records with sample errors of 1e-4 rms, 25 of 200
   still move the gain past 0.02 dB with the third-order fit, against 101 with
   the second-order one. The bench's records leave a fit_error of 3.0e-5 at
   most, and none of the 43 came within a factor of 2 of a limit.

14. Settling with the new zero
------------------------------

The crossover of 413 to 465 kHz owed its height to the zero below it. With
the zero at or above the crossover, the crossover falls to about
β gm1 / (2π Cc), and linear settling to 0.1 % took 3.7 us at tt and 4.4 us at
ss by hand, past the budget of 3.5 us.

:Severity: Breaks a budget.
:Fix: The sizing picks Cc, the nulling pfet and its replica together, keeps
   the zero at or above the crossover at every corner and phase, and among
   those picks the fastest small-step settling. The first stage may take
   0.6 uA, which bp1k does not need.
:Covered by: The settling bench and its prediction at every corner.
:State: In part. A 4 mV step settles in 3.37, 3.47 and 2.46 us at tt, ss and
   ff on the extracted cells. The full-scale step of the settling bench takes
   9.07, 10.89 and 7.25 us, because it slews on the output sink's 0.371 uA for
   3.6 us at tt alone, and no compensation within the 0.4 uA branch meets
   3.5 us. signoff/pending keeps sizer:oa2-settling open with three recorded
   attempts.

15. Replica current in the supply budget
----------------------------------------

A replica of each output branch at 1:1 adds 0.74 uA for one per OTA and
1.48 uA for one per half, which would bring the block to 3.26 or 4.00 uA.

:Severity: Breaks a budget.
:Fix: One stack per OTA at about a quarter of the output branch in current
   and width, 0.1 uA for each OTA, counted in the OTA's current, its budget of
   1.5 uA and the supply prediction.
:Covered by: The supply bench and the idd row.
:State: Fixed. The sizing predicts 2.710, 2.709 and 2.706 uA at tt, ss and ff,
   and the supply bench on the schematic gives 2.711, 2.718 and 2.584 uA, each
   at 1.8 V.

16. CI budget and the MIM count
-------------------------------

100 CPU minutes take 50 minutes on 2 cores only with perfect packing, while
Magic and netgen run on one core, and the fault row's benches left under 3 of
its 12 CPU minutes for the extractions and LVS runs of two faulted whole-block
layouts.

:Severity: Breaks a budget.
:Fix: The CI row is 60 minutes on 2 cores with 90 CPU minutes and a serial
   path of Magic and netgen under 20 minutes, rebased on the first extracted
   block, and each Miller capacitor is a few large MIM devices.
:Covered by: The wall time of each CI run.
:State: In part. Each Miller capacitor is two cap_mim_m3_1 devices of
   19 x 19 um in place of 58 units, which takes 232 units out of the whole
   block's extraction. The ota alone extracts in about 2 s either way (OTA
   page, Extraction). The rebase waits for the first extracted block.

