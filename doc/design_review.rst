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
     - In part. The slice bench locates both thresholds of slices 1 and 7 by bisection and takes
       the supply over every probe. Row slice_supply holds the current beyond the reference path
       within 40 nA at the 9 points of each corner; the largest was 28.6 nA at ff, 85 C, 1.5 V
       (signoff run of 2026-12-23). tests/slice_search.test plants a supply peak within 0.02 IREF
       of a threshold and checks that the search reports it. The same search found the earlier
       comparator drawing 0.6 uA next to a threshold (section 4, CS2). The dc bench of the whole
       ADC takes its supply figure over every point of its coarse and refinement sweeps, the
       windows next to each threshold included, and over IIN at 0 and 8 IREF. Row supply: 0.518,
       0.493 and 0.556 uA at tt, ss and ff against 1.5 uA (signoff run of 2026-12-23).
       tests/flash3_dc.test, case of a peak that only a refinement sweep sees, checks that the
       figure includes it. Not built yet: the frontend supply row.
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
     - In part. The input stage receives IIN in a diode-connected unit and drives the copies'
       gate line, its only high-impedance node, with a follower amplifier (section 5, DR11).
       Row loop_phase_margin (Tian's method) gives 62.6 degrees to 68.2 degrees at 0.5 IREF
       and 7.5 IREF at tt, ss and ff, and loop_settle includes the one-code steps into code 6
       (signoff run of 2026-12-23). The driver is class A (section 6, IS9). Not built yet: the
       step row of the whole ADC.
   * - DR4
     - A noiseless ramp crosses each threshold once whatever the comparator does, so the chatter
       measured in the reference thesis could not fail ramp_extra_edges. Shot noise at the top
       threshold is about 40 pA rms.
     - high
     - Comparator hysteresis of 0.05 LSB to 0.2 LSB, scaled with IREF, is part of the design.
       The ramp carries a fixed-seed trrandom current of 0.005 LSB rms. A threshold is the mean
       of the up and down sweeps, which removes the hysteresis from INL and dc_vs_tran.
     - 5.4, 8.2
     - In part. The comparator sinks 0.1 IREF from its own node while its output is high, and
       rows slice_hysteresis_low and slice_hysteresis_high hold the gap of slices 1 and 7
       between 0.05 LSB and 0.2 LSB; it measured 0.094 LSB to 0.104 LSB over the 9 points of each
       corner (signoff run of 2026-12-23). The fault comparator_no_hysteresis takes the gap to
       about zero and fails slice_hysteresis_low. Not built yet: the fault hysteresis_removed on
       the whole ADC, which must fail ramp_extra_edges, and the stretch row hysteresis.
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
       The Monte Carlo of slice 7 (signoff row slice_sigma, 40 samples at tt) gave a threshold
       sigma of 0.195 LSB against 0.215 LSB predicted by the sizing script for a slice with its
       own diodes, 9.3 % below it, and tests/signoff_slice_mc.test holds the two within 30 %
       (signoff run of 2026-12-23). Not built yet: inl_mc and make mc200.
   * - DR7
     - The step budget took a 1.0 V swing on the comparison node and a gate line of 3 pF to
       9 pF. At 1.5 V the node swings 1.2 V (24 us), and the re-sized gate line of 6 pF to
       19 pF gives 34 us to 54 us before the loop has settled.
     - medium
     - The comparison node may be clamped near its trip point. The step is budgeted at ss and
       at ff with the re-sized gate line and the slew current that it needs.
     - 5.4, 5.6
     - loop_settle gives 18.8 us to 20.8 us at tt, ss and ff with a gate line of about 5.6 pF
       (tests/input_hand.test). The comparison nodes are clamped (section 7), and the step row
       reads 28.5, 28.8 and 30.4 us at tt, ss and ff, and 37.9, 38.7 and 40.9 us at
       IREF = 7 nA (signoff run of 2026-12-23, README, section 9.3).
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
     - In part. The README records the run times of .ci/run on a clean clone held to 2 cores,
       and the prims sign-off against its 2 minutes. The flash3 sign-off of this step (the slice
       bench with coarse sweep and bisection at 27 points and 40 samples) takes 65 s on 2 cores,
       and the README projects the whole flash3 configuration from it at about 39 minutes
       against its 22, which does not fit (section 4, CS5). Not built yet: the whole flash3,
       frontend and bias runs.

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
     - In part. The stage that this case concerns has no common-gate device and no matching
       sink (section 5, DR14). At stage level, rows input_offset and input_offset_mc hold the
       copy error common to the seven copies at 0.5 IREF: at most 0.069 LSB over 9 points a
       corner and 0.138 LSB over 40 samples (signoff run of 2026-12-23). Not built yet: the
       figure 6 T1 / (T7 - T1) - 1 of the whole ADC on its dc bench. The frontend rows stand
       under frontend:spec:loop* until the frontend is built.
   * - 2
     - A Schmitt trigger placed after the starved inverter gives its voltage window divided by
       the inverter's gain and multiplied by the node conductance as current hysteresis. That is
       about 0.0015 LSB at k = 1 and 0.01 LSB at k = 7, 5 to 30 times short of 0.05 LSB.
     - The comparator sets its hysteresis in current: the decision switches a mirrored current
       of about 0.1 IREF into its own comparison node, in the sense that reinforces it.
     - Held. The comparator sinks 0.1 IREF from its own node in the sense that reinforces the
       decision, and rows slice_hysteresis_low and slice_hysteresis_high measure 0.094 LSB to
       0.104 LSB at k = 1 and 7 over the corners.
   * - 3
     - With the ramp's lag drive (about 0.5 nA at a trip point) against 0.05 nA of added noise,
       a comparator without hysteresis still gives one edge per crossing. ramp_extra_edges reads
       0 and the hysteresis fault is missed. The stretch row takes the widest gap, so one good
       comparator hides six without hysteresis.
     - A binding project row: the narrowest gap between up and down DC thresholds of every
       comparator is at least 0.05 LSB at every corner. The hysteresis fault is pointed at it
       as well as at ramp_extra_edges.
     - Not built yet for the whole ADC. Row slice_hysteresis_min is written on the dc bench and
       pending. For the slices, slice_hysteresis_low holds the narrowest gap of both, and the
       fault comparator_no_hysteresis fails it.
   * - 4
     - No limit holds the IIN pin voltage. A p-type common-gate input at ss, -40 C, 1.0 V and
       80 nA puts the pin near 0.97 V, where no sensor supplied from VDD can deliver the
       current, while the bench's ideal source still does.
     - The highest IIN pin voltage is VDD - 0.3 V from 0 to 8 IREF at every corner, stated with
       the ports and checked by a binding row.
     - Held for the input stage. Row loop_pin_headroom gives at least 0.523 V (ss, -40 C,
       1.0 V) over 9 points a corner (signoff run of 2026-12-23), because the pin sits at the
       diode-connected input unit's gate voltage.
   * - 5
     - At the step from code 3 to 4 all three bits change through different gates, so the word
       shows 7 or 0 for a gate delay. Each bit changes once, so ramp_extra_edges and the 1 us
       hold rule see nothing, while a clockless consumer sees a false full-scale event.
     - The flash3 datasheet states that D0 to D2 may show any word for a stated time after a
       crossing, and that clockless consumers take events from T1 to T7.
     - Not built yet. The statement goes into the flash3 datasheet and port table.

4 Review of the Comparator and Slice
------------------------------------

The comparator departs from the letter of Sikmir Architecture, section 5.4: its regeneration is
the loop of the starved first stage and the hysteresis sink, not a separate regenerative second
stage, and its hysteresis is one-sided. Before sign-off a separate review, with no part in the
design, read the requirements, the change and the extracted slices, and worked its cases in
ngspice outside CI (2026-12-23). Its findings are CS3 to CS10 below. CS1 and CS2 were found by
the design's own simulations before the review and led to the design that was reviewed. The
figures are from those simulations unless a row names a signoff run.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CS1
     - The hysteresis switch sat at the comparison node X. Its gate, turning on as X fell,
       injected charge that pushed X back up, and the comparator chattered for about 1 us after
       a step from 0 to 7.5 IREF at ff, 85 C, 1.5 V (four edges of T; also at ff, -40 C, 1.5 V
       and tt, 85 C, 1.5 V; schematic transient of slice 7).
     - high
     - The switch sits in the source of the hysteresis sink, so no switching gate faces X.
     - A schematic transient at seven corner crossings gave one edge per step; the review's
       323 steps on the extracted slices gave one edge each. Not in CI until the ramp and step
       rows exist.
   * - CS2
     - The second stage was a starved Schmitt trigger fed back from the unstarved inverter after
       it. At the trigger's own fold its output sat at that inverter's trip point, and the
       supply next to a threshold reached 594 nA at ff, -40 C, 1.5 V with weaker loads, and
       53 nA beyond the reference path with the loads first chosen.
     - high
     - The first stage's output switches the hysteresis sink, so the regenerating loop holds
       starved stages only, and the trip point of the plain starved second stage lies between
       the values of that output at the two folds (margins of at least 0.149 V and 0.203 V at
       10 nA, review).
     - Row slice_supply, with both thresholds located by bisection: at most 28.6 nA against
       40 nA (signoff run of 2026-12-23).
   * - CS3
     - The comparator alone is slow for the step row. On the extracted slice 7 an instant step
       of the input gate line from 0 to 7.5 IREF took 43.8 us, 25.1 us and 74.6 us to switch T
       at tt, ss and ff, where the row allows 50 us for the gate line's slewing too. The largest
       cause was 27.7 fF between X and the reference gate line, whose diode track ran beside
       the output track in the mirror; the others are no upper clamp, about 200 fF on X, and
       only 0.27 IREF of overdrive at ff, 1.5 V.
     - high
     - Every mirror now has a rail track between its diode track and its outputs, which took the
       coupling to 3.85 fF and the times to 28.6 us, 17.1 us and 46.3 us (same steps,
       2026-12-23). The comparator then got an upper clamp and a smaller N1, and the reference
       outputs of the converter cascodes (section 7).
     - The flash3 step rows step and step_iref_7n (README, section 9.3).
   * - CS4
     - With the hysteresis removed, a ramp with 0.005 LSB rms noise updated every 1 us still gave
       one edge per crossing at tt, ss and ff for k = 1 and 7 (also with 0.02 LSB). X, about
       200 fF at about 350 Mohm, averages the noise over about 70 us, so the fault
       hysteresis_removed cannot fail ramp_extra_edges as planned.
     - high
     - Needs a decision on the plan, because DR4 assumed that the noise reaches the comparator.
       The slice fault comparator_no_hysteresis takes the gap to about 0 and fails
       slice_hysteresis_low.
     - brief:fault:hysteresis_removed stays pending.
   * - CS5
     - Ramp lag behind the DC threshold was 0.6 LSB to 0.8 LSB at 37.5 us/LSB, 0.07 LSB to
       0.11 LSB at 600 us/LSB and 0.034 LSB or less at 2400 us/LSB, so a ramp within the plan's
       0.05 LSB lag is about 38 ms of simulated time and does not fit the CI budget.
     - medium
     - The ramp's length is to be chosen from a timed run on extracted netlists. The README
       projects the whole flash3 run at about 39 minutes on 2 cores against 22, and says so.
     - Not built yet: the ramp bench.
   * - CS6
     - The one-sided hysteresis puts the mean threshold about 0.05 LSB low in every comparator.
       Slices 1 and 7 give 6 T1 / (T7 - T1) - 1 of -0.064 LSB to -0.073 LSB at 81 points,
       which leaves about 0.03 LSB to 0.05 LSB of loop_offset's 0.25 LSB for the input stage
       once its 0.06 LSB sigma over 40 samples is counted.
     - medium
     - Kept, and counted in the offset budget: the input stage must hold its own systematic
       offset within 0.03 LSB, or the hysteresis is centred by a constant 0.05 IREF into X.
     - Rows loop_offset and loop_offset_mc on the dc bench of the whole ADC: 0.092 LSB to 0.111 LSB
       over the 27 points and at most 0.177 LSB over 40 samples (signoff run of 2026-12-23).
   * - CS7
     - The reference units see a drain voltage of VDD less the trip point while their diode sees
       about 0.2 V, so at ff, 85 C, 1.5 V slice 7 gives 7.235 IREF at 10 nA and 7.70 IREF at
       1 nA; at 1 nA with mismatch T7 passed 8 IREF in 3 of 30 samples.
     - low
     - A gain error common to every k, which inl removes. Stretch rows at 1 nA and 50 nA show
       it; a cascode or a diode held at the node's voltage would remove it.
     - Stretch rows slice_threshold_error_1n (missed, 0.592 LSB at ff) and
       slice_threshold_error_50n (0.153 LSB), signoff run of 2026-12-23.
   * - CS8
     - The down search starts at 8 IREF, which fails if the up threshold lies within the
       hysteresis band of 8 IREF.
     - low
     - Not changed. The down search runs only after the up search has found its threshold at
       or below 8 IREF, where the state at 8 IREF is the only one; a threshold beyond 8 IREF is
       refused as no crossing. The review's readings of about zero hysteresis in 5 samples at
       1 nA were not reproduced here.
     - tests/slice_search.test, case slice_search-1.4 (up threshold at 7.95 IREF).
   * - CS9
     - A search step of 0.001 IREF is 1 pA at 1 nA, ngspice's default current tolerance, and the
       hysteresis read at 1 nA scattered by 0.03 LSB between equal netlists.
     - low
     - The flash3 configuration sets abstol to 1e-15; the figures at 10 nA did not change.
     - Signoff run of 2026-12-23.
   * - CS10
     - With no IREF (bias not started) and IIN = 0, the starved stages float and the output
       inverter drew 264 nA per comparator at tt and 553 nA at ff, -40 C, 1.5 V, up to about
       3.9 uA for seven during bias start-up.
     - low
     - Open: a weak leaker that defines the second stage, or a statement in the datasheet.
     - Not built yet: the supply during the bias start-up bench.

The cases that held in the review were the DC rows at 27 points for 1 nA, 10 nA and 50 nA on the
extracted slices, the second stage at a rail in every DC state, the leakage at ff, 85 C, 1.5 V
(0.62 nA at most for one device), the headroom at ss, -40 C, 1.0 V (X at 0.50 V to 0.58 V at the
thresholds, the IIN pin at 0.477 V at 80 nA), 100 mismatch samples at tt (slice 7 sigma
0.184 LSB, hysteresis never below 0.074 LSB), 30 samples at ss and ff, and 54 steps of an
emulated bank of seven comparators without an extra edge or a wrong code.

5 Review Items of the Input Stage
---------------------------------

The revised plan was reviewed once more (Design Review of the Architecture, section 3). The
items of that review that concern the input stage and the comparator are followed to their
rows and tests in the following table. Figures are from the signoff run of 2026-12-23 unless
a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Item
     - Covered by
   * - DR10
     - Every pfet of static logic and every pfet switch has L of at least 2 um.
     - Checked by reading: the comparator's output inverter pfet P3 is 0.42 um x 2 um, its
       starved loads P1 and P2 are 8 um long, and the input stage has no logic pfet (its pfets
       are 8 um to 19.5 um long), and the clamp's pfets are 2 um long. Row slice_supply at ff
       (at most 36.2 nA beyond the reference path) covers the comparator. Row enc_supply covers the encoder, whose pfets
       are all 2 um long: at most 10.3 nA at ff, and tests/enc_hand.test finds 10.11 nA from a
       count of its off devices in the worst word. Row supply covers the whole ADC: at most
       0.586 uA at ff (signoff run of 2026-12-23).
   * - DR11
     - A driver of gain 1 with a class AB output at 160 nA leaves about 17 degrees at
       7.5 IREF, because the loop gain follows the input device's gm.
     - The stage does not put the input device in the loop (section 6). Its loop is the
       follower loop of the gate-line driver, whose gain does not follow IIN apart from the
       tail current (IS3). loop_phase_margin: 62.7/67.5, 62.8/68.2 and 62.6/67.1 degrees at
       0.5/7.5 IREF at tt, ss and ff, with crossovers of 34 kHz to 46 kHz. loop_settle, with
       the step from 8 IREF to 0.5 IREF among its 18: 19.6, 18.8 and 20.6 us.
       tests/input_hand.test compares the margin at 0.5 IREF with a hand model from the
       operating point.
   * - DR12
     - A threshold search that starts each probe from the last solution reads no hysteresis.
     - benches/slice.sch reaches each probe by a DC sweep from 0.5 IREF outside the bracket on
       the approach side. tests/slice_search.test reads known gaps of 0.1, 0.3 and 0.49 IREF
       on stand-in comparators (cases 1.2 and 1.8) and loses the gap when DC points restart
       (1.7). A gap of 0.5 IREF or more is now refused (section 6, IS7). benches/flash3_dc.sch
       reaches every threshold of the whole ADC along one sweep path whose windows each
       comparator enters on its approach side, and the run reports a threshold as not found
       otherwise. Rows slice_hysteresis_min (0.096 LSB to 0.102 LSB over the 27 points) and
       hysteresis read the gaps it finds, and tests/flash3_dc.test refuses a down threshold
       above its up threshold by more than the resolution.
   * - DR13
     - A lower clamp on the comparison node makes the copies draw IIN - k IREF from VDD.
     - The comparison node has an upper clamp only (section 7), which sinks current that the
       reference outputs already draw. slice_supply covers IIN from 0 to 8 IREF, 8 IREF
       included, at 9 points a corner. Row supply of the whole ADC covers the same range,
       8 IREF included, on the dc bench: at most 0.586 uA at ff.
   * - DR14
     - A constant bias current through the input device flows in every copy and needs seven
       matched sinks.
     - No constant bias is used. The pin floor (section 6) puts 0.12 IREF to 0.20 IREF into
       the input unit at IIN = 0 only; its current falls by a decade for each 80 mV that the
       pin rises, and it needs no sink. loop_supply: 149.5 nA to 173.1 nA; input_offset_mc:
       at most 0.138 LSB over 40 samples at 0.5 IREF.

6 Review of the Input Stage
---------------------------

The input stage departs from Sikmir Architecture, section 5.3. The plan puts the input unit on
the copies' gate line inside a loop from the pin, whose gain follows the input device's gm
(12 to 1 from 0.5 IREF to 7.5 IREF). With the gate line as the second pole, a crossover that
moves 12 to 1 needs an output stage of several hundred nA to keep 45 degrees at 7.5 IREF,
and a lag-lead driver that holds the margin leaves a crossover near 12 kHz at 0.5 IREF, too
slow for the step row. The few versions of the plan's loop tried in behavioural ngspice runs
of this step, outside CI, either rang at 7.5 IREF or took more than 38 us to settle at
0.5 IREF, and none was found that met both the margin and a 25 us share of the step on
300 nA. The stage
instead receives IIN in a diode-connected input unit and drives the seven copies' gate line
with a unity-gain symmetric amplifier whose inputs are the pin and the gate line. A weak
follower holds the pin near the input unit's gate voltage when IIN is near 0. Two candidates
were dropped on the way: a p-input amplifier, which has no headroom at ss, -40 C, 1.0 V with
the pin at 0.48 V, and mirrors of 2 um x 16 um, whose drain-voltage dependence gave the copies
a systematic error of -25 % to -32 %.

Before its layout was signed off, a separate review with no part in the design read the
requirements and the stage (contract netlist, rev 1) and worked its cases in about 640
ngspice runs on the schematic, outside CI (2026-12-23). Its findings are IS1 to IS8 below;
IS9 is the designer's own. The fixes of IS2 and IS4 were made before the sign-off runs quoted
here.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IS1
     - The driver's offset becomes a gain error of all seven copies. Over 40 samples at tt the
       offset has a sigma of 1.98 mV (p mirrors 1.43 mV, n mirror 0.86 mV, pair 0.85 mV), each
       millivolt moves every copy by about 2.3 %, and the gain error (T7 - T1) / 6 IREF - 1
       has a sigma of 4.77 %, 12 of 40 samples beyond 5 %.
     - medium
     - Open. inl and the offset rows remove a common gain error, so no binding row fails, but the
       term is not in the mismatch budget. Larger mirrors (about 0.4 mV of offset) would bring
       it near 1 %.
     - Stretch rows loop_gain (0.76 % to 0.78 % at the corners) and loop_gain_mc (0.06 % to
       12.4 %, 11 of 40 samples beyond 5 %, missed), signoff run of 2026-12-23.
   * - IS2
     - At IREF = 13 nA the stage drew up to 348.1 nA, over its 300 nA share, because the tail
       of 6 um x 4 um mirrored its 1 um x 4 um bias diode 9.6 times, not 6.
     - medium
     - The tail is six copies of the bias device.
     - Rows loop_supply (149.5 nA to 173.1 nA) and loop_supply_iref_high (194.5 nA to
       223.3 nA at IREF = 13 nA).
   * - IS3
     - The tail is never saturated (3 mV to 107 mV), so its current, the crossover (11 kHz to
       23 kHz at IIN = 0, 39 kHz to 53 kHz at 0.5 IREF, 56 kHz to 83 kHz at 7.5 IREF) and the
       supply follow IIN. The margin stays at least 59.7 degrees.
     - low
     - Kept and stated. The margin at 0.5 and 7.5 IREF and the step from 0 are judged.
     - loop_phase_margin, loop_settle.
   * - IS4
     - Voltage injection at the driver's feedback input read the margin 1.6 to 2.5 degrees
       high.
     - low
     - The loop bench uses Tian's method.
     - loop_phase_margin; tests/input_hand.test compares it with a hand model (66.9 degrees by
       hand, 63.7 degrees from the bench at tt, 0.5 IREF).
   * - IS5
     - The stage's systematic shift is 6 T1 / (T7 - T1) - 1 = -0.033 LSB to -0.039 LSB on the
       grid with ideal references, over the 0.03 LSB that section 4, CS6 leaves it; with the
       comparator's -0.064 LSB to -0.073 LSB about -0.11 LSB before mismatch.
     - low
     - Open: centre the hysteresis (a constant 0.05 IREF into X, CS6) or match the input unit's
       drain voltage to the copies'.
     - input_offset at stage level. At converter level, loop_offset reads 0.092 LSB to
       0.111 LSB on the ADC's dc bench, about half of it half the hysteresis (README, section 9).
   * - IS6
     - The floor current stated in the design (under 0.05 nA at 0.5 IREF) was wrong: the
       review read 0.063 nA to 0.182 nA at 0.5 IREF and 0.65 nA to 1.09 nA at IIN = 0 with the
       follower of rev 1.
     - low
     - The figures were measured again on the final stage (whose follower is four times as
       strong): 0.12 IREF to 0.20 IREF at IIN = 0.
     - README, section 6, from input_dc.
   * - IS7
     - The slice search misreads a gap as wide as its approach: 0.6 IREF read as 0.513 LSB and
       0.538 LSB, 0.8 IREF as 0.638 LSB and 0.663 LSB.
     - low
     - benches/slice_dc.tcl refuses a gap of 0.5 IREF or more, which the search cannot read.
     - tests/slice_dc.test 2.11 and 2.12, tests/slice_search.test 1.8, 3.6 and 3.7.
   * - IS8
     - Settling was slower than first stated (the 0 to 0.5 IREF step 22.4 us at ff), and with
       the comparison nodes free node 7 crosses the trip point 60.8, 41.2 and 90.5 us after a
       step from 0 to 7.5 IREF at tt, ss and ff (50.1, 31.7 and 74.8 us with an ideal gate
       line).
     - low
     - The stage's share is written in the README's budget table. The comparison nodes are
       clamped (section 7).
     - loop_settle: 19.6, 18.8 and 20.8 us at tt, ss and ff; 21.4 us at ff, 85 C, 1.0 V and
       17.8 us at ss, -40 C, 1.5 V (signoff sim outside CI, before this change). The flash3
       step rows step and step_iref_7n.
   * - IS9
     - Sikmir Architecture, section 5.3, asks for a class AB gate-line driver; this one is
       class A, slewing with twice its tail current (120 nA at tt in the worst step). An adaptive tail that adds 0.75 of the
       rectified difference of the pair's two sides (ten devices) took the step from 0 to
       7.5 IREF from 18.0 us to 10.1 us at tt in a schematic run, but drew 239 nA instead of
       162 nA at 8 IREF, about 310 nA at IREF = 13 nA. Its narrow rectifier copies (1 um to
       2.6 um wide) carry far less than their size ratio to the 8 um mirror devices, so the
       boost is on at rest (an operating point at 8 IREF showed 0.6 nA where 6.3 nA was
       meant).
       A second version, whose input devices sit on flipped voltage followers of the other
       input instead of a tail, drew under 100 nA and kept 52 to 58 degrees in AC, but after a
       step from 0 to 7.5 IREF its copies swung between 68 nA and 74 nA for over 100 us
       (schematic, tt). A third, with the rectifier copies as stacks of full-width units to
       avoid the narrow devices' offset, loaded the mirror nodes and slowed that step to 42 us.
     - medium
     - Open. Class A is kept: every row passes with it, and none of the class AB versions tried
       met the supply share, the settling row and a settled response together.
     - Not met. loop_settle and loop_supply_iref_high hold the class A driver.

The cases that held in the review were the margin at IIN = 0, 0.1, 0.5, 1, 7.5 and 8 IREF
over 9 temperature and supply points a corner (at least 59.7 degrees), at IREF = 1 nA and
50 nA, with the copy drains at 0.02 V and 0.9 V and with the comparison nodes free; steps from
0 to 100 IREF and back (16 us to 23 us); the pin headroom at 13 nA, 50 nA and 100 IREF (at
least 0.40 V); the driver's input range at ff, 85 C with the pin at 0.154 V and at ss, -40 C,
1.0 V; start-up with supply ramps of 10 us and 10 ms; the stage with no IREF (at most
2.8 nA); the copies up to 100 IREF without fold-back; and the copies' noise (about
0.004 LSB). Not run by the review: the extracted netlists, mismatch at ss and ff, and the
gradient between the input unit's cell and the copies' cell, which adds to IS1.

