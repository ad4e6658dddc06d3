<!--
===========================================================================
README.md  Sikmir library, build and sign-off
===========================================================================
-->

# Sikmir

Sikmir is a Magic Tcl library of matched layout primitives for nanoampere current-mode circuits on SKY130 (sky130A). Every primitive is drawn from one unit device, with dummies at the row ends, symmetric gate and drain wiring and a tap ring of the right type, and every generator writes the SPICE subcircuit of what it drew from the same parameters. The library is proved on a clockless 3-bit current-mode flash ADC (flash3) and the subthreshold bias that feeds it, which a neuromorphic sensor group places on several chips.

The library holds a sizing script and generators of unit devices, mirrors, dense mirrors, guard rings, cells of sized devices and assemblies, signed off in the prims configuration. flash3 is built whole from them: a reference array of 30 p units with a cascode on each output, an input stage that copies IIN seven times, seven clamped current comparators and a glitch-free encoder, signed off with its parts in the flash3 configuration at DC and in steps. It misses the area row, and it misses the ramp rows because its outputs chatter at the thresholds on a slow ramp. Its ramp bench and behavioural model, bias and frontend are not built yet, and signoff/pending lists every row, cell and fault of the specification that is still open.

## 1 Set-up

Two commands do all set-up on a fresh machine with the tools below.

| Command | Result |
|---|---|
| `make` | sizes the units, generates every layout (.mag, .gds) and subcircuit into build/prims/ and build/flash3/, netlists the xschem testbenches into build/benches/ and the cell schematics into build/schematics/ |
| `make test` | runs the tcltest and Magic suites beside `signoff run` for every configuration, then the suites that read the sign-off reports (tests/signoff_*.test), then prints signoff/pending |

`make mismatch` reruns the fixed-seed Monte Carlo that writes tools/mismatch_constants.tcl. It is kept out of `make` because it takes about 4 minutes, and its output is committed. `.ci/run` installs what is missing, runs both commands and ends with a line `N passed, N failed`.

The build uses Magic 8.3, xschem 3.4, ngspice, netgen, KLayout, tclsh 8.6 with tcltest and tcllib, and the sky130A kit under `$PDK_ROOT`.

## 2 Sign-off

The project needs the tool `signoff`, which judges every configuration in signoff/ against its locked limits file: DRC in KLayout and in Magic's full rules, LVS, extraction, the specification rows on the extracted netlists at the three corners, and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending, which is printed at the end of `make test`.

The configurations of this step are listed in the following table. The sweep cells are mirrors drawn from the parameter sets of layout/prims_sweep.table, each ringed and judged for DRC, LVS and extraction only.

| Configuration | Cells | Rows judged | State |
|---|---|---|---|
| prims | prims_nmirror_1_4, prims_pmirror_ref7, prims_pdense_ref7, prims_sweep_01 to prims_sweep_22 | mirror_ratio | OPEN: pair_balance and array_spread wait for their generators |
| flash3 | flash3_comparator, flash3_slice_1, flash3_slice_7, flash3_input_diode, flash3_input_copies, flash3_input_driver, flash3_input, flash3_encoder, flash3_reference, flash3_cascode, flash3_hyst, flash3 | slice_threshold_error, slice_hysteresis_low, slice_hysteresis_high, slice_supply, loop_phase_margin, loop_settle, loop_supply, loop_supply_iref_high, loop_pin_headroom, input_offset, input_offset_mc, enc_code_errors, enc_bubble_errors, enc_extra_toggles, enc_supply, enc_settle, inl, inl_mc, inl_nominal, supply, step, step_iref_7n, area, slice_hysteresis_min, loop_offset, loop_offset_mc; stretch rows gain, hysteresis, inl_iref_1n, inl_iref_50n, vdd_shift, inl_k2_mc to inl_k6_mc, slice_sigma, slice_threshold_error_1n, slice_threshold_error_50n, loop_gain, loop_gain_mc, loop_phase_margin_1n, loop_phase_margin_50n and node_capacitance; faults comparator_no_hysteresis, input_no_floor, comparator_input_vss, diffusion_spacing and bit4_three_units | OPEN: the ramp rows are missed, because the outputs chatter at the thresholds on a slow ramp, and their bench is not built yet; the model row waits for its bench, and the area row is missed |

## 3 Library

The library is the Tcl package `sikmir` in lib/sikmir/, loaded into Magic with `magic -dnull -noconsole` and the kit's magicrc, and each generator has its own file there (unit.tcl, mirror.tcl, dense.tcl, ring.tcl, devices.tcl, assemble.tcl and write.tcl) beside common.tcl, which holds the settings and helpers they share. Its procedures are listed in the following table.

| Procedure | Parameters | Result |
|---|---|---|
| `sikmir::unit` | type (n, p), W, L, `-name`, `-sensitive` | one lvt device with ports D, G, S |
| `sikmir::mirror` | type, W, L, ratio list (diode units first, such as `1 4`; a single count such as `10` is a diode group alone), `-name`, `-pattern interdigitated`, `-rows`, `-dummies`, `-sensitive`, `-gate` | a 1:k or multi-output mirror with ports IN, OUT1 to OUTn and VSS or VDD, or with `-gate 1` ports G, OUT1 to OUTn and the rail |
| `sikmir::dense_mirror` | type, W, L, ratio list (diode units first, at least one output), `-name`, `-rows`, `-sensitive`, `-dummy_l`, `-dummy_w`, `-cascode` | a multi-output mirror of closely spaced rows with its tracks over the devices, ports IN, OUT1 to OUTn and the rail, and with `-cascode 1` the diode's drain D after IN |
| `sikmir::guard_ring` | cell | a p tap ring to VSS around n devices, or an n tap ring in n-well to VDD around p devices, joined to the cell's rail tracks |
| `sikmir::devices` | name, ports, device list `{name type W L D G S}`, `-sensitive` | a small cell of individually sized devices on both sides of one channel of metal2 tracks, with tap strips and n-well, ports on metal2 |
| `sikmir::assemble` | name, ports, blocks above and below `{instance cell nets}` | blocks placed on both sides of a channel and joined by metal2 lines and metal3 drops over the rings |
| `sikmir::write_cell` | cell, folder | the cell and every cell below it as .mag, the cell as .gds, and the subcircuits of the whole hierarchy, children first, as .spice |

