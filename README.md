# bicorner

bicorner re-characterises sequential cells of sky130_fd_sc_hd in ngspice and writes Liberty that
OpenSTA and Yosys read. Its goal, by the method of "Application-Specific Worst Case Corners Using
Response Surfaces and Statistical Models" (section II), is application-specific worst-case process
corners from the kit's statistical models. This release builds the typical corner (kit tt models,
tt_025C_1v80 conditions). At the slow and fast environments it screens the process variables,
fits response surfaces to the cells' setup and hold ends and finds the worst-case corners on them,
with a model deck for each corner. Liberty at those corners is not built yet. The release spec
(spec/release.spec) holds the six cells sky130_fd_sc_hd__dfrtp_2, dlxtn_1, sdfrtp_1, edfxtp_1,
dfsbp_1 and dlclkp_4, and the release check signs them off outside CI. CI builds and signs off a
fixed sample of the first two (spec/ci.spec). What is not built yet stands in signoff/pending.

The work is split into two flows. The main flow reads the spec, takes the environment's Liberty
header and the cells from the kit (kit), copies each cell's subcircuit (netlist), simulates the
cell's arcs (sim), writes a Liberty fragment from the results (write), merges the fragments into
one library (merge) and judges that library with our own gates. The method's flow lists the kit's
process variables (vars), screens them (screen), fits response surfaces to the setup and hold ends
(fit), finds the worst-case corners on those surfaces (corners) and checks the surfaces out to the
corners (the cover gate, gate-cover). Each step is one process (`bin/bicorner STEP SPEC ...`), and
make runs them.

We use a few terms where a timing engineer might expect others. An environment is a set of voltage
and temperature conditions (typical, slow or fast), each taken from the header of one kit Liberty.
A corner is a point in process space, found at one environment (slow_z3_c1). An end is a setup or
hold value, or a recovery or removal value, found by bisection. Misses are the tables left out of
a library, because an entry has no value or the table misses its bound. They are listed in
misses.txt together with the response surfaces left out.

Every ngspice session is one deck filled from the templates in decks/, and its bisections run
inside the deck's `.control` block. Times inside that block are kept in ps, because ngspice prints
`set` variables to six significant digits. Sessions are cached under `build/cache/KEY`, KEY the
sha256 of the deck text (project root replaced by a token), every file it includes (kit files
too), the `.spiceinit` and the ngspice version. The decks/ folder also keeps one generated setup
bench per cell kind for reading (example_setup_flipflop.sp, example_setup_latch.sp and
example_setup_clockgate.sp). Each is the session the sim step runs for the cell's first setup and
hold arc at the spec's reference slews, with a reference delay of 2 ns standing in for the measured
one, and the first line names the command that writes it.

## Set-up on a fresh machine

    make          # the main job: build/ci/lib/typical.lib from spec/ci.spec (dfrtp_2, dlxtn_1),
                  # and the screening, response surfaces and worst-case corners at the slow and
                  # fast environments
    make SPEC=release   # the six cells: build/release/lib/typical.lib (outside CI)
    make check    # the tests: settings check, unit tests, independent numpy/scipy checks, own gates

`.ci/run` installs what these use (Debian: tcl8.6, tcllib, make; PyPI: numpy, scipy, pytest),
runs `make check`, builds the library and signs it off.

The release check runs outside CI, before a release is cut:

    bin/release-check   # make SPEC=release, signoff run signoff/release.toml, the own gates on
                        # build/release, build/release/misses.txt against signoff/pending

Every step runs even when an earlier one fails, and each step's result goes into
build/release/release-check.txt. The last line reads `RELEASE MAY BE CUT` only when signoff's last
line is SIGNOFF PASS, every gate passes and signoff/pending is empty. signoff/release.toml is
generated from the release spec by `bicorner signoff-config spec/release.spec` and committed. `make
check` generates it again, without simulating, and fails when the two differ.

## Tools the project needs

- Tcl 8.6 with tcllib (json, tcltest, sha256, fileutil).
- ngspice (45 here) and the sky130A kit under `$PDK_ROOT` (libs.tech/combined models, the
  sky130_fd_sc_hd Liberty, LEF and SPICE).
- OpenSTA (`sta`) and Yosys for the paths and mapping gates.
- `signoff`: the project's sign-off. Run it from the project root as
  `signoff run signoff/typical.toml` (the CI sample) or `signoff run signoff/release.toml` (the
  six cells). Only a last line of `SIGNOFF PASS` is signed off.
- Python 3 with numpy and scipy, only as an independent check in tests/independent.

The statement allows the numerics in plain Tcl with tcllib, or in a small C++ extension built
against tcl-dev with Eigen. bicorner uses plain Tcl (table lookup, bisection, the refinement's
predictions), and no C++ extension is built in this release.

## Steps

`tclsh bin/bicorner` alone prints every step with its arguments. The table gives them in flow
order, the main flow first and then the method's, followed by the steps that make and the release
check use. Paths are under `build/SPEC/`.

| step | arguments | what it makes |
|---|---|---|
| kit | SPEC ENV | `ENV/kit.json` from the kit's Liberty, LEF and SPICE: the kit Liberty header of the environment, the cells' pins, functions, ff/latch groups, LEF area and delay index values |
| netlist | SPEC CELL | `netlists/CELL.spice`, the cell's subcircuit from the kit's SPICE |
| sim | SPEC ENV CELL PART ?ARC...? | `sim/ENV/CELL.PART.json`, PART one of constraint, pulse, delay and cap. It runs one ngspice session per arc group, with the bisections inside `.control`. Named ARCs run those constraint arcs alone |
| write | SPEC ENV CELL | `sim/ENV/CELL.json` (all parts, contours included) and `lib/ENV/CELL.lib` and `lib/ENV/CELL.misses`, with no simulation |
| merge | SPEC ENV | `lib/ENV.lib` and `lib/ENV.misses`, which make gathers into `misses.txt` |
| check-settings | SPEC ENV | `gates/settings/ENV/report.txt`: the production ngspice settings against the fine reference |
| gate-constraints | SPEC ENV | `gates/constraints/ENV/report.txt`: the constraints gate on `lib/ENV.lib` |
| gate-mapping | SPEC ENV | `gates/mapping/ENV/report.txt`: the mapping gate (Yosys) on `lib/ENV.lib` |
| gate-paths | SPEC ENV | `gates/paths/ENV/report.txt`: the paths gate (OpenSTA against ngspice) on `lib/ENV.lib` |
| gate-roundtrip | SPEC ENV | No file. It checks that `lib/ENV.lib` read and written again gives the same bytes |
| vars | SPEC | `vars.txt` and `vars.json`: every statistical term of the kit's `.lib mc` and the files it includes, its spread as ngspice evaluates it, live or inert, and whether the cells' devices read it |
| screen | SPEC ENV | `ENV/screen.json`: Plackett-Burman screening at +-z over the live variables at each environment the spec searches (slow, fast), with main effects and kept variables |
| fit | SPEC ENV | `ENV/rsm.json` and `ENV/rsm.misses`: quadratic surfaces on a spherical central composite design, checked at held-out points |
| gate-heldout | SPEC ENV | No file. It runs the held-out gate on `ENV/rsm.json` (in `make check`) |
| corners | SPEC ENV | `ENV/corners.json` with the 2m extremes on the sphere, the merge sequence, alpha(K), the chosen K and each corner's point, and `corners/C/models.spice` and `corners/C/CELL.spice` |
| gate-cover | SPEC ENV | `ENV/cover.json`: held-out points on shells out to the corners' radius, and every member of every corner simulated at the corner against its own extreme (in `make check`) |
| report | SPEC RUN... | reports/bicorner.md from the build, naming the run (`make report RUN=...`) |
| signoff-config | SPEC | the text of `signoff/SPECNAME.toml`: the spec's cells at each environment it builds |
| cells, envs, method-envs | SPEC | the spec's cells, the environments it builds Liberty at, and those whose process space it searches, one a line (read by make) |
| pending | PENDING MISSES SPECNAME | signoff/pending against `misses.txt`, the spec's own miss rows only |
| release-verdict | RESULTS PENDING | the last line of the release check, from `release-check.txt` and signoff/pending |
| example-bench | SPEC ENV CELL | the text of a setup bench kept under decks/ as a readable example |