7 Review of the Clamp and the Cascoded Reference
------------------------------------------------

The step of the converter was slow for two reasons found in transient runs of the extracted v1
netlist outside CI (2026-12-23). The comparison nodes swung from near VDD to the trip point of
N1 on about 0.35 IREF of overdrive, and each node was coupled by 8.7 fF to 13.1 fF to the
reference gate line, nearly all of it in the dense array where the output tracks run over the
units. When K1 to K6 fell after a step from 0 to 7.5 IREF, IREF dipped by 16 mV and recovered
over about 40 us, and reference output 7 sourced too much meanwhile (111 us for the step,
67 us with those capacitors deleted from a copy of the netlist, 55 us with IREF held ideal).
The change gives the comparator an upper clamp with its own replica bias and a smaller N1
(0.334 V trip point at tt instead of 0.433 V), and puts a p cascode on every reference output
and on the diode, whose drain the dense array now brings out as port D. Because the cascodes
change the reference path of Sikmir Architecture, section 5.2, one reviewer with no part in
the design read the requirements, the plan and the change, and worked its cases in ngspice
outside CI (2026-12-23) on the lead's prototype netlists and on an extraction of the working
tree. Its findings are RV1 to RV10 below. The figures in the Fix column are from the signoff
run of this change unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - With the cascodes as first drawn (bias diode CB of 0.42 um x 4 um at 0.1 IREF, cascodes
       1 um long) every unit and the diode had 0.053 V to 0.087 V across it, under the 0.1 V
       that saturation needs. The gain error reached +6.0 % at tt and +12.8 % at ff, 6.5 IREF
       and 7.5 IREF read codes 5 and 6 at ff, 85 C, 1.5 V, and 6 of the 18 steps never
       settled there.
     - high
     - CB is 0.42 um x 16 um and carries four hysteresis units (0.4 IREF), and the cascodes are
       2 um long, so the units have 0.14 V to 0.16 V and the diode's drain lies within 13 mV
       of the outputs' at tt, ss and ff. Gain error 2.78 %, 2.42 % and 3.50 %.
     - Stretch row gain; rows step and step_iref_7n (no unsettled step).
   * - RV2
     - The prototype netlists (single wide cascodes of 0.5 um length, the bias without its
       wiring) did not represent the drawn cell, so their step figures said nothing about it;
       VCP carries 52.6 fF to the K and OK nets in the extraction.
     - medium
     - Every figure of this change is taken from the extracted netlist of the generated cells.
     - The signoff run of this change.
   * - RV3
     - The lower trip point leaves the copies' drains 0.03 V to 0.08 V below the pin at the T7
       threshold, so copy 7 errs by -1.1 % to -2.4 % (-0.6 % to -0.7 % in v1), and the input
       benches still held the copies at the v1 trip replica.
     - medium
     - The input benches' replica is now N1 of 1 um x 1 um, and loop_gain reads -1.9 % to
       -2.1 %. The converter's gain error of 2.4 % to 3.5 % is now the input copies'; holding
       the input unit's drain at the copies' voltage is left to the input stage issue.
     - loop_gain (stretch); the overdrive figures of the dc bench (README, section 9.4).
   * - RV4
     - At the ends of the IREF range the prototype's gain error was -6.5 % (ss, 50 nA) and
       +5.5 % (ff, 1 nA), and the extraction of the first cascodes +11.9 % at ff, 1 nA.
     - medium
     - The RV1 fix. At IREF = 1 nA and 50 nA the stretch rows inl_iref_1n and inl_iref_50n
       read at most 0.011 LSB and 0.005 LSB, and slice_threshold_error_1n at most 0.226 LSB
       at ff (0.592 LSB in v1). The gain at those currents is not a row yet.
     - inl_iref_1n, inl_iref_50n, slice_threshold_error_1n, slice_threshold_error_50n; the
       model row, pending.
   * - RV5
     - The slices of the working tree failed slice_threshold_error (+0.68 LSB at ff) and
       slice_supply (56.0 nA at ff against 40 nA).
     - medium
     - The RV1 fix, and the clamp's replica branch PR halved (0.42 um x 16 um, NR 0.42 um x
       20 um). slice_threshold_error 0.053 LSB to 0.072 LSB, slice_supply at most 36.2 nA.
     - slice_threshold_error, slice_supply.
   * - RV6
     - Without IREF the comparators still have no defined state: a supply ramp with IREF absent
       drew 2.6 uA to 4.3 uA with T1 and T7 near mid-rail, as in v1.
     - medium
     - Open. A weak pull on Y2 that sets T low without IREF belongs to the bias and frontend
       work, with the frontend's start-up row (Sikmir Architecture, section 6).
     - Not built yet: frontend start-up supply row; CS10.
   * - RV7
     - At -40 C the clamp's replica collapses (CL at a few millivolts, CS out of saturation), and
       the clamp then holds X up to 0.34 V above the trip point at ss, -40 C, 1.5 V instead of
       about 0.15 V.
     - low
     - Kept: the steps at ss, -40 C, 1.5 V take 28.0 us at 10 nA and 36.7 us at 7 nA. A wider
       MC and CR would add capacitance to X.
     - The crossing run of the step bench (README, section 9.3).
   * - RV8
     - The clamp's leakage at the threshold is 0.003 IREF to 0.010 IREF, two to three times the
       first figure given; under mismatch (100 samples) the knee never fell below 0.057 V above
       the trip point.
     - low
     - The figures are corrected: 0.013 IREF at ff, 85 C, 1.5 V, shifting the up thresholds by
       -0.010 LSB to -0.011 LSB against the netlist without clamps.
     - README, section 5 (DC sweeps outside CI); inl and loop_offset.
   * - RV9
     - With the first cascodes the hysteresis rose to 0.185 LSB and the common offset to
       -0.14 LSB, because the uncascoded OUT8 then sourced more than the starved diode.
     - low
     - The RV1 fix: hysteresis 0.102 LSB to 0.105 LSB, loop_offset 0.093 LSB to 0.122 LSB,
       loop_offset_mc at most 0.169 LSB.
     - hysteresis, slice_hysteresis_high, loop_offset, loop_offset_mc.
   * - RV10
     - The wiring alone puts 94.5 fF to 138.6 fF on K1 to K7, before the devices, against the
       120 fF of the plan, and VCP is a new high-impedance net beside K and OK.
     - low
     - The node capacitance is printed with its devices: 118.5 fF to 151.0 fF at tt. A swing of
       VCP moves only the cascodes' sources, which changes the units' currents far less than a
       swing of IREF did. The rest of the node's capacitance is the channel's, for the
       floorplan issue.
     - Stretch row node_capacitance; README, section 9.5.