Every unit of a mirror has the same orientation, with its source on the left and its drain on the right. The units of all outputs are interleaved along each row, so that each output's units are spread evenly, and a shorted dummy stands at both ends of every row. Source and drain columns of every unit run the full height of the track area below the row, and only the via to its own track differs from unit to unit. The diode's track IN is separated from the output tracks by a track of the rail, which the ring joins, so the swing of an output does not couple into the gate line of every unit. The gate is one metal1 strip above each row, joined to the drains of the diode units in its row and to the other rows at the left-hand side. Where a diode unit ends its row, the strip is carried over that unit's drain column. A mirror of several rows has a tap strip between rows and joins its tracks in metal1 at the right-hand side. A mirror drawn with `-gate 1` has no diode and serves a gate line that a driver drives (the input copies of flash3). Every ratio is then an output, no drain rises into the gate strip, and the strip of each row is brought down at the left-hand side onto track G, which takes the place of IN, and the cell records sikmir_gate 1.

A dense mirror keeps the orientation, the interleaving and the dummies of a mirror, but leaves out the track area below each row, which made the mirror's rows about five times as tall as its units. Its rows stand 0.95 um apart, the least that the poly spacing allows, and every other row runs in reverse. The units are then swapped pairwise, best swap first, while the sum over the outputs of their unit count times their centroid's distance from the array's centre, squared, falls. Each column of units carries a vertical metal2 track of every net over its gates, in the order IN, rail, OUT1, rail, OUT2 and so on to a last rail track, so that a rail track stands between every two signal tracks. Each unit reaches the tracks of its column by a metal1 stub from its source column, one from its drain column and its own gate strip. Horizontal metal3 lines over the rows join the tracks of each net, with a via2 on each, placed only where no via1 lies below. A short dummy of L = 2 um ends each row, and a row of narrow dummies (W = 0.42 um) lies below and above the units, so that every unit sees a neighbouring diffusion on each side at the same spacing. The ports are the feet of the tracks below the lowest row, where `sikmir::assemble` can land on any column. With `-cascode 1` the diode units drain into a track D of their own, between IN and OUT1, so that a cascode can stand between the diode's drain and its gate line, and the cell records sikmir_cascode 1. A net whose units all stand in one column gets a metal3 line of at least 0.8 um, the least area that the rules allow. The generator refuses a unit narrower than 1.1 um, whose source and drain stubs would touch, a unit too short for its tracks, and a row count that leaves too few places for the metal3 lines or puts a row beyond the ring's latch-up reach.

Each cell records its parameters in Magic properties: sikmir_type, sikmir_ratios, sikmir_cascode (dense mirrors), sikmir_unit, sikmir_sensitive, sikmir_dummies (the centre of every dummy gate, in um), sikmir_rail and, once ringed, sikmir_ring. A bad parameter (a ratio of 0, L under 0.35 um or over 20 um, W under 0.42 um, a size off the 0.01 um grid, an unknown pattern or option) stops the procedure with a message that starts with `sikmir:`, and no cell is left behind. The same holds for a mirror that leaves some diffusion more than 15 um from the ring and the tap strips (latch-up rules LU.2 and LU.3). The widest unit accepted depends on the outputs and rows: with one row it is 23.5 um for an n 1:4 mirror of L = 5 um (tests/magic_sikmir.test, cases reach-inside and reach-past) and 19.5 um for an n mirror of seven outputs of L = 2 um (a Magic run outside CI on 2026-12-23, W in 0.5 um steps), and more rows bring a wider unit back within reach. The check keeps 0.5 um of the 15 um in reserve on each side, because Magic's full rules flagged units about 0.6 um narrower than the plain sum predicts.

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

A slice decides one threshold of flash3. Its k reference units source k IREF into the comparison node X, and one input copy sinks the input current from it, so X falls when IIN exceeds k IREF and rises otherwise. The comparator turns X into the output T, which is high when IIN is above the threshold. The slice holds its own diodes and cascodes, so it stands alone on a bench. In flash3 they are shared by all seven thresholds.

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
| p reference mirror {1 k 1} of 2.5 um x 19.5 um units, diode drain apart | `sikmir::dense_mirror -cascode 1` | IN = IREF, D (the diode's drain), OUT1 = OK (k units), OUT2 = IB (one unit, the comparator's bias) |
| cascodes and their bias | `sikmir::devices` (flash3_slice_k_cascode) | IN = IREF, D, OK1 = OK, K1 = X, HB = IB |
| n input mirror {1 1} of 8.5 um x 20 um units | `sikmir::mirror` | IN = IIN, OUT1 = X |
| n hysteresis diode {10} of 0.5 um x 4 um units | `sikmir::mirror` | IN = IB, which carries IREF |
| flash3_comparator | `sikmir::devices` | X, PB = IREF, HB = IB, T |