## Benches

A constraint end is found by bisection to 0.25 ps on a pulse of the constrained pin. A trial
passes while the reference delay is pushed out by no more than 10%. For a flip-flop that delay runs
from the clock to the output, and for a latch's setup from the data to the output. A latch's hold
and a removal pass while the output holds within 10% of VDD. A constraint is named by the
constrained pin's own edge. The relaxed skew is set per slew pair to both full ramps plus twice the
reference delay, and is at least 2 ns. The reference is taken again at 1.5 times relaxed, and the
two must agree within the spec's reference flatness limit (`reference_flatness 0.005`, that is 0.5%, in both specs).
The library writes each setup end with the hold skew relaxed and each hold end with the setup
skew relaxed, which are the two ends of the contour. The two ends do not hold together. At small
transitions a data pulse that meets both at once is lost (seen on dfrtp_2 at 0.01 ns and 0.1 ns
and on dlxtn_1 at 0.01 ns), so a path that is tight on both the setup and the hold check needs
margin on one of them. The contour points between the ends are measured at the reference slews
only and are written to `build/SPEC/sim/ENV/CELL.json` (`contours`), not to the Liberty.

Delay and transition tables are taken on the kit's 7 x 7 index, and every cell centre is run
afresh in every side state and compared with bilinear interpolation. Each centre's error is then
spread over its cell as a bend along one axis, largest at the centre, and held against max(5%,
2 ps) of the value at each point, which is smaller where the values are (dfrtp_2's RESET_B->Q
with CLK low bends most about 1 fF below its cell's centre load). While that ratio passes 0.8 of
the bound somewhere, the cell where it is greatest gains both its midpoints as index points, up
to 4 a side, and the new cells' centres are run. An arc whose worst centre still misses max(5%,
2 ps) is left out of the library and listed. No other point between grid points is run. The bend
is a model, and the share of 0.8 leaves room for a bend of another shape.
min_pulse_width is found by bisection, and a width no larger than the input's full-swing ramp is
written as the ramp's width. So the table bends where the ramp overtakes the cell's own width
(near 0.05 ns for dfrtp_2's CLK high pulse). Each min_pulse_width table starts on the constraint
index, and the centre of every interval is bisected as well. An interval whose centre misses the
linear interpolation by more than 0.8 of max(5%, 2 ps) gains the centre as an index point, up to
8 a table, and the two new centres are run. A table whose worst centre still misses max(5%, 2 ps)
is left out and listed. Note that a bend near the end of an interval shows at the centre with as
little as half its error, which the share of 0.8 covers only in part. Pin capacitance is taken as
charge over swing. Liberty carries no power groups (internal_power, leakage_power) in this
release.

Each constraint table (one timing_type and rise_constraint or fall_constraint) carries its own
index_1 and index_2. All tables of an arc start on the spec's index, which is denser at small
slews (0.01, 0.1, 0.4 and 1.5 ns), and every cell centre of it is measured. A table whose
bilinear interpolation misses a centre by more than 0.8 of max(5%, 2 ps) then gains index points
where it bends (the edge midpoints of the missed cell tell which axis), up to 8 a side, and only
its own end is simulated there. The share of 0.8 is there because in a cell bent like a square
root, as tables are at small slews, the worst error lies near the quarter point. When the
refinement ends, every cell centre of every table has been compared with a fresh bisection. A
table whose worst centre still misses max(5%, 2 ps) is left out of the library and listed in
misses.txt with that error, so it must stand on signoff/pending. Such a row carries the spec in
its key (`bicorner:miss:release/typical/CELL/PIN/TIMING_TYPE/TABLE`), because CI and the release
check share the list. Each compares only its own spec's rows with its own build's misses, so a
table that only the release build leaves out does not fail CI.

Every cell kind has one clock history. Before each setup or hold trial the cell holds the state
that a clock pulse leaves, as in a cell clocked steadily: a pulse of CLK for the flip-flops and
the clock gate, and a close and reopen of GATE_N for the latch. The state includes the floating
nodes inside the feedback stacks, whose charge follows the clock's history (setting only the latch
nodes moved dfrtp_2's setup ends by up to 3.5 ps). We record the voltage of every internal node of
the cell once, in a session of its own, at the first whole ps after the pulse's last ramp, at the
trial's own related slew (and constrained slew where that pin moves in the pulse). Each trial then
starts from those values as `.ic` cards, switched inside the session with `alterparam` and
`reset`. Note that `reset` drops every earlier `alter`, so each block sets all inputs again after
it. This halves the time points of a trial. The settings check runs every end on its list with
the full pulse as well, and the two must agree within 0.5 ps.

Recovery and removal are different, because a reset is held both with the clock running and with
the clock stopped, and the two leave the floating stack nodes in different states. A recovery or
removal trial therefore runs twice, from the state a clock pulse leaves while the asynchronous pin
is held asserted and from the operating point with the pin asserted, and passes only when both
pass. The end is the more pessimistic of the two. On dfrtp_2 the clocked history alone gave
removal ends 48 to 116 ps lower, which signoff's check from the operating point rejected, and the
operating point alone gave recovery ends up to 24 ps lower. Every `tran` is preceded by `destroy
all`, and only the nodes the measurements read are saved.

The reference-slew pair is measured first. The starting grid follows in waves outward from it,
each end from a bracket of 4 ps around an estimate from its measured neighbours (a weighted
least-squares fit in the square roots of the slews). Away from the starting grid a bisection
starts from a bracket around the table's estimate, 0.96 times the tolerance wide each side, so
that a hit costs three trials. A contour point starts from a 0.5 ps bracket around the point
before it. A bracket that does not bracket moves outward with a doubling step, at most 8 moves and
within the cold bracket. Both ends are always checked. References already measured at a pair and
relaxed skew are not run again. The tables of one arc refine in parallel sessions, up to
BICORNER_JOBS at once. Each transient starts the related edge as early as the trial's setup skew
allows and stops three reference delays and 300 ps after its last edge.

Cells with a select or enable pin take their side pins from the spec. Either a `when` condition
is given (the timing group carries it and its `sdf_cond`), or side states are run one by one and
the larger setup and the larger hold are written (sdfrtp_1 SCE, edfxtp_1 DE). What a clock edge
stores, and so whether the output must move or hold, is read off the cell's next_state function.
Every point of a delay or transition table, on the grid, at a centre or added, runs in each side
state that the arc's `when` allows (every level of the clock and next_state pins for a clear or
preset arc), and each entry is the slowest of them for each quantity alone. A clock's
and a latch enable's min_pulse_width is the larger of the widths with the data going up and down.

