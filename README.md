<!--
===========================================================================
README.md  Sikmir library, build and sign-off
===========================================================================
-->

# Sikmir

Sikmir is a Magic Tcl library of matched layout primitives for nanoampere current-mode circuits on SKY130 (sky130A). Every primitive is drawn from one unit device, with dummies at the row ends, symmetric gate and drain wiring and a tap ring of the right type, and every generator writes the SPICE subcircuit of what it drew from the same parameters. The library is proved on a clockless 3-bit current-mode flash ADC (flash3) and the subthreshold bias that feeds it, which a neuromorphic sensor group places on several chips.

This step holds the sizing script, the generators `unit`, `mirror` and `guard_ring`, and the prims sign-off configuration. flash3, bias and frontend are not built yet, and signoff/pending lists every row, cell and fault of the specification that is still open.

## 1 Set-up

Two commands do all set-up on a fresh machine with the tools below.

| Command | Result |
|---|---|
| `make` | sizes the units, generates every layout (.mag, .gds) and subcircuit into build/prims/, netlists the xschem testbenches into build/benches/ |
| `make test` | runs the tcltest suites, then `signoff run` for every configuration, then prints signoff/pending |

`make mismatch` reruns the fixed-seed Monte Carlo that writes tools/mismatch_constants.tcl. It is kept out of `make` because it takes about 4 minutes, and its output is committed. `.ci/run` installs what is missing, runs both commands and ends with a line `N passed, N failed`.

The build uses Magic 8.3, xschem 3.4, ngspice, netgen, KLayout, tclsh 8.6 with tcltest, and the sky130A kit under `$PDK_ROOT`.

## 2 Sign-off

The project needs the tool `signoff`, which judges every configuration in signoff/ against its locked limits file: DRC in KLayout and in Magic's full rules, LVS, extraction, the specification rows on the extracted netlists at the three corners, and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending, which is printed at the end of `make test`.

The configurations of this step are listed in the following table. The sweep cells are mirrors drawn from the parameter sets of layout/prims_sweep.table, each ringed and judged for DRC, LVS and extraction only.

| Configuration | Cells | Rows judged | State |
|---|---|---|---|
| prims | prims_nmirror_1_4, prims_pmirror_ref7, prims_sweep_01 to prims_sweep_22 | mirror_ratio | OPEN: pair_balance and array_spread wait for their generators |

## 3 Library

The library is the Tcl package `sikmir` in lib/sikmir/, loaded into Magic with `magic -dnull -noconsole` and the kit's magicrc. Its procedures are listed in the following table.

| Procedure | Parameters | Result |
|---|---|---|
| `sikmir::unit` | type (n, p), W, L, `-name`, `-sensitive` | one lvt device with ports D, G, S |
| `sikmir::mirror` | type, W, L, ratio list (diode units first, such as `1 4`), `-name`, `-pattern interdigitated`, `-rows`, `-dummies`, `-sensitive` | a 1:k or multi-output mirror with ports IN, OUT1 to OUTn and VSS or VDD |
| `sikmir::guard_ring` | cell | a p tap ring to VSS around n devices, or an n tap ring in n-well to VDD around p devices, joined to the cell's rail tracks |
| `sikmir::write_cell` | cell, folder | the cell as .mag and .gds and its subcircuit as .spice |

Every unit of a mirror has the same orientation, with its source on the left and its drain on the right. The units of all outputs are interleaved along each row, so that each output's units are spread evenly, and a shorted dummy stands at both ends of every row. Source and drain columns of every unit run the full height of the track area below the row, and only the via to its own track differs from unit to unit. The gate is one metal1 strip above each row, joined to the drains of the diode units in its row and to the other rows at the left-hand side. Where a diode unit ends its row, the strip is carried over that unit's drain column. A mirror of several rows has a tap strip between rows and joins its tracks in metal1 at the right-hand side.

Each cell records its parameters in Magic properties: sikmir_type, sikmir_ratios, sikmir_unit, sikmir_sensitive, sikmir_dummies (the centre of every dummy gate, in um), sikmir_rail and, once ringed, sikmir_ring. A bad parameter (a ratio of 0, L under 0.35 um or over 20 um, W under 0.42 um, a size off the 0.01 um grid, an unknown pattern or option) stops the procedure with a message that starts with `sikmir:`, and no cell is left behind. The same holds for a mirror that leaves some diffusion more than 15 um from the ring and the tap strips (latch-up rules LU.2 and LU.3). The widest unit accepted depends on the outputs and rows: with one row it is 24 um for an n 1:4 mirror of L = 5 um (tests/magic_sikmir.test, cases reach-inside and reach-past) and 20 um for an n mirror of seven outputs of L = 2 um (a Magic run outside CI on 2026-12-22, W in 0.5 um steps), and more rows bring a wider unit back within reach. The check keeps 0.5 um of the 15 um in reserve on each side, because Magic's full rules flagged units about 0.6 um narrower than the plain sum predicts.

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

## 5 Run Times

The CI budget is 60 minutes on 2 cores, counted by runs in the plan: set-up and build 10 minutes, flash3 22, frontend 15, bias 6, prims 2 and 5 of margin. The times below were measured on a clean clone with ../shared beside it and an empty HOME on 2026-12-22 by `.ci/run`, which prints the first two, once on all 8 cores of this machine (`nproc` = 8) and once held to 2 cores with `taskset -c 0,1`. They include the 22 sweep cells.

| Run | 8 cores | 2 cores |
|---|---|---|
| `make` from a clean clone | 11 s | 12 s |
| `make test` (tcltest suites and the prims sign-off) | 32 s | 48 s |
| `signoff run signoff/prims.toml` alone | 17 s | 20 s |
| whole `.ci/run` | 43 s | 60 s |
| `make mismatch` (outside CI, one core, earlier step) | 223 s | |

The prims run stays well within its 2 minutes. flash3, frontend and bias are not built yet, so their shares are not measured.

## 6 Repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| lib/sikmir/ | the Magic Tcl primitive library |
| layout/ | Tcl scripts that build cells from the library |
| cells/ | xschem symbols, each compared pin for pin with its generated subcircuit by tests/symbol_pins.test |
| benches/ | xschem testbenches and measurement scripts |
| signoff/ | configurations, copies of the locked limits, pending list |
| tools/ | sizing script, mismatch Monte Carlo and its output, symbol pin comparison |
| tests/ | tcltest suites, cases/ for inputs written here, faults/ for planted faults |
| doc/ | the design review table |