The comparator has thirteen devices. Stage 1 is an n input device N1 (1 um x 1 um, gate X) with a p load of 0.42 um x 8 um biased from PB, so its current is bounded by a fraction of IREF at any input. N1 is short and wide so that its trip point lies low (0.334 V at tt, 0.429 V at ss, 0.254 V at ff, from a DC sweep of N1 and its load alone), which shortens the node's rise in a step down, and so that its gate adds little capacitance to X. Its output Y1 switches the hysteresis sink: one unit of the hysteresis diode (gate HB, 0.1 IREF) sinks current from X while Y1 is high, through a switch in its source (0.42 um x 8 um, gate Y1). X, Y1 and the sink form a loop of starved stages only, which regenerates, so every threshold is a fold of that loop. The sink reinforces the decision in current, which makes the hysteresis about 0.1 IREF at every k and every IREF (Sikmir Architecture, section 5.4). It is one-sided, so the down threshold lies about 0.1 IREF below the up threshold and the mean of the two about 0.05 LSB below k IREF. The switch sits in the source because its gate, when it faced X, injected charge against the decision and made the comparator chatter at ff. Stage 2 is a starved n input stage (1 um x 0.35 um with a 0.42 um x 8 um p load) whose trip point lies between the values of Y1 at the two folds, so its output rests at a rail under every DC input, the inputs next to each threshold included (DR1). That holds in a DC analysis only: in the extracted flash3 the outputs still switch several times at a threshold, also after the input comes to rest next to it (ramp rows, signoff/pending). One inverter with a pfet of L = 2 um drives T. An earlier stage 2 was a starved Schmitt trigger whose feedback came from the inverter after it. At that trigger's own fold its output sat at the inverter's trip point, and the inverter drew up to 0.6 uA next to a threshold (schematic simulation at ff, -40 C, 1.5 V).

The upper clamp holds X about 0.2 V to 0.3 V above the trip point while IIN is below the threshold, where v1 let X rise to VDD. MC, a pfet of 4 um x 2 um with its source on X and its drain on VSS, is biased from a replica in the comparator. PR (0.42 um x 16 um, half the current of P1) feeds NR (0.42 um x 20 um, diode-connected), so node R sits about 0.1 V above the trip point of N1. CR, the same size as MC, carries one hysteresis unit's current (CS, 0.1 IREF) from R onto its gate and drain CL, so MC conducts about 0.1 IREF once X reaches R and e times more for each UT above it. At -40 C CL falls to a few millivolts and CS leaves saturation, and the clamp then holds X at the source-gate voltage of MC, about 0.2 V to 0.34 V above the trip point (design review, RV7). The clamp sinks k IREF - IIN at most, current that the reference outputs already draw, so it adds nothing to the supply. Below the threshold it leaks 0.013 IREF at ff, 85 C, 1.5 V (operating point at 7.175 IREF, 0.005 IREF below T7's up threshold), which moves the up thresholds T1, T4 and T7 by -0.011 LSB, -0.010 LSB and -0.011 LSB against a copy of the extracted netlist without the clamps (DC sweeps in steps of 0.001 IREF, outside CI, 2026-12-23). A lower clamp would have to supply IIN - k IREF from VDD (DR13), so the node still falls to near VSS once IIN passes the threshold.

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
| tt | 0.056 LSB to 0.065 LSB | 0.0908 LSB to 0.1055 LSB | 30.2 nA to 31.8 nA |
| ss | 0.053 LSB to 0.063 LSB | 0.0898 LSB to 0.1045 LSB | 25.9 nA to 28.8 nA |
| ff | 0.057 LSB to 0.072 LSB | 0.0928 LSB to 0.1055 LSB | 34.0 nA to 36.2 nA |

The cascodes hold the k reference units and their diode within a few millivolts of one drain voltage, about 0.15 V below VDD, so the threshold error no longer grows with the supply at k = 7 (0.134 LSB to 0.184 LSB at 85 C, 1.5 V in v1, where the units saw VDD less the trip point and their diode its own gate voltage). What is left at both k is mostly the 0.05 LSB of the one-sided hysteresis. The stretch rows slice_threshold_error_1n and slice_threshold_error_50n take the same figure at IREF = 1 nA and 50 nA at the three corners: at 1 nA the worst is 0.226 LSB at ff (0.592 LSB in v1), at 50 nA 0.059 LSB. The comparator's replica adds about 2 nA and the slice's cascode bias 4 nA to slice_supply. The areas from the same run are 605 um2 for the comparator, 5287 um2 for slice 1 and 6946 um2 for slice 7.

The Monte Carlo of slice 7 (40 fixed-seed samples at tt, signoff row slice_sigma) gave a threshold sigma of 0.158 LSB. The sizing script predicts 0.215 LSB for a slice with its own diodes, 7 sqrt(sigma_p^2 (1 + 1/7) + 2 sigma_n^2) with the unit sigmas of section 4, the input copy at 70 nA; the cascodes' own mismatch moves the units' drains by millivolts only and is left out. The measurement is 26 % below the prediction, inside the 30 % tolerance of tests/signoff_slice_mc.test. Earlier runs of v1 drew 0.195 LSB and 0.170 LSB. The tolerance covers the scatter of a sigma over 40 samples (about 11 % for one standard error), and the p term, which is 80 % of the variance, is sized with the card's constant, which is 11.9 % conservative (section 4).

With no IREF, while the bias starts, the starved stages float and the output inverter can draw a few hundred nanoamperes; the comparator has no defined state then (design review, RV6), which the frontend's start-up row will judge.

