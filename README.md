<!--
===========================================================================
README.md  Sikmir library, build and sign-off
===========================================================================
-->

# Sikmir

Sikmir is a Magic Tcl library of matched layout primitives for nanoampere current-mode circuits on SKY130 (sky130A). Every primitive is drawn from one unit device, with dummies at the row ends, symmetric gate and drain wiring and a tap ring of the right type, and every generator writes the SPICE subcircuit of what it drew from the same parameters. The library is proved on a clockless 3-bit current-mode flash ADC (flash3) and the subthreshold bias that feeds it, which a neuromorphic sensor group places on several chips.

This step holds the sizing script, the library's generators, the prims sign-off configuration, and the first parts of flash3: its current comparator and the threshold slice, signed off for k = 1 and k = 7, its input stage and its encoder, all in the flash3 configuration. The whole ADC, bias and frontend are not built yet, and signoff/pending lists every row, cell and fault of the specification that is still open.

## 1 Set-up

Two commands do all set-up on a fresh machine with the tools below.

| Command | Result |
|---|---|
| `make` | sizes the units, generates every layout (.mag, .gds) and subcircuit into build/prims/ and build/flash3/, netlists the xschem testbenches into build/benches/ and the cell schematics into build/schematics/ |
| `make test` | runs the tcltest suites, then `signoff run` for every configuration, then the suites that read the sign-off reports (tests/signoff_*.test), then prints signoff/pending |

`make mismatch` reruns the fixed-seed Monte Carlo that writes tools/mismatch_constants.tcl. It is kept out of `make` because it takes about 4 minutes, and its output is committed. `.ci/run` installs what is missing, runs both commands and ends with a line `N passed, N failed`.

The build uses Magic 8.3, xschem 3.4, ngspice, netgen, KLayout, tclsh 8.6 with tcltest and tcllib, and the sky130A kit under `$PDK_ROOT`.

## 2 Sign-off

The project needs the tool `signoff`, which judges every configuration in signoff/ against its locked limits file: DRC in KLayout and in Magic's full rules, LVS, extraction, the specification rows on the extracted netlists at the three corners, and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending, which is printed at the end of `make test`.

The configurations of this step are listed in the following table. The sweep cells are mirrors drawn from the parameter sets of layout/prims_sweep.table, each ringed and judged for DRC, LVS and extraction only.

| Configuration | Cells | Rows judged | State |
|---|---|---|---|
| prims | prims_nmirror_1_4, prims_pmirror_ref7, prims_pdense_ref7, prims_sweep_01 to prims_sweep_22 | mirror_ratio | OPEN: pair_balance and array_spread wait for their generators |
| flash3 | flash3_comparator, flash3_slice_1, flash3_slice_7, flash3_input_diode, flash3_input_copies, flash3_input_driver, flash3_input, flash3_encoder, flash3_reference, flash3_hyst, flash3 | slice_threshold_error, slice_hysteresis_low, slice_hysteresis_high, slice_supply, loop_phase_margin, loop_settle, loop_supply, loop_supply_iref_high, loop_pin_headroom, input_offset, input_offset_mc, enc_code_errors, enc_bubble_errors, enc_extra_toggles, enc_supply, enc_settle, inl, inl_mc, supply, area, slice_hysteresis_min, loop_offset, loop_offset_mc; stretch rows gain, hysteresis, inl_iref_1n, inl_iref_50n, vdd_shift, inl_k2_mc to inl_k6_mc, slice_sigma, slice_threshold_error_1n, slice_threshold_error_50n, loop_gain, loop_gain_mc, loop_phase_margin_1n and loop_phase_margin_50n; faults comparator_no_hysteresis, input_no_floor, comparator_input_vss, diffusion_spacing and bit4_three_units | OPEN: the ramp, step and model rows wait for their benches, and the area row is missed |

## 3 Library

The library is the Tcl package `sikmir` in lib/sikmir/, loaded into Magic with `magic -dnull -noconsole` and the kit's magicrc, and each generator has its own file there (unit.tcl, mirror.tcl, dense.tcl, ring.tcl, devices.tcl, assemble.tcl and write.tcl) beside common.tcl, which holds the settings and helpers they share. Its procedures are listed in the following table.

| Procedure | Parameters | Result |
|---|---|---|
| `sikmir::unit` | type (n, p), W, L, `-name`, `-sensitive` | one lvt device with ports D, G, S |
| `sikmir::mirror` | type, W, L, ratio list (diode units first, such as `1 4`; a single count such as `10` is a diode group alone), `-name`, `-pattern interdigitated`, `-rows`, `-dummies`, `-sensitive`, `-gate` | a 1:k or multi-output mirror with ports IN, OUT1 to OUTn and VSS or VDD, or with `-gate 1` ports G, OUT1 to OUTn and the rail |
| `sikmir::dense_mirror` | type, W, L, ratio list (diode units first, at least one output), `-name`, `-rows`, `-sensitive`, `-dummy_l`, `-dummy_w` | a multi-output mirror of closely spaced rows with its tracks over the devices, ports IN, OUT1 to OUTn and the rail |
| `sikmir::guard_ring` | cell | a p tap ring to VSS around n devices, or an n tap ring in n-well to VDD around p devices, joined to the cell's rail tracks |
| `sikmir::devices` | name, ports, device list `{name type W L D G S}`, `-sensitive` | a small cell of individually sized devices on both sides of one channel of metal2 tracks, with tap strips and n-well, ports on metal2 |
| `sikmir::assemble` | name, ports, blocks above and below `{instance cell nets}` | blocks placed on both sides of a channel and joined by metal2 lines and metal3 drops over the rings |
| `sikmir::write_cell` | cell, folder | the cell and every cell below it as .mag, the cell as .gds, and the subcircuits of the whole hierarchy, children first, as .spice |

