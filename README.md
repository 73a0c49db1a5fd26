# bicorner

bicorner re-characterises sequential cells of sky130_fd_sc_hd in ngspice and writes Liberty that
OpenSTA and Yosys read. Its goal, by the method of "Application-Specific Worst Case Corners Using
Response Surfaces and Statistical Models" (section II), is application-specific worst-case process
corners from the kit's statistical models; this release builds the typical corner of two cells
(sky130_fd_sc_hd__dfrtp_2, sky130_fd_sc_hd__dlxtn_1). What is not built yet stands in
signoff/pending.

## Set-up on a fresh machine

    make          # the main job: build/ci/lib/typical.lib from spec/ci.spec
    make check    # the tests: unit tests, independent numpy/scipy checks, own gates

`.ci/run` installs what these use (Debian: tcl8.6, tcllib, make; PyPI: numpy, scipy, pytest),
runs `make check`, builds the library and signs it off.

## Tools the project needs

- Tcl 8.6 with tcllib (json, tcltest, sha256, fileutil).
- ngspice (45 here) and the sky130A kit under `$PDK_ROOT` (libs.tech/combined models, the
  sky130_fd_sc_hd Liberty, LEF and SPICE).
- OpenSTA (`sta`) and Yosys for the paths and mapping gates.
- `signoff`: the project's sign-off. Run it from the project root as
  `signoff run signoff/typical.toml`. Only a last line of `SIGNOFF PASS` is signed off.
- Python 3 with numpy and scipy, only as an independent check in tests/independent.

The statement names tcllib's math::linearalgebra for numerics; nothing in this release needs it yet.

## What it does

One step a process (`bin/bicorner STEP SPEC ...`), run by make; paths under `build/SPEC/`:

| step | output |
|---|---|
| kit | `typical/kit.json`: the kit Liberty header of the environment, cells' pins, functions, ff/latch groups, LEF area, delay index values |
| netlist | `netlists/CELL.spice`: the cell's subcircuit from the kit's SPICE |
| sim | `sim/typical/CELL.PART.json`, PART constraint, pulse, delay, cap: one ngspice session per arc group, bisections inside `.control` |
| write | `sim/typical/CELL.json` (all parts, contours included) and `lib/typical/CELL.lib`, `CELL.misses`; no simulation |
| merge | `lib/typical.lib`, `lib/typical.misses`; `misses.txt` |

Benches (decks/): constraint ends by bisection to 0.25 ps on a pulse of the constrained pin, pass
criterion a 10% push-out of the reference delay (flip-flop: clock to output; latch setup: data to
output; latch hold and removal: output holds within 10% of VDD); a constraint is named by the
constrained pin's own edge; relaxed skew per slew pair (both full ramps plus twice the reference
delay, at least 2 ns) with a flatness check at 1.5 times relaxed; delay and transition tables on
the kit's 7 x 7 index, checked between points against a fresh run (bilinear, 5% or 2 ps) and given
more index points where they miss; min_pulse_width by bisection (a width no larger than the input's
full-swing ramp is written as the ramp's width); pin capacitance as charge over swing.

Liberty carries no power groups (internal_power, leakage_power) in this release.

Sessions are cached under `build/cache/KEY`, KEY the sha256 of the deck text (project root
replaced by a token), every file it includes (kit files too), the `.spiceinit` and the ngspice
version.

## Results

Figures from the runs named; see reports/ when they exist.