tests/slice_hand.test compares slice 7 at tt, 27 C, 1.2 V with a hand calculation from the currents of its parts, each held at the comparator's trip point (0.3405 V): 70.140 nA from the seven reference units behind their cascodes, a hysteresis current of 1.0622 nA (a tenth of the bias unit's current), and an input copy ratio of 0.99194. By hand the up threshold is 7.0710 LSB and the down threshold 6.9639 LSB. The search gave 7.0571 LSB and 6.9624 LSB (`tclsh tests/all.tcl`, 2026-12-23), within the test's 0.02 LSB.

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
| phase margin at 0.5 IREF and 7.5 IREF | 62.7 and 67.5 degrees | 62.8 and 68.2 degrees | 62.7 and 67.2 degrees |
| crossover at 0.5 IREF and 7.5 IREF | 35.1 and 43.7 kHz | 35.9 and 45.9 kHz | 33.9 and 41.1 kHz |
| worst settling (step 0 to 7.5 IREF) | 19.6 us | 18.8 us | 20.8 us |
| supply, 9 points | 152.0 nA to 170.4 nA | 149.5 nA to 168.4 nA | 154.4 nA to 173.1 nA |
| supply at IREF = 13 nA, 9 points | 197.6 nA to 220.2 nA | 194.5 nA to 217.8 nA | 200.6 nA to 223.3 nA |
| pin headroom, 9 points | 0.541 V to 1.132 V | 0.523 V to 1.113 V | 0.560 V to 1.151 V |
| common copy error at 0.5 IREF, 9 points | 0.029 LSB to 0.052 LSB | 0.024 LSB to 0.045 LSB | 0.033 LSB to 0.060 LSB |
| common copy error at 7.5 IREF | -2.00 % | -1.91 % | -2.14 % |

The benches hold the copies' drains at a replica of the comparator's first stage, now N1 of 1 um x 1 um, so the copies sit 0.03 V to 0.08 V below the pin at 7.5 IREF and the common copy error at 7.5 IREF is about -2 %, where it was 0.78 % with the old N1 (design review, RV3). Over the 40 mismatch samples at tt the common copy error at 0.5 IREF is at most 0.128 LSB, and the gain error at 7.5 IREF is 0.03 % to 11.0 % in magnitude, beyond the 5 % of the stretch row in several samples. The driver's offset, about 2 mV sigma and mostly from its p mirrors, moves every copy by about 2.3 % a millivolt (design review, section 6, IS1). A common gain error is removed by the endpoint fit of inl, but it is the stage's largest term and is not in the mismatch budget of section 4. The phase margin is 62.8 to 65.2 degrees at IREF = 1 nA and 59.6 to 62.4 degrees at 50 nA. At the corner crossings, run outside CI with `signoff sim` on the extracted netlists, the worst settling is 21.4 us at ff, 85 C, 1.0 V and 17.8 us at ss, -40 C, 1.5 V, with phase margins of 62.8 and 62.5 degrees.

Two figures are checked by hand in tests/input_hand.test on the generated netlists at tt, 27 C, 1.2 V. The loop gain at 0.5 IREF, built from the operating point's gm, gds and capacitances (the driver's transconductance over the gate line, with one pole at each mirror node and the pair's tail sharing the feedback signal), crosses 0 dB at 37.3 kHz with 66.9 degrees of margin, against 36.5 kHz and 63.7 degrees from the loop bench; the test allows 15 % and 4 degrees. In the step from 0 to 7.5 IREF the gate line rises at 0.0212 V/us, against 0.0240 V/us for twice the peak tail current (59.8 nA) over the mean gate-line capacitance (4.98 pF); the test allows 25 %.

The stage's share of the flash3 step row, as first budgeted, is listed in the following table. Section 9 gives the budget at IREF = 7 nA and the converter's measured step.

| Part | Share of the 50 us step row | Measured |
|---|---|---|
| input stage, copies to 0.1 LSB of their final value | 25 us | 20.8 us at ff (loop_settle) |
| comparator, from the copy's current to its output | 24 us | the rest of the converter's step, section 9 |
| encoder, from the start of a thermometer edge to a stable word | 1 us | 370 ns at ss, -40 C, 1.0 V (enc_settle) |

The stage covers 10930 um2 (the diode 968 um2, the copies 3859 um2 in one row, the driver 2478 um2), 73 % of the area row of the whole ADC. The copy row is 201 um wide and sets the stage's width, and the diode's and driver's tier leaves most of its width empty; the placement is to be revised when the ADC is assembled, before its area row is judged.

## 7 flash3 Reference Array

The reference array flash3_reference sources k IREF towards comparison node k from one diode unit and seven outputs of k units each, and one more unit (OUT8) feeds the hysteresis diode of the comparators, 30 p units of 2.5 um x 19.5 um in all. It is drawn by `sikmir::dense_mirror -cascode 1` in the row count of least ringed area, which is six rows of five units (layout/flash3.tcl). The diode's drain D is a port of its own, and the cascode cell flash3_cascode (section 9) closes the diode through its cascode and passes each output to its comparison node through cascodes of its own. The prims configuration holds prims_pdense_ref7, the same array without OUT8, where the mirrors bench holds every output at the diode's voltage and mirror_ratio judges it with the other generated mirrors.

The ports of flash3_reference are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| IN | inout | the gate line of every unit; IREF is drawn out of it through the diode's cascode |
| D | inout | the diode's drain, the source of its cascode |
| OUT1 to OUT7 | output | k IREF, into the cascodes of comparison node k |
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