Every unit of a mirror has the same orientation, with its source on the left and its drain on the right. The units of all outputs are interleaved along each row, so that each output's units are spread evenly, and a shorted dummy stands at both ends of every row. Source and drain columns of every unit run the full height of the track area below the row, and only the via to its own track differs from unit to unit. The diode's track IN is separated from the output tracks by a track of the rail, which the ring joins, so the swing of an output does not couple into the gate line of every unit. The gate is one metal1 strip above each row, joined to the drains of the diode units in its row and to the other rows at the left-hand side. Where a diode unit ends its row, the strip is carried over that unit's drain column. A mirror of several rows has a tap strip between rows and joins its tracks in metal1 at the right-hand side. A mirror drawn with `-gate 1` has no diode and serves a gate line that a driver drives (the input copies of flash3). Every ratio is then an output, no drain rises into the gate strip, and the strip of each row is brought down at the left-hand side onto track G, which takes the place of IN, and the cell records sikmir_gate 1.

A dense mirror keeps the orientation, the interleaving and the dummies of a mirror, but leaves out the track area below each row, which made the mirror's rows about five times as tall as its units. Its rows stand 0.95 um apart, the least that the poly spacing allows, and every other row runs in reverse. The units are then swapped pairwise, best swap first, while the sum over the outputs of their unit count times their centroid's distance from the array's centre, squared, falls. Each column of units carries a vertical metal2 track of every net over its gates, in the order IN, rail, OUT1, rail, OUT2 and so on to a last rail track, so that a rail track stands between every two signal tracks. Each unit reaches the tracks of its column by a metal1 stub from its source column, one from its drain column and its own gate strip. Horizontal metal3 lines over the rows join the tracks of each net, with a via2 on each, placed only where no via1 lies below. A short dummy of L = 2 um ends each row, and a row of narrow dummies (W = 0.42 um) lies below and above the units, so that every unit sees a neighbouring diffusion on each side at the same spacing. The ports are the feet of the tracks below the lowest row, where `sikmir::assemble` can land on any column. The generator refuses a unit narrower than 1.1 um, whose source and drain stubs would touch, a unit too short for its tracks, and a row count that leaves too few places for the metal3 lines or puts a row beyond the ring's latch-up reach.

Each cell records its parameters in Magic properties: sikmir_type, sikmir_ratios, sikmir_unit, sikmir_sensitive, sikmir_dummies (the centre of every dummy gate, in um), sikmir_rail and, once ringed, sikmir_ring. A bad parameter (a ratio of 0, L under 0.35 um or over 20 um, W under 0.42 um, a size off the 0.01 um grid, an unknown pattern or option) stops the procedure with a message that starts with `sikmir:`, and no cell is left behind. The same holds for a mirror that leaves some diffusion more than 15 um from the ring and the tap strips (latch-up rules LU.2 and LU.3). The widest unit accepted depends on the outputs and rows: with one row it is 23.5 um for an n 1:4 mirror of L = 5 um (tests/magic_sikmir.test, cases reach-inside and reach-past) and 19.5 um for an n mirror of seven outputs of L = 2 um (a Magic run outside CI on 2026-12-23, W in 0.5 um steps), and more rows bring a wider unit back within reach. The check keeps 0.5 um of the 15 um in reserve on each side, because Magic's full rules flagged units about 0.6 um narrower than the plain sum predicts.

## 4 Unit Sizes

The sizing script tools/sizing.tcl takes the mismatch constants of tools/mismatch_constants.tcl, which `make mismatch` measures by a fixed-seed Monte Carlo of 200 unit pairs at each of 7 sizes and 3 currents, n and p. It reconciles them with the VT mismatch constants of the kit's model card, fits gm/Id, and chooses the input copy unit (n) and the reference unit (p) for the least gate area that keeps the INL sigma at k = 6 within the 0.5 LSB budget over 200 samples, with both terms counted. The figures below were printed by `make` on this machine (build/sizing/report.txt, run of 2026-12-22).

| Unit | Type | W | L | Gate area | Sigma of one unit |
|---|---|---|---|---|---|
| input copy | n | 8.5 um | 20 um | 170 um2 | 1.09 % at 10 nA, 0.99 % at 60 nA |
| reference | p | 2.5 um | 19.5 um | 48.8 um2 | 2.57 % at 10 nA |

The Monte Carlo gives the card's VT spread for both types (n 1.002, p 1.012 of the card). The p constant inferred through gm/Id is 0.894 of the card, because the p model's drain current responds less to a threshold shift than gm/Id predicts, so the script sizes with the card's constant and the p sigma is 11.9 % conservative. The other printed figures are listed in the following table.

| Figure | Value |
|---|---|
| INL sigma budget (200 samples, 99.5 % chance that the run passes) | 0.1186 LSB |
| predicted INL sigma at k = 6 | 0.1183 LSB |
| gate line of the eight input units | 11.36 pF |
| worst VGS of the n unit (ss, -40 C) | 0.405 V at 10 nA, 0.477 V at 80 nA |
| worst VSG of the p unit (ss, -40 C) | 0.673 V at 10 nA |
| passive step, 0 to 15 nA from the signal alone | 317 us |
| slew current for a 50 us step, half of it slewing | 217 nA |
| predicted ratio sigma of the 1:4 n mirror at 10 nA per unit | 1.224 % |

tests/mirror_mc.test runs 200 copies of the generated prims_nmirror_1_4 subcircuit with mismatch (seed 7301) and measured a ratio sigma of 1.193 %, 2.6 % below the prediction, against a tolerance of 25 % (`make test`, 2026-12-22).

## 5 flash3 Comparator and Slice

A slice decides one threshold of flash3. Its k reference units source k IREF into the comparison node X, and one input copy sinks the input current from it, so X falls when IIN exceeds k IREF and rises otherwise. The comparator turns X into the output T, which is high when IIN is above the threshold. The slice of this step holds its own diodes, so it stands alone on a bench. In flash3 the diodes will be shared by all seven thresholds.

The ports of the slice are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| IIN | input | signal current into the pin, into the n input diode |
| IREF | input | reference current drawn out of the pin, from the p reference diode |
| T | output | high when IIN is above the threshold |
| VDD, VSS | supply | 1.0 V to 1.5 V |

The parts of the slice are listed in the following table. Each is drawn by the library with the unit sizes of section 4, ringed, and placed on both sides of one wiring channel by `sikmir::assemble`.