The clock gate (dlclkp_4) is read off its statetable. We measure setup and hold of GATE against
CLK's rising edge, the CLK to GCLK delays and its open (low) pulse width. When GATE enables the
clock, the clock edge must reach GCLK within the push-out and GCLK must keep its level. When GATE
disables it, GCLK must stay low. The Liberty holds the statetable, the internal pin and the
clock_gate_* attributes.

## Settings and gates

The ngspice settings are held to a fine reference. `bicorner check-settings` (in `make check`)
runs a fixed short list of constraint ends and delay points of both CI cells at the production
settings and at a largest internal step of 1 ps with reltol 1e-5. Each constraint end must agree
within 0.5 ps and each delay or transition within 0.5% or 0.5 ps, or the check fails. Production
runs constraint sessions at `trtol=1 reltol=1e-5` with a largest step of 200 ps, and delay
sessions at `trtol=1 reltol=1e-5`, both with a 50 ps output step.

The constraints gate (`bicorner gate-constraints`, in `make check`) interpolates every written
constraint table at three points of its own final index (the quarter point of its first cell in
both axes, the centre of a middle cell, the three-quarter point of its last cell), none of them an
index point, and compares each with a direct bisection there on the kit's own netlist at the
production settings. It prints the worst point of each table and fails when one misses max(5%,
2 ps).

The paths gate (`bicorner gate-paths`) runs each case whose cells the spec holds. The chain is
dfrtp_2, two transparent dlxtn_1 and a capturing dfrtp_2. In the gated clock case, dlclkp_4 with
GATE held high clocks sdfrtp_1 and dfsbp_1, and sdfrtp_1's Q drives dfsbp_1's D. OpenSTA's
arrival at every stage and edge, from the clock port's 50% crossing, must lie within 10% of
ngspice's on the kit's netlists. Every OpenSTA path of the gated case must pass through the clock
gate.

The mapping gate (`bicorner gate-mapping`) maps each design whose expected cells the spec holds,
with `dfflibmap -liberty` on the written library, `clockgate -liberty` where a design asks for it,
and abc on the kit's Liberty of the same environment for the combinational logic.
tests/cases/mapping_small.v needs a flip-flop with asynchronous reset and a negative-enable latch.
tests/cases/mapping_release.v adds an asynchronous set, a synchronous enable, a scan mux and a
4-bit bank that shares a clock enable. The gate fails when `stat` lacks an expected cell, when a
generic flip-flop or latch is left, or when a mapped sequential cell is not a written one.

Yosys 0.69 uses five of the six cells. dfflibmap maps dfrtp_2 ($_DFF_PN0_), dfsbp_1
($_DFF_PN1_), dlxtn_1 ($_DLATCH_N_) and edfxtp_1 ($_DFFE_PP_, whose next_state `(D&DE) |
(IQ&!DE)` Yosys reads as an enable). dlclkp_4 has no ff or latch group, so dfflibmap never uses
it, but `clockgate -liberty` picks it as the rising-edge clock gate by its
clock_gating_integrated_cell attribute and places it in front of the bank. Yosys cannot use
sdfrtp_1. dfflibmap skips a cell whose next_state is neither a plain data pin nor that enable
form, and sdfrtp_1's `(D&!SCE) | (SCD&SCE)` has a second data input ("Inference failed ... because
it does not contain ff output 'IQ'"). The kit's own Liberty draws the same message for every
sdf* cell, so the design's scan flip-flop maps to dfrtp_2 with the scan mux in kit logic. The
gate's report gives sdfrtp_1 a line of its own with Yosys's message. The lone enable flip-flop
stays on edfxtp_1 only because clockgate runs with `-min_net_size 4`.

## The method's flow

`bicorner vars` lists the process variables of the kit's Monte Carlo section, the parameters the
screening of the method (section II-A) starts from. On the kit as installed, sw_polycd (std 1.5 nm)
and sw_activecd (std 5 nm) are the live variables that reach the cells' devices.
sky130_fd_pr__special_nfet_01v8, the pass-gate device, is missing from `.lib mc` and carries no
process variable. sw_nsd_pw_cj and sw_psd_nw_cj reach the cells but are GAUSS terms with zero
mean, which ngspice never varies. build/ci/vars.txt gives the file and line of each fact.