The encoder turns the thermometer outputs T1 to T7 into the binary word D0 to D2. It first corrects bubbles: each corrected bit is the majority of its own bit and its two neighbours, with T0 taken as high (VDD) and T8 as low (VSS), so the end bits vote with the rails. The corrected code C1 to C7 is then decoded as D2 = C4, D1 = C2 NC4 + C6 and D0 = C1 NC2 + C3 NC4 + C5 NC6 + C7 (NCk the inverse of Ck). One thermometer step changes exactly one product term of each output, so every output bit changes at most once per thermometer step. The word as a whole can still show another value while bits that flip together change through different gates. Consumers that take events must therefore use T1 to T7, though T1 to T7 still switch several times per crossing while the ramp rows are missed (section 5), and D0 to D2 are valid once stable, which is at most 370 ns after the start of a thermometer edge (enc_settle, ss, -40 C, 1.0 V, signoff run of 2026-12-23).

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

The cell flash3 joins the reference array, its cascode cell flash3_cascode, the hysteresis diode flash3_hyst (ten n units of 0.5 um x 4 um), the input stage, seven comparators and the encoder through one channel of metal2 lines (`flash3_top` in layout/flash3.tcl). IREF is drawn out of the reference array's gate line through the diode's cascode, and the same gate line biases the comparators' starved stages (port PB) and the input stage's driver. The comparison nodes K1 to K7 join the cascodes of reference output k, input copy k and the input of comparator k. OUT8 of the array feeds the hysteresis diode, whose gate line IB gives each comparator a tenth of IREF of hysteresis current and biases the cascodes. `sikmir::assemble` places the cascode cell, the hysteresis diode and the comparators above the channel and the reference array, the input stage and the encoder below it, the split of least area over every split of the blocks. The input stage and the encoder are assemblies themselves, and a drop from the top lands on their port lines, which run on past their last drop by a drop pitch for each port so that every port has room.

The layout passes drc, lvs and pex (signoff run of 2026-12-23). It covers 40325 um2, against the 15000 um2 of the area row, which stays listed in signoff/pending. The two tiers leave much of the width empty, the input stage alone covers 10930 um2, and this change added the cascode cell (1107 um2), the clamps (the comparator grew from 239 um2 to 605 um2) and eight channel lines (D and OK1 to OK7). The floorplan is the next issue's.

The ports of flash3 are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| IIN | input | signal current into the pin, 0 to 8 IREF; the pin stays at or below VDD - 0.3 V |
| IREF | input | reference current drawn out of the pin, 10 nA nominal |
| T1 to T7 | output | thermometer code, T(k) high when IIN is above k IREF |
| D0 to D2 | output | binary code, valid once stable (section 8) |
| VDD, VSS | supply | 1.0 V to 1.5 V |

### 9.1 Reference Path

The reference outputs are cascoded so that the swing of the comparison nodes does not reach the reference gate line. In v1 the nodes were coupled to IREF by 8.7 fF to 13.1 fF each (81 fF in all), nearly all of it inside the dense array, where the output tracks run over the units, and the gate line is driven only by the diode unit (about 1/gm = 3.6 Mohm). After a step from 0 to 7.5 IREF, K1 to K6 fell by about 1 V, IREF dipped by 16 mV and recovered with a time constant of about 40 us, and reference output 7 sourced several per cent too much meanwhile, which took the overdrive of comparator 7 (transient of the extracted v1, outside CI, 2026-12-23: the step took 111 us, 67 us with those capacitors deleted from a copy of the netlist and 55 us with IREF held by an ideal source).

flash3_cascode holds a p cascode CD of 2.5 um x 2 um from the diode's drain D to IN, so the diode unit's drain sits within 13 mV of every output unit's, 0.14 V to 0.16 V below VDD (operating points of the extracted netlist at tt, ss and ff with the nodes at their thresholds), and output k of the array (OKk) reaches node Kk through k cascode units of 2.5 um x 2 um in parallel. Their gate line VCP comes from CB, a p diode of 0.42 um x 16 um that carries the current of four hysteresis units. A shorter CB carrying one unit left the output units 60 mV from VDD at ff, 85 C, where they are no longer saturated, and the gain error reached about 11 % (design review, RV1). OUT8 stays uncascoded, so the hysteresis line IB, and with it VCP, does not depend on the cascodes it biases. The array's output tracks now hang on the cascodes' sources, and the IREF coupling of each node fell to about 1 fF (section 9.5).

### 9.2 DC Bench and Rows

The dc bench benches/flash3_dc.sch drives flash3 with IREF drawn out of its pin and IIN pushed into its pin, which carries 200 fF, all in units of IREF. benches/flash3_dc.tcl turns its log into the figures of Sikmir Architecture, section 8.2, and into the overdrive of every threshold (section 9.4). A threshold is the mean of an up and a down threshold where T(k) crosses VDD/2. The search is two coarse sweeps shared by the seven comparators (0 to 8 IREF and back in steps of 0.25 IREF), then four refinement sweeps, wide and narrow, up and down, each one DC sweep along a path through the windows of all seven comparators. The path is a behavioural source stepped by the sweep, so the event-driven instance keeps the comparators' state from point to point, and every comparator enters its window on its approach side, from below for an up threshold and from above for a down threshold, or the run reports the threshold as not found. Each refinement window reaches 0.01 IREF past both ends of the bracket found before it, because a threshold that lies at a bracket end can cross one step later along another path: with the clamped comparator the up thresholds lie close to k IREF, which are coarse grid points, and mismatch sample 28 lost T4 and T5 that way until the windows were widened. The resolution is 0.002 IREF or finer. The supply figure takes every point of every sweep at the run's own supply, the refinement windows next to each threshold included, and IIN at 0 and at 8 IREF. It is the largest DC current: the current drawn while the outputs chatter at a threshold (section 5) adds to it and is not in that figure. The supply shift finds the down thresholds once more at VDD - 0.1 V (VDD + 0.1 V at 1.0 V). The deck sets itl2 = 500, because the point just past an up threshold needs hundreds of Newton iterations and ngspice otherwise falls back to a fresh operating point there. KLU is not set: with `option klu` the 52 runs of each corner took 1.18 to 1.20 times less time in all, but figures of 5, 9 and 13 runs at tt, ss and ff moved, most by one search step, and two searches lost a threshold (T6 down at ss, 27 C, 1.5 V and T4 up in sample 32 at ff), against the default solver on the same extracted v1 netlist (signoff sim outside CI, 2026-12-23).