| Part | Drawn by | Nets |
|---|---|---|
| p reference mirror {1 k 1} of 2.5 um x 19.5 um units | `sikmir::mirror` | IN = IREF, OUT1 = X (k units), OUT2 = IB (one unit, the comparator's bias) |
| n input mirror {1 1} of 8.5 um x 20 um units | `sikmir::mirror` | IN = IIN, OUT1 = X |
| n hysteresis diode {10} of 0.5 um x 4 um units | `sikmir::mirror` | IN = IB, which carries IREF |
| flash3_comparator | `sikmir::devices` | X, PB = IREF, HB = IB, T |

The comparator has eight devices. Stage 1 is an n input device (0.42 um x 12 um, gate X) with a p load of 0.42 um x 8 um biased from PB, so its current is bounded by a fraction of IREF at any input. Its output Y1 switches the hysteresis sink: one unit of the hysteresis diode (gate HB, 0.1 IREF) sinks current from X while Y1 is high, through a switch in its source (0.42 um x 8 um, gate Y1). X, Y1 and the sink form a loop of starved stages only, which regenerates, so every threshold is a fold of that loop. The sink reinforces the decision in current, which makes the hysteresis about 0.1 IREF at every k and every IREF (architecture section 5.4). It is one-sided, so the down threshold lies about 0.1 IREF below the up threshold and the mean of the two about 0.05 LSB below k IREF. The switch sits in the source because its gate, when it faced X, injected charge against the decision and made the comparator chatter at ff. Stage 2 is a starved n input stage (1 um x 0.35 um with a 0.42 um x 8 um p load) whose trip point lies between the values of Y1 at the two folds, so its output rests at a rail under every DC input, the inputs next to each threshold included (DR1). One inverter with a pfet of L = 2 um drives T. An earlier stage 2 was a starved Schmitt trigger whose feedback came from the inverter after it. At that trigger's own fold its output sat at the inverter's trip point, and the inverter drew up to 0.6 uA next to a threshold (schematic simulation at ff, -40 C, 1.5 V).

The testbench benches/slice.sch holds slices 1 and 7, each with its own supply, IREF sink, swept input and 200 fF on IIN, and every stimulus in units of {iref}. Its control code finds each threshold by a DC sweep from 0 to 8 IREF in steps of 0.25 IREF and bisection to 0.001 IREF. Each probe is reached by a DC sweep from 0.5 IREF outside the bracket on the approach side, from below for the up threshold and from above for the down threshold (DR12). The supply figure is the largest supply current over every point of every sweep, the probes next to each threshold included (DR1). The sign-off runs ngspice in HSPICE compatibility (ngbehavior=hsa), where a DC sweep solves every point afresh and forgets the comparator's state, so the bench holds one idle XSPICE buffer, with which ngspice starts each point from the last. tests/slice_search.test shows that the hysteresis vanishes without it. benches/slice_dc.tcl turns the log into the figures of the slice rows and fails on a missing threshold, a search that never crossed, a down threshold more than 0.002 IREF above its up threshold, or a gap of 0.5 IREF or more. A gap as wide as the approach puts the start of an approach sweep inside the hysteresis band, where the comparator keeps its last state, so such a gap cannot be read (design review, section 6, IS7).

The slice rows run on the extracted netlists at tt, ss and ff, each over the temperatures -40 C, 27 C and 85 C and the supplies 1.0 V, 1.2 V and 1.5 V, which include the crossings of slow and cold at high supply and fast and hot at low supply. Their limits are listed in the following table. The supply limit is the share of one comparator in the flash3 budget (280 nA for seven comparators), and the limit of the stretch row slice_sigma is the sigma of a slice 7 built from units at the mismatch budget's limits (input copy 1.0 %, reference unit 2.6 %).

| Row | Figure | Limit |
|---|---|---|
| slice_threshold_error | largest abs((up + down)/2 - k), slices 1 and 7 | at most 0.25 LSB |
| slice_hysteresis_low | narrowest up - down | at least 0.05 LSB |
| slice_hysteresis_high | widest up - down | at most 0.2 LSB |
| slice_supply | largest supply current less (k + 1) IREF, IIN from 0 to 8 IREF | at most 40 nA |
| slice_sigma (stretch) | sigma of (up + down)/2 - 7 of slice 7 over 40 samples at tt | at most 0.218 LSB |

The results of `signoff run signoff/flash3.toml` on 2026-12-23 are listed in the following table, each as the least and greatest value over the nine temperature and supply points of the corner.

| Corner | Threshold error | Hysteresis | Supply beyond (k + 1) IREF |
|---|---|---|---|
| tt | 0.056 LSB to 0.134 LSB (85 C, 1.5 V) | 0.0957 LSB to 0.1025 LSB | 22.0 nA to 24.7 nA |
| ss | 0.055 LSB to 0.159 LSB (-40 C, 1.0 V) | 0.0938 LSB to 0.1025 LSB | 19.4 nA to 22.1 nA |
| ff | 0.054 LSB to 0.184 LSB (85 C, 1.5 V) | 0.0967 LSB to 0.1035 LSB | 24.8 nA to 28.6 nA |

The threshold error is largest at k = 7 and grows with the supply there, from -0.045 LSB at 1.0 V to +0.104 LSB at 1.5 V at tt, 27 C (0.30 LSB/V, same run). The k reference units see a drain voltage of VDD less the comparator's trip point, while their diode sees its own gate voltage, and the p unit's current rises by about 5 % per volt of drain voltage (schematic simulation of one unit, 2026-12-22). That error is common to all k in proportion, a gain error that the endpoint fit of inl removes. At k = 1 the error is mostly the 0.05 LSB of the one-sided hysteresis. The stretch rows slice_threshold_error_1n and slice_threshold_error_50n take the same figure at IREF = 1 nA and 50 nA at the three corners. At 1 nA the gain error grows, because the diode's drain voltage falls with the current, and the row misses at ff with 0.592 LSB (0.183 LSB at tt, 0.100 LSB at ss); at 50 nA the worst is 0.153 LSB at ss. The areas from the same run are 239 um2 for the comparator, 4519 um2 for slice 1 and 6536 um2 for slice 7.

The Monte Carlo of slice 7 (40 fixed-seed samples at tt, signoff row slice_sigma) gave a threshold sigma of 0.195 LSB (run of 2026-12-23). The sizing script predicts 0.215 LSB for a slice with its own diodes, 7 sqrt(sigma_p^2 (1 + 1/7) + 2 sigma_n^2) with the unit sigmas of section 4, the input copy at 70 nA. The measurement is 9.3 % below the prediction, inside the 30 % tolerance of tests/signoff_slice_mc.test. The same run before the mirrors got their shield track drew other samples and gave 0.170 LSB (20.9 % below). The tolerance covers the scatter of a sigma over 40 samples (about 11 % for one standard error), and the p term, which is 80 % of the variance, is sized with the card's constant, which is 11.9 % conservative (section 4).

Three points stay open for the whole ADC (doc/design_review.rst, section 4). The comparator alone takes up to 46.3 us at ff to switch after an instant step of the input from 0 to 7.5 IREF on the extracted slice 7, too slow for the 50 us step row with the gate line's slewing, so the comparison node still needs its upper clamp and less capacitance. A ramp with the planned noise does not make a comparator without hysteresis chatter, because the comparison node averages the noise over about 70 us. With no IREF, while the bias starts, the starved stages float and the output inverter can draw a few hundred nanoamperes.

tests/slice_hand.test compares slice 7 at tt, 27 C, 1.2 V with a hand calculation from the currents of its parts, each held at the comparator's trip point (0.4355 V): 70.984 nA from the seven reference units, a hysteresis current of 1.0189 nA (a tenth of the bias unit's current), and an input copy ratio of 1.0043. By hand the up threshold is 7.0679 LSB and the down threshold 6.9665 LSB. The search gave 7.0659 LSB and 6.9683 LSB (`make test`, 2026-12-23), within the test's 0.02 LSB.