The cases that held in the review were the steps at tt, ss, ff and the crossings on the
prototype, also at levels 0.4 LSB and 0.6 LSB from a threshold and in ten two-step sequences
(at most 44.5 us at IREF = 7 nA), the supply (at most 0.617 uA on the prototype, with no peak
at the thresholds), the headroom of the copies (0.19 V to 0.49 V) and of the IIN pin, and the
absence of a dead state once IREF ramps in. Not run by the review: mismatch of the whole
converter or the slices, the ramp rows, the 27-point grid on the extraction, and a start-up
with a real IREF sink.

8 Items of the Third Review
---------------------------

Design Review of the Architecture, section 4, raised DR15 to DR20 after the first converter.
The items that the step of the converter answers are followed to their rows and runs in the
following table; DR17 to DR19 belong to the input stage, the ramp and the floorplan and are not
followed yet. Figures are from the signoff run of 2026-12-23 unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Item
     - Covered by
   * - DR15
     - A step down starts with less overdrive than a step up, because the one-sided hysteresis
       puts each down threshold 0.1 LSB lower, and the node must rise from near VSS.
     - The dc bench prints the overdrive of every threshold in each direction: the least is
       0.318 LSB up (T7, ff, 85 C, 1.5 V, taken by the gain error) and 0.350 LSB down (T1,
       ff, -40 C, 1.0 V) over the 27 points. The lower trip point of N1 shortens the rise, and
       the step rows include every step down from 8 IREF: the slowest, 8 IREF to 0.5 IREF,
       takes at most 27.7 us (37.7 us at IREF = 7 nA). Centring the hysteresis would leave about 0.32 LSB down at T1,
       so it is not done (README, section 9.4).
   * - DR16
     - Every term of the step scales as 10 nA / IREF, and the frontend's bias may deliver 7 nA.
     - Project row step_iref_7n at tt, ss and ff: 37.9, 38.7 and 40.9 us; at the crossings
       36.7 us (ss, -40 C, 1.5 V) and 43.0 us (ff, 85 C, 1.0 V), signoff sim outside CI.
   * - DR20
     - The node capacitance must include the devices (about 45 fF in v1), and the coupling check
       must cover every digital and analog pair.
     - benches/flash3_nodecap.tcl prints each node's wiring, reference, input copy and
       comparator parts from the extracted netlist, checked against an AC run in
       tests/flash3_nodecap.test; stretch row node_capacitance. The coupling check of every
       digital and analog pair is not built yet. The layout as drawn couples D0 to the IIN pin,
       and flash3 misses the ramp rows (signoff/pending).