The results of `signoff run signoff/flash3.toml` on 2026-12-23 (working tree of this change), on the extracted netlist, are listed in the following table. Each range covers the 9 temperature and supply points of its corner where the row has them.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| inl | largest INL | 0.25 LSB | 0.0031 to 0.0090 LSB | 0.0053 to 0.0084 LSB | 0.0033 to 0.0070 LSB |
| supply | largest DC VDD current, IIN 0 to 8 IREF | 1.5 uA | 0.544 uA | 0.521 uA | 0.586 uA |
| loop_offset | shift common to all thresholds | 0.25 LSB | 0.101 to 0.109 LSB | 0.093 to 0.102 LSB | 0.105 to 0.122 LSB |
| slice_hysteresis_min | narrowest gap of the seven | at least 0.05 LSB | 0.094 to 0.102 LSB | 0.092 to 0.101 LSB | 0.094 to 0.102 LSB |
| inl_nominal | largest INL at 27 C, 1.2 V, for the bit-4 fault | 0.25 LSB | 0.0064 LSB | | |
| gain (stretch) | (T7 - T1)/(6 IREF) - 1 | 5 % | 2.78 % | 2.42 % | 3.50 % |
| hysteresis (stretch) | widest gap | 0.05 to 0.2 LSB | 0.102 LSB | 0.105 LSB | 0.104 LSB |
| inl_iref_1n (stretch) | largest INL at IREF = 1 nA | 0.5 LSB | 0.0108 LSB | 0.0108 LSB | 0.0104 LSB |
| inl_iref_50n (stretch) | largest INL at IREF = 50 nA | 0.5 LSB | 0.0028 LSB | 0.0052 LSB | 0.0016 LSB |
| vdd_shift (stretch) | largest threshold change per volt | none | 0.046 LSB/V | 0.026 LSB/V | 0.007 LSB/V |

Over the 40 mismatch samples at tt, inl_mc is at most 0.306 LSB (limit 0.5 LSB) and loop_offset_mc at most 0.169 LSB (limit 0.25 LSB). About half of the common offset of -0.1 LSB is half the hysteresis: the hysteresis current adds to the node only once the comparator has tripped, so the mean of the up and down thresholds lies 0.05 LSB below the trip point (tests/signoff_dc_hand.test, below). The cascodes removed the reference side's part of the gain error, which was 2.8 % at tt and 5.3 % at ff in v1, and the supply shift fell about tenfold. The gain error that remains comes from the input copies, whose drains sit at the trip point of the lower N1, 0.03 V to 0.08 V below the input unit's drain (design review, RV3).

tests/signoff_inl_mc.test compares the INL spread of the inner thresholds over the 40 samples of inl_mc with the sizing script's prediction, which counts the input copies' and the reference units' mismatch through the endpoint fit. It fails when any threshold is more than 30 % off, about 2.7 standard errors of a sigma from 40 samples. The results after the same run are listed in the following table.

| Threshold | Measured sigma | Predicted sigma | Difference |
|---|---|---|---|
| 2 | 0.0426 LSB | 0.0508 LSB | -16.1 % |
| 3 | 0.0570 LSB | 0.0660 LSB | -13.7 % |
| 4 | 0.0901 LSB | 0.0828 LSB | +8.8 % |
| 5 | 0.0883 LSB | 0.1004 LSB | -12.0 % |
| 6 | 0.1126 LSB | 0.1183 LSB | -4.8 % |

tests/signoff_dc_hand.test compares the thresholds at tt, 27 C, 1.2 V with a hand calculation. Threshold k is where input copy k sinks what reference output k sources, k rp / rn(k), less half the hysteresis current of 0.1 IREF. rp is the current of a p unit over that of the diode unit, both at one drain voltage as the cascodes hold them, and rn(k) that of an n copy with its drain at the comparison node over the input diode's, with the node at the gate voltage where the first stage's N1 sinks the current of its starved load. By hand the thresholds are 0.948, 1.954, 2.963, 3.974, 4.985, 5.997 and 7.009 IREF, and on the bench 0.921, 1.946, 2.971, 3.997, 5.026, 6.057 and 7.087 IREF. The test allows 0.15 IREF at each threshold. The hand figure leaves out the driver's offset and the pin floor, and it finds about a third of the bench's gain error of 2.8 %.

The faults of the specification are planted as patches and caught by the same run. comparator_input_vss joins the comparator's input track to its VSS track with a metal3 strip in the layout only, and lvs fails for the comparator, both slices and flash3. diffusion_spacing paints p diffusion 0.22 um below a dummy of the reference array, and drc fails (KLayout's difftap.3). bit4_three_units draws output 4 of the reference array with three units in layout and schematic alike, so T4 falls on T3, and the project row inl_nominal, the inl figure at tt, 27 C, 1.2 V alone, must fail: it reads 0.990 LSB. The fault need only be caught once, and running it on the 27 points of inl cost about 7 minutes of the 2-core CI run. On a patched copy of v1 3 of the 40 mismatch samples reported that T4 did not fall inside its window, so the bench can report no figure for a converter that has lost a code; that case is not written yet.