## 6 flash3 Input Stage

The input stage copies IIN seven times onto the comparison nodes. The signal current is received in one diode-connected input unit, so the pin sits at that unit's gate voltage and presents 1/gm to the sensor. A unity-gain transconductance amplifier drives the gate line of the seven copies to the pin's voltage, so every copy carries IIN. The loop that holds the gate line is the amplifier's own follower loop, whose gain does not follow IIN, and the gate line is its only high-impedance node. The input unit and the copies are all 8.5 um x 20 um units of section 4.

The ports of flash3_input are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| IIN | input | signal current into the pin, 0 to 8 IREF |
| PB | input | gate of the reference diode, which carries IREF; the stage's bias is mirrored from it |
| C1 to C7 | output | the seven copies, each sinking IIN from its comparison node |
| VDD, VSS | supply | 1.0 V to 1.5 V |

The parts of the stage are listed in the following table. Each is drawn by the library, ringed, and placed on both sides of one wiring channel by `sikmir::assemble`.

| Part | Drawn by | Content |
|---|---|---|
| flash3_input_diode | `sikmir::mirror n 8.5 20 {1}` | the input unit, diode-connected at IIN, with a dummy at each end |
| flash3_input_copies | `sikmir::mirror n 8.5 20 {1 1 1 1 1 1 1} -gate 1` | the seven copies in one row on the driven gate line G, with dummies |
| flash3_input_driver | `sikmir::devices` | the gate-line driver, its bias and the pin floor (below) |

The driver is a symmetric transconductance amplifier. Its n input pair (four 10 um x 4 um devices, IIN on one side and G on the other) works into two p diodes of 8 um x 8 um. The side of IIN is mirrored onto G twice, and the side of G is turned round through an n mirror and sunk from G twice, so the amplifier's output current is twice the difference of its two sides. The tail is six copies of the bias unit, which one reference p unit from PB feeds. Every mirror device is 8 um x 8 um and works in weak inversion, where its current hardly depends on its drain voltage, which keeps the systematic offset and the gain error of the copies small. During a large step the pair switches fully and the gate line is slewed by twice the tail current, about 120 nA at tt (tests/input_hand.test). That is class A, not the class AB driver of Sikmir Architecture, section 5.3. The class AB versions tried did not meet the supply share and the settling row together (design review, section 6, IS9).

With IIN = 0 the input unit would let the pin fall to 0 V, and a step to 0.5 IREF would first have to charge the pin and the unit's gate by about 0.3 V from 5 nA. A weak n follower onto the pin, biased from a replica stack (one reference p unit into two n diodes), holds the pin at the input unit's gate voltage for 0.12 IREF to 0.20 IREF instead, which the copies then carry at IIN = 0 (input_dc at the 27 points of tt, ss and ff, signoff run of 2026-12-23). Its current falls by about a decade for each 80 mV that IIN raises the pin, so at 0.5 IREF it is a few hundredths of an LSB, part of the common copy error below. The fault input_no_floor turns the follower off and must fail loop_settle: without it the worst settling is 59.6 us to 103.2 us at the three corners (fault run of the same sign-off).

The three benches run flash3_input or its three blocks with 200 fF on the pin, PB from a reference p unit that carries IREF, and the seven copy drains held at the trip voltage of the comparator's first stage (a replica of its input device and load, buffered onto the drains). Every stimulus is in units of IREF.

| Bench | What it does | Measurement |
|---|---|---|
| benches/input_dc.sch | DC sweep of IIN from 0 to 8 IREF in steps of 0.05 IREF | benches/input_dc.tcl: least VDD less pin voltage, largest supply current, copy error common to the seven at 0.5 IREF, gain error at 7.5 IREF |
| benches/input_step.sch | 18 transients, each from the DC point of its first level: from 0 and from 8 IREF into each code centre, and into code 6 from 5.5 and 7.5 IREF | benches/input_step.tcl: worst time for a copy to come within 0.1 LSB of its final value and stay there |
| benches/input_loop.sch | the loop broken between G and the driver's feedback input by Tian's probe, at IIN = 0.5 IREF and 7.5 IREF | benches/input_loop.tcl: phase margin at the first 0 dB crossing |

Each measurement script fails, and prints no figure, on a garbled or missing log, a loop that never crosses 0 dB, a step that does not settle within its window or shows no step, and a missing sweep point (tests/input_dc.test, input_step.test, input_loop.test).

