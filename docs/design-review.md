# Design review: where each finding is covered

The findings R1 to R12 of the plan's design review (2026-12-19), each with the test or run in this
project that covers it, or "not built yet" with the part that will build it. The cases of the
second review follow.

| id | finding, in short | covered by |
|---|---|---|
| R1 | relaxed skew fixed at 2 ns breaks the 1.5 ns column and the slow ends | `bench::relaxed` (both full ramps plus twice the reference delay, floor 2 ns) and the flatness check at 1.5 x relaxed (`BC .../ref flat=`, status `unflat` past 0.5%) in every constraint session; the 1.5 ns column is part of every constraint table of build/ci/lib/typical.lib; overlapping ramps fail: tests/unit/deck.test (`deck::pwl`) and tests/unit/libwrite.test (`edges_pwl` with overlapping edges) |
| R2 | one unbracketed arc voided the whole session | one status line per arc, the loop goes on (decks/constraint.sp); a table with an entry short of a value is left out and listed: tests/unit/libwrite.test (`cell_fragment` with an unbracketed entry), tests/unit/bench.test (`bench-bisect-4`, `-5`); CI compares build/ci/misses.txt with signoff/pending (`bicorner pending`) |
| R3 | the model header left MC_PR_SWITCH at 0 under the statistical product | tests/unit/deck.test: x = e_polycd moves sw_polycd by 1.5 nm, read back through a probe resistor; x = 0 gives the kit's tt delay. Monte Carlo draws: not built yet (the mc step) |
| R4 | constraint tables named by the captured value; one side state only | `bench::table_map` names a table by the constrained pin's own edge: tests/unit/libwrite.test; the SCE and DE labels against the pin's edge in the generated deck: tests/unit/cells.test (`cells-r4-1`, `cells-r4-2`); both side states of SCE and DE run, the larger setup and hold written: `bench::arc_states`, `cellsim::larger_end` (tests/unit/cells.test) |
| R5 | the report's ratio against shipped tables holds wiring capacitance | not built yet (kit_corner_comparison and report steps) |
| R6 | `abc -liberty` on a sequential-only library stops | the mapping gate (tcl/mapping.tcl, tests/unit/mapping.test): dfflibmap with the written library, abc with the kit's |
| R7 | K = 1 and clusters holding both extremes make alpha unreachable | not built yet (corners step) |
| R8 | K chosen at run time against a static signoff corner list | not built yet (corners step, signoff/corners.toml) |
| R9 | spec switch and kit files changed in place served stale results | build/SPEC/ paths and the spec.sha stamp (Makefile); the cache key hashes every included file, kit files too: tests/unit/sim.test (a changed included file changes the key). The ci-then-release remake of fits: not built yet (fit step) |
| R10 | faults built in a copy missed the cache and ran past the fault limit | `sim` and `write` are separate steps; the key replaces the project root by a token: tests/unit/sim.test (the same deck under two roots gives one key). The faults themselves: not built yet |
| R11 | CI time never added up | the CI time measured on 2 cores is in README's results and the closing note of each issue |
| R12 | Monte Carlo of six cells in one deck is too dear | not built yet (mc step) |

## Second review (cases from reading the plan)

| case | held for the plan? | where it stands |
|---|---|---|
| 1. cells and corners of the release spec never signed off | yes: CI signs off the CI spec only | not built yet: a release sign-off configuration, its SIGNOFF PASS, own gates on build/release and its misses on the list before a release; pending row `bicorner:open:release/signoff` |
| 2. the held-out gate passes a surface whose slope is reversed | yes: max(5%, 2 ps) of the value does not see the change with process | not built yet (fit step); its rule: a second bound, the worst held-out error at most a fraction of the performance's simulated range over the design points, floored at the bisection tolerance; pending row `bicorner:open:step/fit` |
| 3. a relaxed corner falls short of a covered worst case | yes: the least alpha per performance assumes monotonic surfaces | not built yet (corners step); its rule: the least alpha at which all members are at or past their extremes together, and a gate that simulates each member at x_asc against its simulated extreme; pending row `bicorner:open:step/corners` |
| 4. the cap on K forces a corner with no relaxation factor | yes | not built yet (corners step); its rule: the cap never selects a K whose alpha is unreachable; the smallest K with a reachable alpha is built and the report says the cap was exceeded; pending row `bicorner:open:step/corners` |
