..
   ===========================================================================
   design_review.rst  Design review findings and what covers them
   ===========================================================================

Sikmir Design Review Table
==========================

The plan of the project (Sikmir Architecture) was examined once before design work began, and
the outcome is recorded in Design Review of the Architecture. Every finding changed the plan and
no requirement was eased. This table follows each finding to the row, test or run that will show
the fix holds. The figures in it are quoted from Design Review of the Architecture, section 1,
and were not run again for this document.

1 Findings
----------

The findings are listed in the following table, most serious first. The Plan column gives the
sections of Sikmir Architecture that carry the fix. A covering part marked "not built yet" does
not exist at this step of the work.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 6 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Plan
     - Covered by
   * - DR1
     - An unstarved lvt inverter with its DC input near mid-rail draws about 2 uA (tt, 1.2 V) to
       17 uA (ff, 85 C, 1.5 V), more than the 1.5 uA allowed for the whole ADC. At each threshold
       the first-stage output passes the trip point of the next stage. The peak is about 0.1 nA
       of input wide and a DC sweep on a fixed grid can step over it.
     - high
     - Only starved stages may see a DC input near mid-rail. The second comparator stage is a
       starved regenerative stage. The supply figure includes each threshold, located by
       bisection.
     - 5.4, 8.2
     - Not built yet: the flash3 and frontend supply rows with bisection-located thresholds, and
       a test of the DC measurement with a current peak between grid points.
   * - DR2
     - Stimuli fixed in nA do not follow the bias. With IREF at 8.8 nA (ss, -40 C) a step to
       65 nA lands in code 7. With IREF above 11.4 nA a ramp from 0 to 80 nA never reaches
       code 7. The model row at 50 nA needs thresholds up to 350 nA.
     - high
     - Stimuli are given in units of IREF. The frontend benches find the thresholds first and
       place the ramp span and the code centres from them. The input range is 0 to 8 IREF.
     - 2, 7
     - Not built yet: the frontend step and ramp rows at ss and ff, and the flash3 model row at
       1 nA, 10 nA and 50 nA.
   * - DR3
     - In the example input loop (the input device inside two inverting stages) the pin, the
       first stage and the gate line are three low poles below the 30 kHz crossover that 50 us
       settling needs. The loop rings or oscillates, and the pin pole moves toward zero with IIN.
     - high
     - IIN enters a low-impedance node, which leaves the gate line as the one high-impedance
       node. The gate-line driver is class AB. The compensation is stated and a phase margin of
       at least 45 degrees is shown at 0.5 IREF and 7.5 IREF at ss and ff. The pin is loaded by
       200 fF in all benches.
     - 5.3
     - Not built yet: the loop bench with its binding row (loop.phase_margin_min_deg), and the
       one-code step at code 6 in the step bench.
   * - DR4
     - A noiseless ramp crosses each threshold once whatever the comparator does, so the chatter
       measured in the reference thesis could not fail ramp_extra_edges. Shot noise at the top
       threshold is about 40 pA rms.
     - high
     - Comparator hysteresis of 0.05 LSB to 0.2 LSB, scaled with IREF, is part of the design.
       The ramp carries a fixed-seed trrandom current of 0.005 LSB rms. A threshold is the mean
       of the up and down sweeps, which removes the hysteresis from INL and dc_vs_tran.
     - 5.4, 8.2
     - Not built yet: the fault hysteresis_removed, which must fail ramp_extra_edges, and the
       stretch row hysteresis.
   * - DR5
     - A full-adder encoder goes from code 3 to 4 through 7 or 0, because carries arrive after
       sums. The ramp measurement would count that as a reversal on a sound design, and a
       glitch through a missing code would count the code as seen.
     - medium
     - A code counts when it is held for 1 us. Missing codes are counted in the up and the down
       ramp separately, and edges of D0 to D2 are counted along with T1 to T7. The encoder is a
       bubble vote followed by a glitch-free decode.
     - 5.5, 8.2
     - Not built yet: the ramp rows, and tests of the ramp measurement with a glitch just under
       and just over 1 us.
   * - DR6
     - The mismatch budget held only the input copies. With the reference units added, INL
       sigma at k = 6 is 0.15 LSB to 0.17 LSB, and 200 samples exceed 0.5 LSB in 12 % to 60 %
       of draws. The p mismatch constant of the plan was 1.5 times off the kit's model card.
     - high
     - Both terms are budgeted for 200 samples, an input copy sigma of at most 1.0 % and a
       reference unit sigma of at most 2.6 %. The sizing script takes its p constant from a
       comparison with the model card. Devices longer than L = 20 um are series stacks.
     - 5.6
     - In part. The sizing script (tools/sizing.tcl) counts both terms and chose an n input
       copy of 8.5 um x 20 um and a p reference unit of 2.5 um x 19.5 um, for a predicted INL
       sigma of 0.118 LSB at k = 6 (make, 2026-12-22). It sizes p with the card's constant,
       which the Monte Carlo reproduces within 1.2 %. tests/mirror_mc.test compares the
       predicted ratio sigma of the generated 1:4 mirror (1.224 %) with a Monte Carlo run of
       that mirror (1.193 %, make test, 2026-12-22). The chosen units need no series stack.
       Not built yet: the Monte Carlo run of the slice against the prediction, inl_mc and
       make mc200.
   * - DR7
     - The step budget took a 1.0 V swing on the comparison node and a gate line of 3 pF to
       9 pF. At 1.5 V the node swings 1.2 V (24 us), and the re-sized gate line of 6 pF to
       19 pF gives 34 us to 54 us before the loop has settled.
     - medium
     - The comparison node may be clamped near its trip point. The step is budgeted at ss and
       at ff with the re-sized gate line and the slew current that it needs.
     - 5.4, 5.6
     - Not built yet: the step row at tt, ss and ff.
   * - DR8
     - The SCM reference current follows mobility times UT squared. With the kit's mobility
       exponent it scales by 0.79 at -40 C and 1.18 at 85 C, which leaves little of the 30 %
       window for process. The IREF pin sits at VDD - 0.24 V at ff, 85 C, outside the
       compliance end of VDD - 0.3 V used in the plan.
     - high
     - The reference gets a temperature compensation and a written spread budget. Each output
       is judged at 0.2 V and at VDD - 0.2 V.
     - 6
     - Not built yet: the bias rows iout_low and iout_high over the corner, temperature and
       supply grid, and iout_mc_low and iout_mc_high over 40 samples.
   * - DR9
     - All 60 CI minutes went to the four configurations, with none left for install, build
       and tests, and each of more than 100 DC sweeps of flash3 had about 8 s.
     - medium
     - CI time is budgeted by run (set-up and build 10 minutes, flash3 22, frontend 15, bias 6,
       prims 2, margin 5). One DC run prints all DC figures, and thresholds are found by a
       coarse sweep and bisection.
     - 9
     - In part. The README records the run times of .ci/run on a clean clone held to 2 cores:
       make 15 s, make test 33 s, and the prims sign-off 8 s against its 2 minutes
       (2026-12-22). Not built yet: the flash3, frontend and bias runs, and the DC run with
       coarse sweep and bisection.