The rows of the stage are listed in the following table. The settling limit is the stage's share of the 50 us step row.

| Row | Figure | Limit | Points |
|---|---|---|---|
| loop_phase_margin | least phase margin at 0.5 IREF and 7.5 IREF | at least 45 degrees | tt, ss, ff |
| loop_settle | worst settling of a copy to 0.1 LSB | at most 25 us | tt, ss, ff |
| loop_supply | largest DC supply current, IIN 0 to 8 IREF | at most 300 nA | 9 points a corner |
| loop_supply_iref_high | the same at IREF = 13 nA | at most 300 nA | 9 points a corner |
| loop_pin_headroom | VDD less the highest pin voltage, IIN 0 to 8 IREF | at least 0.3 V | 9 points a corner |
| input_offset | copy error common to the seven at 0.5 IREF | at most 0.25 LSB | 9 points a corner |
| input_offset_mc | the same over 40 fixed-seed mismatch samples | at most 0.25 LSB | tt |
| loop_gain, loop_gain_mc (stretch) | copy error common to the seven at 7.5 IREF | at most 5 % | tt, ss, ff; 40 samples at tt |
| loop_phase_margin_1n, _50n (stretch) | phase margin at IREF = 1 nA and 50 nA | at least 45 degrees | tt, ss, ff |

The results of `signoff run signoff/flash3.toml` on 2026-12-23 are listed in the following table. The nine points of each corner are -40 C, 27 C and 85 C at 1.0 V, 1.2 V and 1.5 V; each range gives the least and greatest value.

| Figure | tt | ss | ff |
|---|---|---|---|
| phase margin at 0.5 IREF and 7.5 IREF | 62.7 and 67.5 degrees | 62.8 and 68.2 degrees | 62.6 and 67.1 degrees |
| crossover at 0.5 IREF and 7.5 IREF | 35.1 and 43.8 kHz | 35.9 and 45.9 kHz | 34.0 and 41.3 kHz |
| worst settling (step 0 to 7.5 IREF) | 19.6 us | 18.8 us | 20.6 us |
| supply, 9 points | 152.0 nA to 170.4 nA | 149.5 nA to 168.4 nA | 154.4 nA to 173.1 nA |
| supply at IREF = 13 nA, 9 points | 197.6 nA to 220.3 nA | 194.5 nA to 217.8 nA | 200.6 nA to 223.3 nA |
| pin headroom, 9 points | 0.541 V to 1.132 V | 0.523 V to 1.113 V | 0.560 V to 1.151 V |
| common copy error at 0.5 IREF, 9 points | 0.038 LSB to 0.061 LSB | 0.034 LSB to 0.054 LSB | 0.043 LSB to 0.069 LSB |
| common copy error at 7.5 IREF | 0.78 % | 0.76 % | 0.78 % |

Over the 40 mismatch samples at tt the common copy error at 0.5 IREF is at most 0.138 LSB, and the gain error at 7.5 IREF is 0.06 % to 12.4 %, 11 samples beyond the 5 % of the stretch row. The driver's offset, about 2 mV sigma and mostly from its p mirrors, moves every copy by about 2.3 % a millivolt (design review, section 6, IS1). A common gain error is removed by the endpoint fit of inl, but it is the stage's largest term and is not in the mismatch budget of section 4. The phase margin is 62.8 to 65.2 degrees at IREF = 1 nA and 59.6 to 62.4 degrees at 50 nA. At the corner crossings, run outside CI with `signoff sim` on the extracted netlists, the worst settling is 21.4 us at ff, 85 C, 1.0 V and 17.8 us at ss, -40 C, 1.5 V, with phase margins of 62.8 and 62.5 degrees.

Two figures are checked by hand in tests/input_hand.test on the generated netlists at tt, 27 C, 1.2 V. The loop gain at 0.5 IREF, built from the operating point's gm, gds and capacitances (the driver's transconductance over the gate line, with one pole at each mirror node and the pair's tail sharing the feedback signal), crosses 0 dB at 37.3 kHz with 66.9 degrees of margin, against 36.5 kHz and 63.7 degrees from the loop bench; the test allows 15 % and 4 degrees. In the step from 0 to 7.5 IREF the gate line rises at 0.0212 V/us, against 0.0240 V/us for twice the peak tail current (59.8 nA) over the mean gate-line capacitance (4.98 pF); the test allows 25 %.

The flash3 step row is shared between the stage and the comparators as listed in the following table.

| Part | Share of the 50 us step row | Measured |
|---|---|---|
| input stage, copies to 0.1 LSB of their final value | 25 us | 20.6 us at ff (loop_settle) |
| comparator, from the copy's current to its output | 24 us | up to 46.3 us at ff on the extracted slice 7 (design review, section 4, CS3), not yet met |
| encoder, from the start of a thermometer edge to a stable word | 1 us | 370 ns at ss, -40 C, 1.0 V (enc_settle) |

The stage covers 10930 um2 (the diode 968 um2, the copies 3859 um2 in one row, the driver 2478 um2), 73 % of the area row of the whole ADC. The copy row is 201 um wide and sets the stage's width, and the diode's and driver's tier leaves most of its width empty; the placement is to be revised when the ADC is assembled, before its area row is judged.

## 7 flash3 Reference Array

The reference array flash3_reference sources k IREF into comparison node k from one diode unit and seven outputs of k units each, and one more unit (OUT8) feeds the hysteresis diode of the comparators, 30 p units of 2.5 um x 19.5 um in all. It is drawn by `sikmir::dense_mirror` in the row count of least ringed area, which is six rows of five units (layout/flash3.tcl). The prims configuration holds prims_pdense_ref7, the same array without OUT8, where the mirrors bench holds every output at the diode's voltage and mirror_ratio judges it with the other generated mirrors.

The ports of flash3_reference are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| IN | inout | IREF is drawn out of this pin, the diode's drain and the gate line of every unit |
| OUT1 to OUT7 | output | k IREF sourced into comparison node k |
| OUT8 | output | IREF into the hysteresis diode |
| VDD | supply | sources, n-well and the n tap ring |