The method's performances are the setup and hold ends (recovery and removal ends of RESET_B) of
each constraint arc at the spec's reference slews (0.5 ns related, 0.5 ns constrained), ten for
the CI sample. One ngspice session a cell measures all of them at one process point x, with the
model header at x (each live variable's statistical product replaced by x times its std). Each
arc's block in that session first sets every input to the arc's own static levels, and every
point of an environment runs the relaxed skews of x = 0, so the timelines are the same. The
process space is searched at the slow (ss_100C_1v60 conditions) and fast (ff_n40C_1v95
conditions) environments, as the spec's `method -environments` line says.

`bicorner screen` runs a Plackett-Burman design at +-z (z = 3, the spec's `method -z`) over every
live variable that reaches the cells, N the least multiple of 4 above their count, and keeps a
variable when its main effect on some performance exceeds the larger of 1 ps and 1% of that
performance's value at x = 0 (`screening -threshold_ps 1 -threshold_pct 1`). `bicorner fit` runs
a spherical central composite design on the kept variables (every point but the centre on the
sphere of radius z) and fits y = a + b'x + x'Bx to each performance by least squares. Twelve
held-out points (`held_out -points 12 -seed 20261220`), drawn inside the ball of radius z over all
live variables and never used in the fit, are simulated as well. The held-out gate (`bicorner
gate-heldout`, in `make check`) passes a surface when every held-out error is within max(5%,
2 ps) of the simulated value and the largest is within 10% of the performance's simulated range
over the design points, but never less than twice the bisection tolerance. The second bound
catches a surface whose process slope is wrong, which the first cannot see. A surface that misses
is left out of what follows and written to `ENV/rsm.misses`, so it must stand on signoff/pending
by name with its error. The gate fails when a surface in use misses, or when a surface is left out
without its miss line.

`bicorner corners` finds the worst-case corners of an environment from its surfaces, after the
same paper's sections II-B to II-E. Each surface's minimum and maximum on the sphere of radius z
come from bisection on the Lagrange multiplier (a purely linear surface in closed form, the hard
case solved and named). The 2m extremes are clustered by the greatest range-scaled distance over
member pairs, ranges floored at 2 ps, and the minimum and maximum of one performance never share a
cluster. Each cluster's representative minimises the signed, scaled sum of its members' surfaces
on the sphere. Its relaxation factor alpha is the least alpha of at least 1 at which every member
is at or past its extreme together, found by steps of 0.005 (at most 400) and then bisection.
alpha(K) is the largest over the K clusters. K is the last count before the first merge that
raises alpha by more than 0.05 (an unreachable alpha counts as such a rise), and at most the
spec's cap (`corners -cap 2` in CI). The cap never selects a K whose alpha is unreachable, so the
smallest K above it with a reachable alpha is built and the choice says the cap was exceeded. A
corner is x_asc = alpha x_cluster, named ENV_zZ_cI in the order of the lowest extreme index it
holds (slow_z3_c1). `corners/C/models.spice` is the model header at x_asc, for any circuit.
`corners/C/CELL.spice` is the cell bound to copies of the kit's nfet_01v8 and pfet_01v8_hvt
subcircuits whose process variables are renamed for the corner, to load after the kit's typical
models.

The cover gate (`bicorner gate-cover`, in `make check`) checks the surfaces beyond the ball where
they were fitted, since a corner is read from them there. It simulates six held-out points
(`corners -shell_points 6`) on shells between z and the largest corner radius, and every cell at
every corner point, and judges every surface in use at those points and at the screening points in
that range with the fit's two bounds. Then it simulates every member of every corner at the
corner and at its own extreme point, and fails when one falls short of its extreme by more than
the bisection tolerance (0.25 ps). Its sessions bisect to a quarter of that tolerance, so that a
margin is known well within the limit. It also fails a corner whose representative scores worse,
on the members' own surfaces, than one of the members' extremes, which the minimum on the sphere
never does.

## Results

Run E is `.ci/run` on a clean clone of commit 792740b (the typical library of spec/ci.spec,
dfrtp_2 and dlxtn_1), `taskset -c 0,1`, CI=true, empty HOME, 2026-12-20. Its session cache was
empty, so every transient was simulated. Seconds of one core are the CPU seconds that each
`bicorner sim` step and its ngspice sessions used (`cpu_seconds` in
build/ci/sim/typical/CELL.PART.json). The worst delay and slew errors are the worst at signoff's
sampled points, which are one grid point and one point between grid points of each table, not the
worst over a whole table. Where signoff gives a range over side states, the error is to the
nearest end of the range. Run B, the comparison for cost, is each `bicorner sim` part of commit
aba2021 alone on one core (`BICORNER_JOBS=1`, empty cache, 2026-12-19), before the constraint
tables refined each on its own index.

| figure | value | run |
|---|---|---|
| signoff/typical.toml | SIGNOFF PASS (liberty 10 of 10, reference, logic 2 of 2, arcs 47 of 47, faults 2 of 2) | E |
| kit_median_error_typical_plain_pct | 18.0% (bound 25%) | E |
| median constraint gap to the kit's tt tables (signoff note, not judged) | 39.5% | E |
| worst delay error, dfrtp_2 | 0.91% (2.2 ps; CLK->Q cell_rise between grid points) | E |
| worst delay error, dlxtn_1 | 1.59% (9.3 ps; D->Q cell_fall between grid points) | E |
| worst slew error, dfrtp_2 | 2.33% (3.9 ps; RESET_B->Q fall_transition between grid points) | E |
| worst slew error, dlxtn_1 | 0.47% (0.06 ps; GATE_N->Q fall_transition between grid points) | E |
| constraint tables left out (centre or entry without a value) | none | E |
| constraints gate, worst of each table at three points of its own index | every table passes; worst dlxtn_1 setup_rising rise_constraint at (250 ps, 325 ps), 4.95 ps of 6.22 ps allowed; worst of dfrtp_2 setup_rising fall_constraint at (468.75 ps, 250 ps), 3.81 ps of 6.34 ps; 30 points, 569 transients | E |
| settings check (production against the fine reference) | pass; worst constraint end 0.19 ps of 0.5 ps, worst delay or transition 0.28 ps of 0.51 ps (table below) | E |
| paths gate (dfrtp_2 -> dlxtn_1 -> dlxtn_1 -> dfrtp_2, OpenSTA against ngspice) | worst 0.29% (ff1/Q rise; limit 10%) | E |
| mapping gate (tests/cases/mapping_small.v) | 4 dfrtp_2, 1 dlxtn_1, no generic flip-flop or latch | E |
| constraint transients and converged ends, dfrtp_2 | 8,037 transients, 811 converged ends (6 tables) | E |
| constraint transients and converged ends, dlxtn_1 | 2,803 transients, 224 converged ends (4 tables) | E |
| constraint transients per converged end, dfrtp_2 / dlxtn_1 (target 8) | 9.9 / 12.5 (the starting 4 x 4 grid is bisected from cold brackets, about 16 each; ends from a bracket around a prediction take 5 to 8) | E |
| seconds of one core, dfrtp_2 | 1,338 s (constraints 1,252, delays 57, pulse widths 26, capacitance 2) | E |
| seconds of one core, dlxtn_1 | 288 s (constraints 250, delays 31, pulse widths 7, capacitance 1) | E |
| seconds of one core, the same parts at aba2021 | dfrtp_2: constraints 1,028, delays 51, pulse widths 9, capacitance 2; dlxtn_1: constraints 309, delays 26, pulse widths 2, capacitance 1 | B |
| signoff's fault stage | 952 s for both faults; the master-latch fault's build (dfrtp_2's D arc on the damaged netlist, one session at a time) 903 s, then the constraints gate 44 s, which missed by 32.77 ps of 5.69 ps (dfrtp_2 setup_rising rise_constraint at 1,362.5 ps, 1,362.5 ps) | E |
| CI minutes on 2 cores | 40 min, of which signoff's planted faults 16 min | E |

The constraint part of dfrtp_2 now costs more than it did at aba2021, not a third of it. Every
table meets max(5%, 2 ps) at each cell centre and at the gate's three points, where the build of
37e76b4 recorded centre errors of up to 2.3 times the bound in its own JSON (and wrote those
tables), and that takes more points. dfrtp_2's tables end on 7 x 6, 10 x 6, 8 x 8 and 10 x 8 for
D, 12 x 9 for recovery and 5 x 5 for removal, and dlxtn_1's on 5 x 6, 5 x 4, 6 x 6 and 5 x 4.
The constraint sessions also run at reltol 1e-5, which costs more a transient than reltol 1e-4,
because at reltol 1e-4 the ends lay up to 2.4 ps from the fine reference (last column below), more
than a 2 ps bound can absorb. The cost was brought down later by a stored clock state and warm
starting grids (runs N and P below).

The settings check of run E (`build/ci/gates/settings/typical/report.txt`), production against the
fine reference, in ps. The last column is the same check run on the working tree just before
commit b53d21f with the constraint settings of aba2021 (reltol 1e-4, largest step 50 ps),
2026-12-20:

| item (related, constrained slew) | fine reference | production | difference | reltol 1e-4, difference |
|---|---|---|---|---|
| dfrtp_2 D setup, rising pulse (0.01 ns, 0.01 ns) | 40.680 | 40.676 | 0.004 | 0.184 |
| dfrtp_2 D hold, falling pulse (0.01 ns, 0.01 ns) | -22.280 | -22.277 | 0.003 | 0.003 |
| dfrtp_2 D setup, rising pulse (0.5 ns, 0.5 ns) | 79.900 | 79.903 | 0.002 | 0.749 |
| dfrtp_2 D hold, falling pulse (0.5 ns, 0.5 ns) | -66.802 | -66.989 | 0.186 | 2.442 |
| dfrtp_2 RESET_B recovery (0.5 ns, 0.5 ns) | -44.608 | -44.417 | 0.191 | 0.370 |
| dfrtp_2 RESET_B removal (0.5 ns, 0.5 ns) | 406.480 | 406.483 | 0.003 | 0.373 |
| dlxtn_1 D setup, rising pulse (0.5 ns, 0.5 ns) | 110.670 | 110.674 | 0.004 | 1.688 |
| dlxtn_1 D hold, falling pulse (0.5 ns, 0.5 ns) | -101.910 | -101.908 | 0.002 | 1.124 |
| worst of 16 delays and transitions (dlxtn_1 D->Q rise_transition, 0.122 ns, 9.00 fF) | 101.444 | 101.725 | 0.281 (limit 0.507) | unchanged |

The limits are 0.5 ps for a constraint end, and 0.5% or 0.5 ps for a delay or transition. A fine
transient costs about 10 production ones (constraint 10.0 times, delay 8.2 times in run E), and the
whole check took 119 s on the 2 cores of run E.

Run G is `.ci/run` on a clean clone of commit eb5aefb (`taskset -c 0,1`, empty HOME,
2026-12-20), with CI=true exported by .ci/run itself: exit 0, SIGNOFF PASS (faults 2 of 2), 639
unit tests passed and none skipped, no table left out, 49 min, of which signoff's planted faults
took 1,150 s. Other work ran on the machine's other six cores during part of it (the end of run F
and unit tests), so its minutes are an upper figure.

Run H is the same on a clean clone of commit c14eacf (`bicorner vars` and its tests added), with
the machine otherwise idle: exit 0, SIGNOFF PASS (faults 2 of 2), 667 unit tests passed and none
skipped, no table left out, 44 min, of which signoff's planted faults took 1,003 s.

### Screening, response surfaces and corners: runs J and K

Run J is `.ci/run` on a clean clone of commit f82b574 (screening and response surfaces added),
`taskset -c 0,1`, empty HOME, with other work on cores 2 to 7 for most of it, 2026-12-20: exit 0,
SIGNOFF PASS (faults 2 of 2, 914 s), 807 unit tests passed and none skipped, no table or surface
left out, 41 min. Run K is the same on commit ed58283 (corners, the cover gate and the two corner
faults added), with the machine otherwise idle: exit 0, SIGNOFF PASS (faults 4 of 4, 1,006 s),
920 unit tests passed and none skipped, nothing left out, 48 min. Run L, on commit 1aa834b (a
pending row reworded), machine otherwise idle, gave the same: exit 0, SIGNOFF PASS (faults 4 of 4,
1,032 s), 920 unit tests passed, none skipped, 50 min. reports/bicorner.md is made from run K's
build and gives every table in full. The figures below come from it and from build/ci/ENV/*.json.

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) | run |
|---|---|---|---|
| live variables reaching the cells, kept by screening | sw_polycd, sw_activecd; both kept | both kept | K |
| held-out gate, worst error of 10 surfaces at 12 points | 0.39 ps (dfrtp_2 recovery, bound 2.96 ps) | 0.31 ps (dlxtn_1 setup fall_constraint, bound 2.64 ps) | J, K |
| transients per process point, dfrtp_2 / dlxtn_1 (fit) | 48 / 32 | 48 / 32 | K |
| screen and fit, transients and CPU seconds | 613 and 1,680; 66 s and 188 s | 611 and 1,680; 73 s and 229 s | K |
| alpha(K) from K = 20 down | 1.000 to 1.019 at K = 4, 1.278 at 3, 1.429 at 2 | 1.000 to 1.024 at K = 6, 1.120 at 5 and 4, unreachable at 3 and 2 | K |
| chosen K | 2 (the cap; the jump alone gives 4) | 4 (the cap of 2 exceeded: alpha unreachable at 3 and 2) | K |
| corners: x (sw_polycd, sw_activecd), radius, alpha | slow_z3_c1 (-3.60, -2.33), 4.29, 1.429; slow_z3_c2 (2.75, 2.67), 3.83, 1.278 | fast_z3_c1 (-3.00, 0.01), 3.00, 1.000; c2 (2.88, 1.73), 3.36, 1.120; c3 (-1.21, -2.83), 3.07, 1.024; c4 (-1.32, 3.07), 3.34, 1.114 | K |
| cover gate, worst margin (limit -0.25 ps) | 0.00 ps (slow_z3_c2) | -0.12 ps (fast_z3_c4) | K |
| cover gate, worst error beyond z (12 and 10 points a surface) | 1.31 ps (dfrtp_2 recovery, bound 2.96 ps) | 0.38 ps (dfrtp_2 recovery, bound 1.88 ps) | K |
| cover gate transients | 1,723 | 1,891 | K |
| corners step, Tcl | 0.44 s (6.3 s with the corner decks, most of it reading the kit's `.lib tt`) | 0.40 s (6.1 s) | K's build, cores 2 to 7 |

On 8 cores (`make -j8 fits`, `BICORNER_JOBS=4`, empty cache, commit f82b574) screening and fits
of both environments took 3.1 min and 630 s of one core. The fit's brackets were +-8 ps then, and
+-4 ps since ed58283, which gives the same values (both land on the same 0.25 ps grid) with 1,680
transients an environment instead of 1,890.

### Cost of the constraint tables: runs N, P and R

Run N is `.ci/run` on a clean clone of commit 0b85f05 (the layout by stage, whose decks are those
of b2fda1d). Run P is the same on commit 02e6a10 (the stored clock state, warm starting grids and
contours, parallel refinement), and run R on commit 30f8ef2 (recovery and removal safe under both
histories). All ran with `taskset -c 0,1`, an empty HOME and an empty session cache on 2026-12-21,
on this machine (AMD EPYC, 8 cores), and all exited 0 with SIGNOFF PASS and every gate passing.
Run Q, on commit 4f4b09a with recovery and removal from the clocked history alone, failed
signoff's arcs check on a removal entry (doc/design_review.rst, T19). This machine is faster than
the one that measured 51 minutes and 1,399 s of one core at b2fda1d, so we compare these runs
with each other.

| figure | run N | run P | run R |
|---|---|---|---|
| CI minutes on 2 cores (target 40) | 22.6 | 11.6 | 18.5 |
| signoff's fault stage (4 faults) | 454 s | 126 s | 198 s |
| the master-latch fault's rebuild of dfrtp_2's D tables | 429 s | 107 s | 175 s |
| dfrtp_2 constraint part: seconds of one core (target 500) | 574 | 294 | 541 |
| dfrtp_2 constraint part: transients, converged ends, per end (target 7) | 8,037, 811, 9.9 | 5,496, 888, 6.2 | 7,966, 943, 8.4 |
| dlxtn_1 constraint part: seconds of one core | 99 | 66 | 106 |
| dlxtn_1 constraint part: transients, converged ends, per end (target 7) | 2,803, 224, 12.5 | 1,646, 224, 7.3 | 1,646, 224, 7.3 |
| dfrtp_2 delays, pulse widths, capacitance: seconds of one core | 29, 13, 1 | 28, 12, 1 | 50, 14, 3 |
| dlxtn_1 delays, pulse widths, capacitance: seconds of one core | 14, 3, 0 | 14, 3, 1 | 18, 4, 1 |
| settings check: seconds a production constraint transient, stored state and full pulse | - | 0.074, 0.113 | 0.099, 0.159 |
| unit tests | 953 passed | 1,020 passed | 1,034 passed |

Seconds of one core vary with what else runs on the two cores: dlxtn_1's constraint part ran the
same 1,646 transients in runs P and R and took 66 and 106 s. The same dfrtp_2 part as in run R,
run alone on free cores with two sessions at once, took 405 s. In run R a recovery or removal
trial is two transients (after a clock pulse and from the operating point), which is why dfrtp_2
takes 8.4 transients an end. The transients of the recording sessions are not in the counts
(dlxtn_1 ran 13 recordings of 2 transients each). Both cells miss the target of 7 transients an
end in run R, and dfrtp_2 its 500 s, so budget/constraint_cost stands on signoff/pending with
these figures. dlxtn_1's 1,646 transients are 358 reference trials (two per polarity at every new
pair), 62 for the reference pair's cold ends, 30 for the 10 contour points, 565 for the starting
grid (8.8 an end), 214 for the centres and 417 for the refinement. The CI target of 40 minutes is
met on this machine, and budget/ci_minutes left the list.

The settings check of run R compares each constraint end on its list after a full clock pulse and
from the stored state, at the production settings (ps). For recovery and removal both columns
are the two-history trial, with the pulse run in full or taken from the stored state:

| end (related, constrained slew) | pulse | stored | difference |
|---|---|---|---|
| dfrtp_2 D setup, rising pulse (0.01 ns, 0.01 ns) | 40.492 | 40.676 | 0.184 |
| dfrtp_2 D hold, falling pulse (0.01 ns, 0.01 ns) | -22.093 | -22.277 | 0.184 |
| dfrtp_2 D setup, rising pulse (0.5 ns, 0.5 ns) | 79.890 | 79.891 | 0.001 |
| dfrtp_2 D hold, falling pulse (0.5 ns, 0.5 ns) | -67.000 | -67.004 | 0.004 |
| dfrtp_2 RESET_B recovery (0.5 ns, 0.5 ns) | -42.858 | -42.668 | 0.190 |
| dfrtp_2 RESET_B removal (0.5 ns, 0.5 ns) | 406.490 | 406.488 | 0.002 |
| dlxtn_1 D setup, rising pulse (0.5 ns, 0.5 ns) | 111.930 | 111.927 | 0.003 |
| dlxtn_1 D hold, falling pulse (0.5 ns, 0.5 ns) | -102.050 | -102.052 | 0.002 |

Every difference is within 0.5 ps, and the check against the fine reference passed (worst
constraint end 0.192 ps in run R). dfrtp_2's recovery end at (0.5 ns, 0.5 ns) is -42.67 ps in run
R against -44.42 ps in run N, and its removal end 406.49 ps in both: removal is set by the
operating point, recovery by the clock pulse. The constraints gate's worst point in run R is
dlxtn_1 setup_rising rise_constraint at (250 ps, 325 ps), 5.02 ps of 6.29 ps allowed. One dfrtp_2
session of 120 transients (setup_hold.D.CLK.r0.0 as built at 0b85f05), run alone with
`/usr/bin/time -v`, took 10.4 s of user time and at most 86.0 MB before `destroy all` and
`.save`, and 9.4 s and 35.6 MB after, with the same BC lines.

### Side states at every delay entry, and refined pulse widths: runs V, W and X

Run V is `.ci/run` on a clean clone of commit 912b67f, with an empty HOME and session cache, on this
8-core machine, 2026-12-21. The release check of run W ran on cores 2 to 7 for most of it. It exited
0 after 26 min with SIGNOFF PASS (liberty 10 of 10, reference, logic 2 of 2, arcs 47 of 47, faults 4
of 4 in 262 s), 1,062 unit tests passed and none skipped, every gate passing and no table left out.
Run X is `.ci/run` on a clean clone of commit 0914668 (the same code, with the edfxtp_1 timeline of
D4 and two fixes to the tests) with `taskset -c 0,1`: exit 0 after 35 min, SIGNOFF PASS (faults 4 of
4 in 285 s), 1,063 unit tests passed and none skipped. Other work ran on cores 2 to 7 during part of
it, and its seconds of one core came out about twice run R's for the same transients (dfrtp_2's
constraint part 1,100 s for the 7,966 transients that took 541 s in run R), so its minutes are an
upper figure. The f5c3ec1 column is a `make libs` of that commit on this machine (two sessions a
step), whose library tests/unit/delay.test and pulse.test fail, and `signoff run
signoff/typical.toml --only arcs,reference` on it. signoff's sampled points do not reach the entries
that changed, so its figures are the same in both.

| figure | run V | f5c3ec1 |
|---|---|---|
| kit_median_error_typical_plain_pct (bound 25%) | 17.8% | 18.0% |
| worst delay error at signoff's sampled points, dfrtp_2 | 0.88% (2.1 ps, CLK->Q cell_rise between grid points) | the same |
| worst delay error at signoff's sampled points, dlxtn_1 | 1.59% (9.3 ps, D->Q cell_fall between grid points) | the same |
| worst slew error at signoff's sampled points, dfrtp_2 | 2.32% (3.9 ps, RESET_B->Q fall_transition between grid points) | the same |
| worst slew error at signoff's sampled points, dlxtn_1 | 0.46% (0.1 ps, GATE_N->Q fall_transition between grid points) | the same |
| worst error at every cell centre of the final index, each delay arc | dfrtp_2 RESET_B->Q 4.97% (fall_transition, 69.44 ps interpolated against 73.08 ps), CLK->Q 1.95% (cell_fall); dlxtn_1 D->Q 1.61%, GATE_N->Q 1.51% (cell_fall) | RESET_B->Q 4.99% in its one side state |
| dfrtp_2 RESET_B->Q fall_transition at (0.01 ns, 0.0373 pF) | 104.74 ps (CLK high) | 97.26 ps (CLK low) |
| delay part, seconds of one core and transients, dfrtp_2 | 105.6 s, 425 (RESET_B->Q in 4 side states) | 49.9 s, 174 |
| delay part, seconds of one core and transients, dlxtn_1 | 27.8 s, 170 (tables unchanged) | 31.9 s, 170 |
| min_pulse_width index_1, dfrtp_2 (ps) | CLK high 10, 55, 100, 400, 1500; CLK low 10, 55, 77.5, 100, 400, 1500; RESET_B low 10, 100, 175, 250, 400, 1500 | 10, 100, 400, 1500 each |
| min_pulse_width index_1, dlxtn_1 (ps) | GATE_N low 10, 100, 400, 1500 (no point added) | the same |
| dfrtp_2 CLK min_pulse_width at 0.03 ns, written against a fresh bisection | high 90.09 ps against 88.32 ps, low 130.08 ps against 128.08 ps | high 106.12 ps, low 135.87 ps |
| pulse part, seconds of one core and transients | dfrtp_2 72.9 s, 413; dlxtn_1 10.6 s, 94 | 24.3 s, 138; 6.8 s, 50 |

Every centre of every min_pulse_width table now lies within 0.8 of max(5%, 2 ps), the worst
dfrtp_2's CLK low at 88.75 ps (0.66 of the limit).

Run W is `bin/release-check` on a clean clone of commit 0914668, `taskset -c 2-7`, empty HOME,
2026-12-21. Its session cache was copied from a release check of 912b67f that we stopped when
edfxtp_1's constraint part failed (doc/design_review.rst, D4), so the parts that check had finished
were read from the cache and their seconds of one core are not comparable. The build, signoff
(SIGNOFF PASS: liberty 22 of 22, reference, logic 7 of 7, arcs 153 of 153), the paths, mapping and
round-trip gates and the comparison with signoff/pending passed, and no table was left out. The kit
median of the six cells is 19.5%. The constraints gate failed on one table, which f5c3ec1 gives the
same (sdfrtp_1's constraint part built from that commit has the same tables): sdfrtp_1 hold_rising
rise_constraint of D at related 32.5 ps and constrained 32.5 ps, 2.30 ps of 2.23 ps allowed (-46.95
ps written, -44.65 ps direct), so no release may be cut from it (D5). The delay parts of the four
release cells were also built alone from the working tree of 912b67f and from f5c3ec1 (two sessions
a step), to compare the tables:

| cell | side states (arc) | largest change of an entry | delay part, seconds of one core (f5c3ec1) | worst errors at signoff's sampled points, delay and slew (run W) |
|---|---|---|---|---|
| sdfrtp_1 | 6 (CLK->Q), 16 (RESET_B->Q) | RESET_B->Q fall_transition +12.8% (137.26 ps against 121.67 ps at 1.5 ns and 25.6 fF, SCE 1 and CLK high) | 634 s (83 s) | 0.91% (1.9 ps, CLK->Q fall between), 1.71% (1.5 ps, RESET_B->Q fall between) |
| dfsbp_1 | 4 (SET_B->Q and Q_N) | SET_B->Q_N fall_transition +101% (57.92 ps against 28.88 ps at 1.5 ns and 0.5 fF, CLK low), SET_B->Q cell_rise +8.4% (810.9 ps against 748.3 ps, the same point) | 258 s (136 s) | 1.30% (3.5 ps, CLK->Q_N rise between), 0.82% (0.1 ps, CLK->Q fall between) |
| edfxtp_1 | 1 | none | 37 s (38 s) | 0.36% (2.6 ps, CLK->Q fall between), 0.33% (1.7 ps, CLK->Q fall between) |
| dlclkp_4 | 1 | none | 19 s (16 s) | 3.03% (10.0 ps, CLK->GCLK rise between), 0.89% (1.0 ps, CLK->GCLK rise between) |

dfrtp_2 and dlxtn_1 in run W give signoff's figures of run V. Each release cell's pulse part now
adds up to 3 index points a table (sdfrtp_1 CLK high ends on 7), and no table is left out.

### Delay cells split on a bend across the cell: runs Z and AA

Run Z is `.ci/run` on a clean clone of commit a5caf8c with `taskset -c 0,1`, an empty HOME and
session cache, 2026-12-21, while other work ran on cores 2 to 7. It exited 0 after 20 min with
SIGNOFF PASS (liberty 10 of 10, reference, logic 2 of 2, arcs 47 of 47, faults 4 of 4 in 188 s),
1,073 unit tests passed and none skipped, every gate passing and no table left out. The bace318
column is a `make -j8 libs` of that commit on this machine, whose delay tables are run V's, so its
signoff figures are run V's. Shares are of max(5%, 2 ps).

| figure | run Z | bace318 |
|---|---|---|
| kit_median_error_typical_plain_pct (bound 25%) | 16.9% | 17.8% (run V) |
| dfrtp_2 RESET_B->Q fall_transition at (1.1 ns, 7.5 fF) with CLK low, written against 71.95 ps direct (tests/unit/delay.test) | 71.35 ps (0.8%) | 68.34 ps (5.02%, a miss) |
| dfrtp_2 RESET_B->Q index | 9 x 9 (index_1 adds 1.075 and 1.288 ns, index_2 8.51 and 73.5 fF) | 7 x 7 |
| worst cell centre of each delay arc | dfrtp_2 RESET_B->Q 2.71% (fall_transition, share 0.54), CLK->Q 1.95% (cell_fall, 0.39); dlxtn_1 D->Q 1.61% (0.32), GATE_N->Q 1.51% (0.30) | RESET_B->Q 4.97% (0.995), the others the same |
| greatest bend_ratio left | RESET_B->Q 0.59, CLK->Q 0.41, D->Q 0.46, GATE_N->Q 0.37 | RESET_B->Q 1.18 in the cell of the miss |
| worst delay error at signoff's sampled points | dfrtp_2 0.91% (2.2 ps, CLK->Q cell_rise between grid points), dlxtn_1 1.59% (9.3 ps, D->Q cell_fall between) | 0.88% and 1.59% (run V) |
| worst slew error at signoff's sampled points | dfrtp_2 0.41% (0.7 ps, CLK->Q fall_transition between), dlxtn_1 0.47% (0.1 ps, GATE_N->Q fall_transition between) | dfrtp_2 2.32% (3.9 ps, RESET_B->Q fall_transition between), dlxtn_1 0.46% (run V) |
| delay part, seconds of one core and transients | dfrtp_2 117.8 s, 761; dlxtn_1 19.8 s, 170 | 105.6 s, 425; 27.8 s, 170 (run V) |

A probe outside the tests (a script that is not kept) ran 8 points inside each of the four cells
with the greatest bend_ratio of every delay arc, at a quarter, half and three quarters of each axis
with the centre left out, in every side state, and compared them with the library of run Z and with
the release cells' delay parts below. The worst was 0.59 of the bound on dfrtp_2 (RESET_B->Q
fall_transition at 0.374 ns and 9.55 fF, 2.96%), 0.32 on dlxtn_1 and 0.56 on the release cells
(dfsbp_1 SET_B->Q_N fall_transition at 1.394 ns and 13.38 fF, 2.82%). The delay parts of the four
release cells were built alone from a5caf8c and from bace318, two sessions a step on cores 2 to 7
while run Z ran, so their seconds compare with each other only roughly.

| cell | arc that gains points | worst centre share, a5caf8c (bace318) | greatest bend_ratio left | transients, a5caf8c (bace318) | seconds of one core, a5caf8c (bace318) |
|---|---|---|---|---|---|
| sdfrtp_1 | RESET_B->Q, 1 a side | 0.48 (0.66) | 0.62 | 2,494 (1,870) | 563 s (468 s) |
| dfsbp_1 | SET_B->Q_N, 2 a side | 0.51 (0.88) | 0.66 | 1,186 (850) | 249 s (206 s) |
| dlclkp_4 | CLK->GCLK, 1 a side | 0.48 (0.69) | 0.55 | 124 (85) | 14 s (12 s) |
| edfxtp_1 | none | 0.45 (0.45) | 0.46 | 85 (85) | 27 s (33 s) |

Run AA is `bin/release-check` on a clean clone of commit a5caf8c, empty HOME, 2026-12-21, on cores
2 to 7 and on all eight once run Z had ended. Its session cache held the four delay parts above, so
those steps were read from it. It took 18 min. The build, signoff (SIGNOFF PASS: liberty 22 of 22,
reference, logic 7 of 7, arcs 153 of 153), the paths, mapping and round-trip gates and the
comparison with signoff/pending passed, and no table was left out. The kit median of the six cells
is 18.5%. The constraints gate failed on the table of D5 with the figure of run W (sdfrtp_1
hold_rising rise_constraint of D at 32.5 ps and 32.5 ps, 2.30 ps of 2.23 ps allowed), so no release
may be cut from it. signoff's worst errors at its sampled points on the release cells:

| cell | worst delay error | worst slew error |
|---|---|---|
| sdfrtp_1 | 1.07% (1.9 ps, RESET_B->Q fall between grid points) | 3.95% (1.8 ps, RESET_B->Q fall between, at 87.8 ps and 6.57 fF) |
| dfsbp_1 | 1.30% (3.5 ps, CLK->Q_N rise between) | 0.85% (0.1 ps, CLK->Q fall between) |
| dlclkp_4 | 1.07% (2.9 ps, CLK->GCLK rise between) | 0.53% (0.3 ps, CLK->GCLK rise between) |
| edfxtp_1 | 0.36% (2.7 ps, CLK->Q fall between) | 0.32% (1.6 ps, CLK->Q fall between) |

At sdfrtp_1's slew point signoff's ngspice gives 46.34 to 46.35 ps, near our own run of the point
with CLK high (46.23 to 46.28 ps over 8 side states). The table takes the slower states with CLK
low (48.94 to 49.00 ps), and 49.00 ps is 1.66% from the 48.18 ps written.

### The six cells: the release check

Run F is `bin/release-check` on a clean clone of commit dc1ede5 on this 8-core machine, empty
HOME, empty session cache, 2026-12-20. It built spec/release.spec (`make -j8 SPEC=release`, eight
ngspice sessions a step), ran `signoff run signoff/release.toml` and the own gates on
build/release, and compared build/release/misses.txt with signoff/pending. Every step passed, and
its last line was "RELEASE MAY NOT BE CUT: signoff/pending holds 12 row(s)", as it must be while
the statistical corners and the other open rows stand there. Seconds of one core are the
`cpu_seconds` of each cell's four `bicorner sim` steps. Delay and slew errors are signoff's at its
sampled points, to the nearest end of a side-state range as in run E.

| figure | value |
|---|---|
| signoff/release.toml | SIGNOFF PASS (liberty 22 of 22, reference, logic 7 of 7, arcs 153 of 153) |
| kit_median_error_typical_plain_pct, six cells | 20.1% (bound 25%) |
| median constraint gap to the kit's tt tables (signoff note, not judged) | 36.7% |
| `make -j8 SPEC=release`, wall | 31 min (the constraint steps of edfxtp_1 and sdfrtp_1 refine arc after arc and end last) |
| seconds of one core, all six cells | 12,080 s |
| constraints gate on build/release | pass, 42 tables at 3 points each (126 direct bisections, 2,767 transients); worst dlxtn_1 setup_rising rise_constraint, 4.95 ps of 6.22 ps; sdfrtp_1 recovery_rising rise_constraint 0.79 ps of 4.30 ps |
| tables left out | none |
| paths gate | pass; chain worst 0.29% (ff1/Q rise), gated clock worst 1.80% (dfsbp_1 Q rise) |
| mapping gate | pass; mapping_small.v uses dfrtp_2 and dlxtn_1, mapping_release.v uses dfrtp_2, dfsbp_1, dlclkp_4, dlxtn_1 and edfxtp_1; sdfrtp_1 reported as not usable |
| round trip | build/release/lib/typical.lib byte-stable (101,214 bytes) |
| whole release check | 44 min (the constraints gate ran one session at a time in this run, 12 min; the check now gives the gates the machine's cores) |

| cell | seconds of one core (constraints, delays, pulse widths, capacitance) | constraint transients / converged ends | constraint tables (index_1 x index_2) | worst delay error at signoff's sampled points | worst slew error at signoff's sampled points |
|---|---|---|---|---|---|
| dfrtp_2 | 1,477 (1,386, 63, 26, 2) | 8,037 / 811 (9.9) | 7x6 10x6 8x8 10x8 12x9 5x5 | 0.91% (2.2 ps, CLK->Q rise between) | 2.33% (3.9 ps, RESET_B->Q fall between) |
| dlxtn_1 | 278 (246, 28, 3, 1) | 2,803 / 224 (12.5) | 5x6 5x4 6x6 5x4 | 1.59% (9.3 ps, D->Q fall between) | 0.47% (0.1 ps, GATE_N->Q fall between) |
| sdfrtp_1 | 3,933 (3,795, 96, 37, 5) | 15,247 / 1,261 (12.1) | fourteen tables, 4x4 to 12x8 (recovery) | 0.93% (2.0 ps, CLK->Q fall between) | 1.75% (1.6 ps, RESET_B->Q fall between) |
| edfxtp_1 | 4,119 (4,056, 32, 28, 2) | 14,378 / 1,197 (12.0) | eight tables, 5x6 to 8x9 | 0.36% (2.7 ps, CLK->Q fall between) | 0.32% (1.6 ps, CLK->Q fall between) |
| dfsbp_1 | 1,856 (1,643, 170, 41, 3) | 7,148 / 696 (10.3) | 8x8 10x6 8x8 8x7 6x7 6x6 | 1.30% (3.5 ps, CLK->Q_N rise between) | 0.85% (0.1 ps, CLK->Q fall between) |
| dlclkp_4 | 416 (403, 12, 1, 1) | 3,493 / 304 (11.5) | 7x5 7x4 6x6 7x5 | 3.02% (10.0 ps, CLK->GCLK rise between) | 0.91% (1.0 ps, CLK->GCLK rise between) |

sdfrtp_1's recovery table, which missed the constraints gate in run C (8.5 ps of 6.8 ps with two
index points a side), now ends on 12 x 8 and passes. signoff's worst delay and slew errors of
the four cells are run C's to the digits printed there. The first build of the six cells with the
per-table refinement stopped on dlclkp_4 and found two faults of that refinement that no CI cell
reaches (doc/design_review.rst, V1 and V2).

Run C, at commit 0b9e0d4 (2026-12-19, before the per-table refinement), built the six cells with
constraint grids shared by an arc's tables and at most 2 added index points a side. It passed
signoff with the same kit median of 20.1%, and missed the constraints gate on sdfrtp_1's recovery
table. Its constraint transients were sdfrtp_1 17,206, edfxtp_1 10,868, dfsbp_1 4,192 and
dlclkp_4 2,660, on smaller tables.