### 9.3 Step Bench and Rows

The step bench benches/flash3_step.sch drives flash3 as the dc bench does, with 200 fF on IIN, and steps IIN at 1 us over 0.1 us from 0 into the centre (k + 0.5) IREF of every code k = 1 to 7, from 8 IREF into the centre of every code k = 0 to 6, and into the centre of code 6 from 5.5 IREF and from 7.5 IREF, 16 steps in all. Each transient starts from the DC point of its first level. The number of comparators is one parameter of the control code, which builds the levels and the outputs read from it. The log holds, for each output, its level at both ends of the window, its edge count and its last crossing of VDD/2, and benches/flash3_step.tcl takes the worst time after the step until D2 D1 D0 hold the correct code to the end of the window (settle_max_us) and the same for T1 to T7 (t_settle_max_us). The window is 300 us and the time step 1 us, which kept every settling time within 0.9 us of runs at 0.1 us at tt, ss and ff; v1 took up to 248 us (ff, IREF = 7 nA). The correct code must stand for 20 us before the window ends. The script fails, with no figure, on a missing or garbled log, a window that ends before the code is stable, a wrong final code, a step that does not change the code, and T and D outputs that disagree (tests/flash3_step.test).

The step rows are listed in the following table with the results of the same run. step is the specification's row, and step_iref_7n holds the same limit at IREF = 7 nA, which the frontend's bias may deliver (design review, DR16). Of the 16 steps of the bench, the worst is 0 to 7.5 IREF at every corner; steps between other code centres are not in the bench.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| step | 50 us | 28.5 us | 28.8 us | 30.4 us |
| step_iref_7n | 50 us | 37.9 us | 38.7 us | 40.9 us |

At the crossings, run once outside CI with `signoff sim signoff/flash3.toml step` on the extracted netlist (2026-12-23), the worst steps were 28.0 us at ss, -40 C, 1.5 V and 31.7 us at ff, 85 C, 1.0 V, and 36.7 us and 43.0 us at IREF = 7 nA. The v1 layout took 110 us, 75 us and 171 us at tt, ss and ff (step bench on the extracted v1 netlist).

The step budget of Sikmir Architecture, section 5.6, is set at IREF = 7 nA. Its shares and the measured figures are listed in the following table.

| Part | Share at 10 nA | Share at 7 nA | Measured |
|---|---|---|---|
| input stage, copies to 0.1 LSB | 17 us | 24 us | 18.8 us to 20.8 us at 10 nA (loop_settle) |
| comparator | 17 us | 24 us | the rest of the step, 8.9 us to 10.0 us at 10 nA |
| encoder | 1 us | 1.4 us | 370 ns at ss, -40 C, 1.0 V (enc_settle) |
| whole step | 35 us | 50 us | 28.5 us to 30.4 us at 10 nA, 37.9 us to 40.9 us at 7 nA |

The input stage misses its share of 17 us by up to 3.8 us, but the comparator, which starts while the copies settle, takes less than its share, so the step holds. The stage's own redesign is the input stage issue's.

tests/signoff_step_hand.test compares the step from 0 to 7.5 IREF at tt with a hand calculation. The driver's pair is switched fully, so the gate line first slews at twice the peak tail current over its capacitance until it lies within the pair's linear range, 2 n UT, of its final level. The loop then closes with its time constant Cg / Gm, so copy 7 sinks 7.5 IREF exp(-vd / n UT) with vd falling as exp(-t / tau), and node 7 falls from where the clamp holds it at IIN = 0 to the trip point of N1 on what copy 7 sinks beyond the up threshold T7. From the sign-off's figures (the node's capacitance from the nodecap bench, the overdrive from the dc bench) and operating points of the generated netlist, the slew takes 3.48 us (0.260 V to 0.405 V on 5.59 pF at 2 x 62.0 nA), the node's fall 23.90 us (0.573 V to 0.340 V on 151.0 fF, overdrive 0.365 IREF, tau 3.21 us), 27.39 us in all against 28.46 us on the bench. The test allows 30 %, with cases just past it on both sides. A first version that took the node's fall at the full overdrive from the end of the slew gave 16 us: most of the node's fall happens while the loop is still closing on the last part of the copy's current.

### 9.4 Overdrive