The area and the wiring capacitance of the array before and after the redraw are listed in the following table. The first two columns are from `signoff run signoff/prims.toml` of 2026-12-23, the third from `signoff run signoff/flash3.toml --only drc,lvs,pex` of the same day, and the capacitance of a net is the sum of the extracted wiring capacitances at that net (build/signoff/NAME/netlists).

| Figure | prims_pmirror_ref7 (`sikmir::mirror`, 3 rows) | prims_pdense_ref7 (`sikmir::dense_mirror`, 6 rows) | flash3_reference (with OUT8) |
|---|---|---|---|
| ringed area | 9945 um2 | 3199 um2 | 3199 um2 |
| gate area of the units, and of all devices with the dummies | 1414 um2, 1706 um2 | 1414 um2, 1608 um2 | 1463 um2, 1608 um2 |
| ringed area over the gate area of all devices | 5.8 | 2.0 | 2.0 |
| wiring capacitance of OUT1 to OUT7 | 138.6 fF to 152.6 fF | 47.9 fF to 56.5 fF | 48.8 fF to 58.5 fF |
| largest capacitance between two outputs | 63.2 fF (OUT6 to OUT7) | 0.79 fF (OUT5 to OUT6) | 0.85 fF (OUT7 to OUT8) |
| wiring capacitance of IN | 324.2 fF | 294.4 fF | 310.6 fF |

Sikmir Architecture, section 5.6, quotes 9418 um2 for the old array; the figure above is the ringed bounding box that the sign-off reads in this step's run. The capacitance between neighbouring outputs fell because rail tracks now separate them, and the total because the tracks lie over the devices instead of in a channel of their own. In flash3_reference the spare slot of prims_pdense_ref7, a full-size dummy, holds the OUT8 unit, so both cells have the same outline.

tests/reference_mc.test compares the ratio spread of flash3_reference with the sizing script's prediction, the second simulation for this kind of figure. It runs 200 copies of the generated subcircuit, in ten ngspice runs of 20 with seeds 7311 to 7320, at tt with the local mismatch models, 10 nA drawn out of IN and every output held at IN's voltage. The sizing script predicts the sigma of the ratio error of an output of k units as the p unit's sigma times sqrt(1 + 1/k). The results of `tclsh tests/reference_mc.test` on 2026-12-23 are listed in the following table. The test fails when any output is more than 25 % from its prediction.

| Output | Units | Measured sigma | Predicted sigma | Difference |
|---|---|---|---|---|
| OUT1 | 1 | 3.052 % | 3.637 % | -16.1 % |
| OUT2 | 2 | 2.882 % | 3.150 % | -8.5 % |
| OUT3 | 3 | 2.854 % | 2.970 % | -3.9 % |
| OUT4 | 4 | 2.554 % | 2.876 % | -11.2 % |
| OUT5 | 5 | 2.535 % | 2.817 % | -10.0 % |
| OUT6 | 6 | 2.474 % | 2.778 % | -10.9 % |
| OUT7 | 7 | 2.575 % | 2.750 % | -6.3 % |
| OUT8 | 1 | 3.095 % | 3.637 % | -14.9 % |

Every output spreads less than predicted, by 4 % to 16 %, so the prediction errs on the safe side. Why it does was not studied.

## 8 flash3 Encoder

The encoder turns the thermometer outputs T1 to T7 into the binary word D0 to D2. It first corrects bubbles: each corrected bit is the majority of its own bit and its two neighbours, with T0 taken as high (VDD) and T8 as low (VSS), so the end bits vote with the rails. The corrected code C1 to C7 is then decoded as D2 = C4, D1 = C2 NC4 + C6 and D0 = C1 NC2 + C3 NC4 + C5 NC6 + C7 (NCk the inverse of Ck). One thermometer step changes exactly one product term of each output, so every output bit changes at most once per crossing. The word as a whole can still show another value while bits that flip together change through different gates. Consumers that take events must therefore use T1 to T7, and D0 to D2 are valid once stable, which is at most 370 ns after the start of a thermometer edge (enc_settle, ss, -40 C, 1.0 V, signoff run of 2026-12-23).

The ports of flash3_encoder are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| T1 to T7 | input | thermometer code from the comparators, rail to rail |
| D0 to D2 | output | binary code, the number of thermometer inputs that are high after bubble correction; valid once stable, at most 370 ns after a thermometer edge (enc_settle), and able to show another word until then |
| VDD, VSS | supply | 1.0 V to 1.5 V |

The encoder is static CMOS of 116 devices: inverting majority gates of ten devices, inverters, an AOI21, three NAND2 and a NAND4. Every nfet is an lvt device of 0.42 um x 0.35 um and every pfet an lvt device of 0.42 um x 2 um, whose off current is 0.6 nA at ff, 85 C, 1.5 V where one of 0.35 um length leaks about 300 nA (design review, DR10). It is drawn as four `sikmir::devices` cells joined by `sikmir::assemble`. It covers 3042 um2, three times the 1000 um2 that the area budget gives it: a devices cell costs about 13 um2 a device at these sizes, and the assembly channel takes about 956 um2.

The bench benches/enc.sch drives the inputs from rail sources. Every clean word and every word with one bubble within two places of the transition is a DC point. Every single thermometer step up and down is a transient from the DC point of its first word, with the changing input ramped over 250 ns. That edge is longer than the comparator's slowest output edge, 166 ns from 10 % to 90 % at ff, 85 C, 1.5 V on the generated slice 7 with 5 fF of load (a slow input ramp through its threshold, outside CI, 2026-12-23). benches/enc.tcl turns the log into the figures of the rows listed in the following table.

| Row | Figure | Limit |
|---|---|---|
| enc_code_errors | clean words whose code is not their number of ones | 0 |
| enc_bubble_errors | bubble words whose code is more than one from their number of ones | 0 |
| enc_extra_toggles | changes of D0, D1 or D2 beyond one on a single step | 0 |
| enc_supply | largest supply current over all words | at most 100 nA |
| enc_settle | largest time from the start of an edge to a stable word, at ss | at most 1000 ns |

The results of `signoff run signoff/flash3.toml` on 2026-12-23 are listed in the following table.