2 Checks Without a Fault
------------------------

Two checks of Design Review of the Architecture, section 2, found nothing to change. Differences
in drain voltage between comparators produce a systematic INL that is mostly a gain error common
to all thresholds. The endpoint fit removes it, and the remainder stays at or below 0.05 LSB even
with a 1 V Early voltage, so gain error is kept as a stretch row only. The area of the ADC with
the re-sized units comes to about 9000 um2 to 13000 um2 against the limit of 15000 um2. That
margin is small, and the flash3 area row (not built yet) will show the drawn figure.

3 Cases from the Second Review
------------------------------

A second reading of the plan raised five cases, none of them simulated. Each was checked here by
reasoning against the plan, because the parts they concern (the flash3 input stage, comparator
and encoder) are not built yet. All five hold for the plan. Each rule below is binding on the
part when it is built, and the rows named are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 34 26

   * - Case
     - Failing case
     - Rule for the part
     - State
   * - 1
     - The quiescent current of the common-gate input device is removed by a matching sink. A
       mismatch between the two (about 5 nA at two sigma for a small pair at 60 nA) shifts all
       seven thresholds alike. inl, inl_mc and gain all cancel a common shift, so a converter
       that reads 3.5 IREF as code 2 passes every row.
     - flash3 and frontend carry a binding offset row, 6 T1 / (T7 - T1) - 1 within 0.25 LSB at
       every corner and over the 40 mismatch samples, with a share in the mismatch budget.
     - Not built yet. Row flash3:spec:loop_offset is pending. The frontend has no project
       row name on the locked list, so its row is added with the frontend.
   * - 2
     - A Schmitt trigger placed after the starved inverter gives its voltage window divided by
       the inverter's gain and multiplied by the node conductance as current hysteresis. That is
       about 0.0015 LSB at k = 1 and 0.01 LSB at k = 7, 5 to 30 times short of 0.05 LSB.
     - The comparator sets its hysteresis in current: the decision switches a mirrored current
       of about 0.1 IREF into its own comparison node, in the sense that reinforces it.
     - Not built yet. The comparator is designed to this rule, and its slice rows measure the
       hysteresis.
   * - 3
     - With the ramp's lag drive (about 0.5 nA at a trip point) against 0.05 nA of added noise,
       a comparator without hysteresis still gives one edge per crossing. ramp_extra_edges reads
       0 and the hysteresis fault is missed. The stretch row takes the widest gap, so one good
       comparator hides six without hysteresis.
     - A binding project row: the narrowest gap between up and down DC thresholds of every
       comparator is at least 0.05 LSB at every corner. The hysteresis fault is pointed at it
       as well as at ramp_extra_edges.
     - Not built yet. Row flash3:spec:slice_hysteresis_min is pending.
   * - 4
     - No limit holds the IIN pin voltage. A p-type common-gate input at ss, -40 C, 1.0 V and
       80 nA puts the pin near 0.97 V, where no sensor supplied from VDD can deliver the
       current, while the bench's ideal source still does.
     - The highest IIN pin voltage is VDD - 0.3 V from 0 to 8 IREF at every corner, stated with
       the ports and checked by a binding row.
     - Not built yet. Row flash3:spec:loop_pin_headroom is pending.
   * - 5
     - At the step from code 3 to 4 all three bits change through different gates, so the word
       shows 7 or 0 for a gate delay. Each bit changes once, so ramp_extra_edges and the 1 us
       hold rule see nothing, while a clockless consumer sees a false full-scale event.
     - The flash3 datasheet states that D0 to D2 may show any word for a stated time after a
       crossing, and that clockless consumers take events from T1 to T7.
     - Not built yet. The statement goes into the flash3 datasheet and port table.