A step into a code centre is driven by the overdrive at the threshold nearest to it, (k + 0.5) - T(k)up for a step up and T(k)down - (k - 0.5) for a step down. The least of each at the corners and the threshold that sets it are listed in the following table (dc bench, same run, at each corner's own point, and over the 9 points of each corner in the last line).

| Corner | least up overdrive | least down overdrive | gain error | common offset |
|---|---|---|---|---|
| tt | 0.365 LSB (k = 7) | 0.370 LSB (k = 1) | +2.78 % | -0.104 LSB |
| ss | 0.381 LSB (k = 7) | 0.372 LSB (k = 1) | +2.42 % | -0.098 LSB |
| ff | 0.318 LSB (k = 7) | 0.372 LSB (k = 1) | +3.50 % | -0.108 LSB |
| 9 points of each corner | 0.318 LSB (ff, 85 C, 1.5 V) | 0.350 LSB (ff, -40 C, 1.0 V) | | |

The overdrive of every threshold at the three corners (each corner's own point, same run) is listed in the following table in LSB, up and down.

| k | tt up | tt down | ss up | ss down | ff up | ff down |
|---|---|---|---|---|---|---|
| 1 | 0.528 | 0.370 | 0.523 | 0.372 | 0.524 | 0.372 |
| 2 | 0.504 | 0.396 | 0.504 | 0.394 | 0.492 | 0.406 |
| 3 | 0.479 | 0.421 | 0.483 | 0.415 | 0.462 | 0.438 |
| 4 | 0.453 | 0.448 | 0.460 | 0.438 | 0.428 | 0.473 |
| 5 | 0.425 | 0.477 | 0.436 | 0.465 | 0.393 | 0.508 |
| 6 | 0.394 | 0.508 | 0.409 | 0.492 | 0.356 | 0.547 |
| 7 | 0.365 | 0.539 | 0.381 | 0.520 | 0.318 | 0.585 |

The one overdrive under the 0.35 LSB of the plan is T7 up at ff, 85 C: 0.5 LSB less half the hysteresis (0.048 LSB) and less T7's shift of +0.134 LSB, which is the gain error (7 x 3.5 %, +0.245 LSB) partly cancelled by the common offset. Centring the hysteresis would move 0.05 LSB from the down overdrive to the up one and leave the down overdrive near 0.32 LSB at k = 1, so it is not done; the gain error of the input copies is the term to remove. Over the 40 mismatch samples the least overdrives are -0.31 LSB up and -0.60 LSB down, so in some samples a code centre lies beyond its threshold, the input stage's gain spread of section 6.

### 9.5 Comparison Nodes

benches/flash3_nodecap.tcl, a signoff command bench, reads the extracted flash3 netlist and prints each comparison node's capacitance: the extracted wiring that touches it, and the small-signal capacitances of every device terminal on it at IIN = k IREF - 0.25 IREF, read from ngspice's operating point (gate cgg and overlaps for a gate, the terminal's own and junction capacitance for a drain or source). A device counts as the comparator's when it touches a net of the comparator, as the input copy's when its gate is on the input stage's gate line, and as the reference output's otherwise. tests/flash3_nodecap.test compares the total with an AC run of the node at 1 kHz, the second simulation of this kind of figure: they agreed within 0.06 % on every node of v1 and within 0.13 % on node 7 of this layout. The figures at tt are listed in the following table (same run).

| Node | Total | Wiring | Reference cascodes | Input copy | Comparator | to IREF | largest to another node |
|---|---|---|---|---|---|---|---|
| K1 | 118.5 fF | 102.6 fF | 1.1 fF | 6.8 fF | 8.0 fF | 1.1 fF | 26.9 fF |
| K2 | 119.4 fF | 102.1 fF | 2.2 fF | 7.0 fF | 8.0 fF | 2.6 fF | 27.4 fF |
| K3 | 120.5 fF | 101.9 fF | 3.4 fF | 7.2 fF | 8.0 fF | 0.9 fF | 27.5 fF |
| K4 | 130.8 fF | 111.0 fF | 4.5 fF | 7.3 fF | 8.1 fF | 1.0 fF | 32.3 fF |
| K5 | 132.9 fF | 111.9 fF | 5.6 fF | 7.3 fF | 8.1 fF | 1.0 fF | 32.3 fF |
| K6 | 149.5 fF | 127.2 fF | 6.7 fF | 7.4 fF | 8.1 fF | 1.0 fF | 39.0 fF |
| K7 | 151.0 fF | 127.6 fF | 7.9 fF | 7.4 fF | 8.2 fF | 1.0 fF | 39.0 fF |

v1 carried 173 fF to 206 fF, of which 129 fF to 158 fF was wiring and 33 fF the comparator (N1 of 0.42 um x 12 um). The nodes stay above the 120 fF of Sikmir Architecture, section 5.4, except K1 and K2, in the stretch row node_capacitance (152 fF at ss, the worst corner). What is left is the channel: each K line runs from the cascode cell above the channel to its comparator and to the input stage below it, beside its neighbours, and that takes the floorplan of the next issue.

## 10 Run Times

The CI budget is 60 minutes on 2 cores, counted by runs in the plan: set-up and build 6 minutes, prims 2, flash3 22, frontend 15, bias 5 and 10 of margin (Sikmir Architecture, section 9). The times below were measured by `.ci/run` on a clean clone of commit 0382c09, with the locked specification beside it and an empty HOME, held to 2 cores of this machine (`nproc` = 8) with `taskset -c 0,1`, on 2026-12-23. The group times are those that signoff printed in the same run. The tcltest and Magic suites now run beside the sign-offs, so every group time below shares the two cores with them.

| Run | 2 cores |
|---|---|
| `make` from a clean clone | 19 s |
| `make test` (suites beside both sign-offs, then the suites that read them) | 1279 s |
| prims sign-off: spec 30 s, drc 41 s, lvs and pex 42 s, fault 5 s | about 2 min |
| flash3 sign-off: drc 16 s, lvs and pex 112 s, spec 1138 s, faults 82 s | about 22.5 min |
| whole `.ci/run` | 21 min 38 s |

The whole run took as long as before this change (21 min 27 s on 2 cores for commit 181864a). The bit-4 fault now runs one dc point instead of 27, which saved about 6.5 minutes of the faults group, and the step bench and the node capacitance bench took about as much back: the step bench runs 16 transients at each of the three corners and at IREF = 7 nA, each corner's run 15 s to 18 s of one core with its 300 us window, and the nodecap bench about 2 s a corner. KLU in the dc bench was tried and not set (section 9.2). flash3 is now about half a minute over its share of 22 minutes, and the ramp and model benches are still to come, so the ramp's length and the step bench's window are to be timed against what is left before they land. frontend and bias are not built yet, so their shares are not measured.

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