| Figure | tt | ss | ff |
|---|---|---|---|
| code, bubble and toggle errors | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| largest supply current | 0.077 nA | 0.041 nA | 10.3 nA |
| largest settling time | 220 ns | 370 ns | 200 ns |

At the corner crossings, run outside CI with `signoff sim`, the figures are 0.064 nA and 220 ns at ss, -40 C, 1.5 V and 9.4 nA and 220 ns at ff, 85 C, 1.0 V, with no errors. tests/enc_hand.test estimates the leakage by hand: it evaluates the generated netlist's logic levels for each word, counts the devices that are off with VDD across them in the worst word (1010000), 11 nfets and 16 pfets, and multiplies by the off current of one unit of each type (0.023 nA and 0.616 nA at ff, 85 C, 1.5 V). That gives 10.11 nA against 10.30 nA simulated; the test allows a factor of two. The same suite checks the settling time by hand at the step from code 4 to code 3 at ss, -40 C, 1.0 V, the step that sets enc_settle. T4 falls over 250 ns, vote 4 raises NC4 through two pfets in series, X2 falls through two nfets in series, and D0 rises through one pfet. The hand figure is the ramp's time to the DC trip point of D0 (0.434 V, 141.4 ns) plus C VDD/2 / I for the first two stages, with the gate capacitance of their fan-out at 8.2 fF/um2 and the current of one device from an operating point: 30.6 ns for NC4 (three n and three p gates, 0.794 uA in each pfet) and 0.41 ns for X2, 172.4 ns in all. A transient of the generated netlist puts D0 at VDD/2 234.2 ns after the start of the edge, 1.36 times the hand figure, and the test allows 0.67 to 1.5 times. The hand figure leaves out the wiring, the junctions and the input's slope, and the extracted netlist of the sign-off settles in 370 ns (`tclsh tests/enc_hand.test`, 2026-12-23).

## 9 flash3 Converter

The cell flash3 joins the reference array, the hysteresis diode flash3_hyst (ten n units of 0.5 um x 4 um), the input stage, seven comparators and the encoder through one channel of metal2 lines (`flash3_top` in layout/flash3.tcl). Its ports are those of Sikmir Architecture, section 5.1. IREF is drawn out of the reference array's diode, whose gate line also biases the comparators' starved stages (port PB) and the input stage's driver. The comparison nodes K1 to K7 join reference output k, input copy k and the input of comparator k. OUT8 of the array feeds the hysteresis diode, whose gate line IB gives each comparator a tenth of IREF of hysteresis current. `sikmir::assemble` places the hysteresis diode and the comparators above the channel and the reference array, the input stage and the encoder below it, the split of least area over every split of the blocks. The input stage and the encoder are assemblies themselves, and a drop from the top lands on their port lines, which run on past their last drop by a drop pitch for each port so that every port has room.

The layout passes drc, lvs and pex (`signoff run signoff/flash3.toml`, 2026-12-23). It covers 30711 um2, twice the 15000 um2 of the area row, which stays listed in signoff/pending. The two tiers leave much of the width empty: the input stage alone is 203 um wide and 54 um tall (10930 um2), and the blocks below the channel set a width of about 410 um. A flat assembly of the input stage's and the encoder's parts, tried outside CI on the same day, came to 28314 um2 (459 um x 61.7 um), so the area needs a floorplan of more than two tiers and a denser input stage, not another split.

The dc bench benches/flash3_dc.sch drives flash3 with IREF drawn out of its pin and IIN pushed into its pin, which carries 200 fF, all in units of IREF. benches/flash3_dc.tcl turns its log into the figures of Sikmir Architecture, section 8.2. A threshold is the mean of an up and a down threshold where T(k) crosses VDD/2. The search is two coarse sweeps shared by the seven comparators (0 to 8 IREF and back in steps of 0.25 IREF), then four refinement sweeps, wide and narrow, up and down, each one DC sweep along a path through the windows of all seven comparators. The path is a behavioural source stepped by the sweep, so the event-driven instance keeps the comparators' state from point to point, and every comparator enters its window on its approach side, from below for an up threshold and from above for a down threshold, or the run reports the threshold as not found. The resolution is 0.002 IREF or finer. A bisection with a fresh sweep for each probe, tried while the bench was written, took 49 s a run at tt, because ngspice solves the first point of every sweep from scratch, against about 9 s for this search on one thread (schematic netlist, 954 DC points). The supply figure takes every point of every sweep at the run's own supply, the refinement windows next to each threshold included, and IIN at 0 and at 8 IREF. The supply shift finds the down thresholds once more at VDD - 0.1 V (VDD + 0.1 V at 1.0 V). A full up and down search at the second supply agreed with it within 0.01 LSB/V at ss, -40 C (a run outside CI, 2026-12-23). The deck sets itl2 = 500, because the point just past an up threshold needs hundreds of Newton iterations and ngspice otherwise falls back to a fresh operating point there.

The results of `signoff run signoff/flash3.toml` on 2026-12-23, on the extracted netlist, are listed in the following table. Each range covers the 9 temperature and supply points of its corner where the row has them.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| inl | largest INL | 0.25 LSB | 0.0085 to 0.0120 LSB | 0.0099 to 0.0124 LSB | 0.0070 to 0.0109 LSB |
| supply | largest VDD current, IIN 0 to 8 IREF | 1.5 uA | 0.518 uA | 0.493 uA | 0.556 uA |
| loop_offset | shift common to all thresholds | 0.25 LSB | 0.094 to 0.106 LSB | 0.092 to 0.102 LSB | 0.097 to 0.111 LSB |
| slice_hysteresis_min | narrowest gap of the seven | at least 0.05 LSB | 0.098 to 0.100 LSB | 0.096 to 0.100 LSB | 0.098 to 0.102 LSB |
| gain (stretch) | (T7 - T1)/(6 IREF) - 1 | 5 % | 2.78 % | 0.33 % | 5.31 %, missed |
| hysteresis (stretch) | widest gap | 0.05 to 0.2 LSB | 0.105 LSB | 0.100 LSB | 0.105 LSB |
| inl_iref_1n (stretch) | largest INL at IREF = 1 nA | 0.5 LSB | 0.0120 LSB | 0.0101 LSB | 0.0131 LSB |
| inl_iref_50n (stretch) | largest INL at IREF = 50 nA | 0.5 LSB | 0.0063 LSB | 0.0094 LSB | 0.0052 LSB |
| vdd_shift (stretch) | largest threshold change per volt | none | 0.283 LSB/V | 0.400 LSB/V | 0.244 LSB/V |

Over the 40 mismatch samples at tt, inl_mc is at most 0.259 LSB (limit 0.5 LSB) and loop_offset_mc at most 0.177 LSB (limit 0.25 LSB). About half of the common offset of -0.1 LSB is half the hysteresis: the hysteresis current adds to the node only once the comparator has tripped, so the mean of the up and down thresholds lies 0.05 LSB below the trip point (tests/signoff_dc_hand.test, below).

tests/signoff_inl_mc.test compares the INL spread of the inner thresholds over the 40 samples of inl_mc with the sizing script's prediction, which counts the input copies' and the reference units' mismatch through the endpoint fit. It fails when any threshold is more than 30 % off, about 2.7 standard errors of a sigma from 40 samples. The results after the same run are listed in the following table.

| Threshold | Measured sigma | Predicted sigma | Difference |
|---|---|---|---|
| 2 | 0.0528 LSB | 0.0508 LSB | +3.8 % |
| 3 | 0.0571 LSB | 0.0660 LSB | -13.5 % |
| 4 | 0.0810 LSB | 0.0828 LSB | -2.2 % |
| 5 | 0.0936 LSB | 0.1004 LSB | -6.7 % |
| 6 | 0.1117 LSB | 0.1183 LSB | -5.5 % |

tests/signoff_dc_hand.test compares the thresholds at tt, 27 C, 1.2 V with a hand calculation. Threshold k is where input copy k sinks what reference output k sources, k rp / rn(k), less half the hysteresis current of 0.1 IREF. rp and rn(k) are the currents of a p unit and an n copy with their drains at the comparison node over those of their diodes, from three operating points, with the node at the gate voltage where the first stage's N1 sinks the current of its starved load. By hand the thresholds are 0.946, 1.952, 2.962, 3.974, 4.988, 6.003 and 7.019 IREF, and on the bench 0.929, 1.951, 2.976, 4.002, 5.031, 6.063 and 7.096 IREF. The test allows 0.15 IREF at each threshold. The hand figure leaves out the driver's offset and the pin floor, and it finds half of the bench's gain error of 2.8 %.

The faults of the specification are planted as patches and caught by the same run. comparator_input_vss joins the comparator's input track to its VSS track with a metal3 strip in the layout only, and lvs fails for the comparator, both slices and flash3. diffusion_spacing paints p diffusion 0.22 um below a dummy of the reference array, and drc fails in KLayout (difftap.3) and in Magic (diff/tap.3). bit4_three_units draws output 4 of the reference array with three units in layout and schematic alike, so T4 falls on T3, and inl must fail. Run with `signoff sim signoff/flash3.toml dc` on a patched copy (2026-12-23, outside CI), every one of the 27 points of inl reads 1.005 LSB to 1.012 LSB. Three changes to the search came from this fault. An up group that must come down to its window first goes a coarse step below both brackets of its comparator and climbs back in 12 small steps, and a down group starts five traverse steps above its refined up threshold, so that a comparator that switched in its neighbour's window is reset. A large step into the hysteresis band had landed a comparator on its high state. The figures of the nominal design did not change with them. Two thresholds that lie close together still defeat the down path in 3 of the 40 mismatch samples of the patched copy (T4 did not fall inside its window), so the bench can report no figure for a converter that has lost a code.

## 10 Run Times

The CI budget is 60 minutes on 2 cores, counted by runs in the plan: set-up and build 10 minutes, flash3 22, frontend 15, bias 6, prims 2 and 5 of margin. The times below were measured by `.ci/run` on a clean clone of commit 181864a, with the locked specification beside it and an empty HOME, held to 2 cores of this machine (`nproc` = 8) with `taskset -c 0,1`, on 2026-12-23. The group times are those that signoff printed in the same run.

| Run | 2 cores |
|---|---|
| `make` from a clean clone | 18 s |
| `make test` (tcltest suites, both sign-offs and the suites that read them) | 1269 s |
| prims sign-off: spec 15 s, drc 16 s, lvs and pex 20 s, fault 7 s | about 1 min |
| flash3 sign-off: drc 10 s, lvs and pex 24 s, spec 657 s, faults 462 s | about 19.2 min |
| whole `.ci/run` | 21 min 27 s |

The flash3 sign-off fits its 22 minutes, with under 3 minutes to spare. Its spec group runs the slice, input stage and encoder benches as before, and the dc bench of the whole ADC 73 times: 27 points of inl, 40 samples of inl_mc (which loop_offset_mc and inl_k2_mc to inl_k6_mc share) and the IREF points of the stretch rows. One dc run takes about 9 s on one thread at tt and up to about 65 s at ff, 85 C, 1.5 V, where the encoder's off devices slow the Newton iterations (runs of the schematic netlist while the bench was written). The faults group is mostly bit4_three_units, which reruns the 27 points of inl. The ramp, step and behavioural benches are not built yet, and the plan's projection for them (about 10 minutes with the ramp at a lag of 0.05 LSB, design review, section 4, CS5) does not fit in what is left, so the ramp must be much shorter than that lag asks and the dc bench's slow hot corners must be made faster. frontend and bias are not built yet, so their shares are not measured.

## 11 Repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| lib/sikmir/ | the Magic Tcl primitive library |
| layout/ | Tcl scripts that build cells from the library |
| cells/ | xschem schematics and symbols; each symbol is compared pin for pin with its generated subcircuit (tests/symbol_pins.test) and each schematic device for device in netgen (tests/schematic_match.test) |
| benches/ | xschem testbenches and measurement scripts |
| signoff/ | configurations, copies of the locked limits, pending list |
| tools/ | sizing script, mismatch Monte Carlo and its output, symbol pin comparison, schematic against generated netlist comparison |
| tests/ | tcltest suites, cases/ for inputs written here, faults/ for planted faults |
| doc/ | the design review table |
