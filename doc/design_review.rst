Design review: failing cases and what covers them
=================================================

Each row is a case in which the design failed or could fail, found by a review of the plan or of
a build. It gives the severity, the fix (or the reason for none) and the test or run that covers
it. "Not built yet" names the part that will build the fix; such parts stand on signoff/pending.

Severity: *high* means a wrong number could reach a written library or a sign-off could pass on
one; *medium* means a build fails or costs far more than planned; *low* means a report or a
figure is misleading while the library stays right.

First review of the plan (R1 to R12)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A relaxed skew fixed at 2 ns breaks the 1.5 ns column (overlapping ramps) and the slow
       ends, so the reference itself is pushed out.
     - high
     - ``constraint::relaxed``: both full ramps plus twice the reference delay, at least 2 ns; the
       reference is taken again at 1.5 x relaxed and must agree within 0.5%.
     - Every constraint session (``BC .../ref flat=``, status ``unflat`` past 0.5%); the 1.5 ns
       column is in every constraint table of build/ci/lib/typical.lib; overlapping ramps fail in
       tests/unit/deck.test (``deck::pwl``) and tests/unit/libwrite.test.
   * - R2
     - One unbracketed or unconverged bisection voided the whole session and lost the cell.
     - high
     - One status line per arc; the loop goes on; a table with an entry short of a value is left
       out and listed.
     - tests/unit/libwrite.test (``cell_fragment`` with an unbracketed entry),
       tests/unit/bench.test (``bench-bisect-4``, ``-5``, ``-10``, ``-11``); CI compares
       build/ci/misses.txt with signoff/pending (``bicorner pending``).
   * - R3
     - The model header left MC_PR_SWITCH at 0 under the statistical product, so x moved nothing.
     - high
     - The whole product is replaced by ``x_NAME*a/s``.
     - tests/unit/deck.test: x = e_polycd moves sw_polycd by 1.5 nm through a probe resistor;
       x = 0 gives the kit's tt delay (``deck-header-*``). Monte Carlo header: two samples draw
       different values; 200 draws of sw_polycd with the CI spec's seed, each over the vars
       reader's std, have mean and standard deviation within three sampling errors of 0 and 1
       (``deck-mc-1``), and the first two equal decks of one sample each (``deck-mc-2``).
   * - R4
     - Constraint tables were named by the captured value, and only one side state was run.
     - high
     - ``delay::table_map`` names a table by the constrained pin's own edge; select and enable
       pins run both side states and the larger setup and hold are written.
     - tests/unit/libwrite.test; tests/unit/cells.test (``cells-r4-1``, ``cells-r4-2``).
   * - R5
     - The report's ratio against the shipped tables holds the wiring capacitance that plain
       netlists lack.
     - low
     - Headline ratio against the kit's ss and ff device models on the same bench.
     - Not built yet (kit_corner_comparison and report steps).
   * - R6
     - ``abc -liberty`` on a library of sequential cells only has no gate and stops.
     - medium
     - dfflibmap with the written library, abc with the kit's library.
     - The mapping gate (tcl/gates/mapping.tcl, tests/unit/mapping.test).
   * - R7
     - K = 1, or a cluster that holds both extremes of one performance, makes alpha unreachable.
     - high
     - Such merges are at infinite distance; an unreachable alpha counts as a jump; ranges are
       floored at 2 ps; a degenerate objective is reported and not solved; an interior
       stationary point is a note; the hard case is solved and named.
     - tests/unit/corner.test: ``corner-cluster-5`` (the min and max of one performance never
       merge), ``corner-cluster-1`` (three extremes of different performances merge to K = 1),
       ``corner-scales-1`` (the 2 ps floor on a flat performance), ``corner-rep-5`` and ``-6``
       (degenerate objective), ``corner-sphere-5`` to ``-8`` (hard cases), ``corner-sphere-10``
       and ``-11`` (interior note), ``corner-choose-3`` (an unreachable alpha is a jump).
   * - R8
     - K is chosen at run time against a static sign-off corner list.
     - medium
     - K capped by the spec (``corners -cap``: CI 2); names ENV_zZ_cI ordered by the lowest
       extreme index a corner holds; signoff/corners.toml generated and compared in CI.
     - tests/unit/cornerstep.test ``cornerstep-corners-1`` (names and order), corner.test
       ``corner-choose-*``. signoff/corners.toml: not built yet (Liberty at the corners; pending row
       ``bicorner:open:step/corner_liberty``).
   * - R9
     - A spec switch or a kit file changed in place was served stale results.
     - high
     - build/SPEC/ paths with the spec.sha stamp; the cache key hashes every included file.
     - tests/unit/session.test (a changed included file changes the key). tests/unit/method.test
       ``method-remake-1``: make builds a spec's screening and fits in its own build folder, a
       second spec makes its own, a second make with the same spec makes nothing, and a changed
       spec text remakes them. That test found the stamp never remade after the first build (the
       empty ``.SECONDARY`` made the stamp's FORCE prerequisite count as up to date); FORCE is
       now phony.
   * - R10
     - Faults built in a copy missed the cache and ran past the fault limit.
     - medium
     - ``sim`` and ``write`` are separate steps; the key replaces the project root by a token.
     - tests/unit/session.test (one deck under two roots gives one key); signoff's fault stage in CI.
   * - R11
     - CI time was never added up.
     - medium
     - The CI time on 2 cores is measured and written into README's results.
     - README, "Results".
   * - R12
     - Monte Carlo of six cells in one deck is too dear.
     - medium
     - One bench instance per performance, all bisections in lockstep.
     - Not built yet (mc step).

Second review (cases read from the plan)
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The cells and corners of the release spec are never signed off, since CI signs off the CI
       spec only.
     - high
     - A release sign-off configuration, its SIGNOFF PASS, the own gates on build/release and its
       misses on the list before a release is cut.
     - ``bin/release-check`` (README): ``make SPEC=release``, ``signoff run
       signoff/release.toml``, the constraints, paths, mapping and round-trip gates on
       build/release, and ``bicorner pending`` on the release spec's rows; its last line allows a
       release only when all pass and signoff/pending is empty (tests/unit/release.test,
       ``release-verdict-1`` to ``-5``). signoff/release.toml is generated from the release spec
       and ``make check`` fails when the committed file differs (``release-config-2``).
   * - S2
     - The held-out gate passes a surface whose slope is reversed, because max(5%, 2 ps) of the
       value does not see the change with process.
     - high
     - A second bound: the worst held-out error at most a fraction of the performance's simulated
       range over the design points, floored at the bisection tolerance.
     - tests/unit/rsm.test: a setup end moving from 98 to 102 ps across the ball, fitted with a
       reversed slope and with a flat surface, passes the first bound and misses the second; a
       surface 0.49 ps off passes both, 0.51 ps misses the second alone, and each bound has a case
       just past it. tests/unit/method.test ``method-gate-2`` and ``-3``: the gate step fails on
       the reversed and the flat surface. Run J: the gate on the CI sample (README).
   * - S3
     - A relaxed corner falls short of a covered worst case, because the least alpha per
       performance assumes monotonic surfaces.
     - high
     - The least alpha at which all members are at or past their extremes together, and a gate
       that simulates each member at x_asc against its simulated extreme.
     - tests/unit/corner.test ``corner-alpha-1`` (review case 3: 100 + 100 alpha - 45 alpha^2 ps
       against a maximum of 155.4 ps gives alpha = 1.05232, not the far root), ``corner-alpha-6``
       (members past together); the cover gate in ``make check`` (``bicorner gate-cover``), with the
       planted faults ``cluster_sign`` and ``relaxation_vector`` in signoff/typical.toml.
   * - S4
     - The cap on K forces a corner with no relaxation factor.
     - medium
     - The cap never selects a K whose alpha is unreachable; the smallest K with a reachable alpha
       is built and the report says the cap was exceeded.
     - tests/unit/corner.test ``corner-case4-1`` to ``-5`` (review case 4: five linear
       performances in two variables; with cap 2 the unreachable K = 3 and 2 are passed over and
       K = 4 is built with the cap exceeded), ``corner-choose-5``. The fast environment of the
       CI sample does this (README).

Review of the constraint tables (2026-12-20)
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - dfrtp_2's setup_rising rise_constraint, interpolated at related 71.25 ps and constrained
       40.6 ps, gave 39.6 ps against 35.0 ps from a fresh bisection (12.5%, 4.4 ps). The build's
       own centre checks showed it and the same rule was broken on six cells of the release
       build, yet every table was written with no miss listed. The constraints gate looked at one
       slew pair, far from the small slews where clocks sit.
     - high
     - Each constraint table refines on its own index from a starting index that is denser at
       small slews (0.01, 0.1, 0.4, 1.5 ns); a cell is split where its centre passes 0.8 of the
       bound; every cell centre of every written table is compared with a fresh bisection, and a
       table whose worst centre still misses max(5%, 2 ps) is left out of the library and listed
       with its error (``libwrite::centre_miss``). The constraints gate checks every table at
       three points of its own final index.
     - tests/unit/libwrite.test (``libwrite-centre-1`` to ``-5``: just inside is written, just
       past is left out and listed, unequal errors in both orders, a centre without a value);
       tests/unit/refine.test; tests/unit/constraints_gate.test; the constraints gate in ``make check``.
   * - C2
     - dfrtp_2's constraint part cost 8,364 transients and about 1,100 s of one core at one
       corner, which the statistical corners multiply by four in CI and by up to nine for the
       release.
     - medium
     - Per-table refinement, so a table refines without simulating its neighbours; brackets
       around each table's prediction (bilinear plus the bend of the neighbouring index points),
       moved outward by doubling when they do not bracket; a reference delay expected from the
       starting grid instead of a reference session at each new pair; transient windows that end
       a settling time after each trial's last edge.
     - README's results (transients per converged end, seconds of one core per cell and part);
       tests/unit/bench.test (``bench-bisect-8`` to ``-11``), tests/unit/refine.test. Not met:
       the tables that now meet the bound at every centre cost dfrtp_2 1,252 s of one core at 9.9
       transients a converged end (README run E), against 400 s and 8; pending row
       ``bicorner:open:budget/constraint_cost``.
   * - R13
     - The centre checks ran at production settings and the gate at fine ones, so a centre could
       be written and then fail a gate that can never be listed; the centre does not bound a
       curved cell; a fixed gate pair becomes a grid point once its table gains that index point.
     - high
     - The production settings are checked against a fine reference (largest step 1 ps, reltol
       1e-5) on a fixed short list of ends and delays; the centre checks and the gate run at the
       production settings; the gate's points lie on each table's own final index (the quarter
       point of its first cell, the centre of a middle cell, the three-quarter point of its last
       cell), never on an index point.
     - ``bicorner check-settings`` in ``make check`` (tests/unit/settings.test); the gate's
       points in tests/unit/constraints_gate.test. Seen in a build of this issue: with cells split only past
       the bound, dlxtn_1's setup_rising fall_constraint passed its centre check (0.98 of the
       bound) while the gate's quarter point of the same cell missed (4.73 ps of 4.08 ps); cells
       are now split past 0.8 of the bound (``constraint::split_share``).
   * - R13b
     - At reltol 1e-4 the constraint ends wandered from one slew to the next and lay up to 2.4 ps
       from the fine reference (README's settings table), so no refinement could interpolate a
       table to 2 ps.
     - high
     - Constraint sessions run at reltol 1e-5 with a largest step of 200 ps; the settings check
       holds every listed end within 0.5 ps of the fine reference.
     - ``bicorner check-settings`` in ``make check``; README's settings table.
   * - R14
     - A gate at fine settings costs about 25 production transients a point, which put CI at
       about 98 minutes.
     - medium
     - The gate runs at the production settings; the fine reference is a separate check on a
       short list; the kit ss/ff comparison runs with the report, outside CI.
     - The CI time on 2 cores in README's results.
   * - R16
     - One list for two runs: a table that only the release build leaves out must stand on
       signoff/pending before a release, but CI compared the list with its own misses and failed
       on the extra row.
     - medium
     - Miss rows carry the spec in their key (``bicorner:miss:SPEC/ENV/...``); CI and the release
       check each compare only their own spec's rows with their own build's misses; a miss row
       without a spec fails.
     - tests/unit/pending.test (``pending-spec-1``: a release row does not fail CI;
       ``pending-spec-2``: a CI miss missing from the list does; ``-3`` to ``-6``).
   * - R15
     - A fault build that stops before merge and the gate, or whose refinement compares the
       damaged netlist with itself, builds fine and is never caught.
     - high
     - The master-latch fault's build runs through merge and its command is the constraints
       gate, which simulates the kit's own netlist; setup-as-hold is caught by signoff's arcs.
     - signoff's fault stage in CI (signoff/typical.toml, ``[[fault]]``).

Review of the release build (2026-12-20)
----------------------------------------

The first build of the six cells under the per-table refinement (``make -j8 SPEC=release`` at
06c50a5) found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - dlclkp_4's enabling setup (GATE pulsing high before CLK): since the transient windows were
       trimmed, the clock edge's time is a control variable, and the check that the gated clock
       keeps its level named an undefined variable. Every trial failed, so every setup end landed
       on the relaxed skew (2000 ps at slews 10 ps / 10 ps).
     - high
     - The keep measurement takes the same delay time as the clock-to-output measurement.
     - tests/unit/bench.test (``bench-clock-gate-1``: the end converges below half the relaxed
       skew, and the deck names no undefined time).
   * - V2
     - A contour point that does not bracket was run again cold with no end to run, which wrote
       an empty session and stopped the cell's constraint step.
     - medium
     - Only constraint ends (setup, hold, recovery, removal) run again; a contour point stays as
       measured.
     - tests/unit/refine.test (``refine-retry-2``).

Screening and response surfaces (2026-12-20)
--------------------------------------------

The screen and fit steps on the CI sample at the slow and fast environments, and their tests,
found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - One performance session runs every constraint arc of a cell. Without more, an arc's block
       would start from the input levels the previous arc left (dfrtp_2's removal block after the
       D blocks), since ``tran`` takes its operating point from the sources as they stand.
     - high
     - Each arc's block first sets every input source to that arc's own static levels.
     - tests/unit/method.test ``method-perf-1``: dfrtp_2's six ends at the typical environment
       in one session equal the sim step's bench (one arc a session, same relaxed skew) within
       twice the bisection tolerance.
   * - M2
     - With one centre point, every other point of a spherical central composite design lies on
       the sphere, so the centre's row has leverage 1: its residual is always zero and any error
       of the centre's value goes into the constant term unseen by the fit's residuals.
     - medium
     - None in the design, which is the method's own. The held-out points, drawn inside the ball,
       see a shifted constant term, and the gate fails a surface it moves past either bound.
     - tests/unit/rsm.test (the noise case at the centre); the held-out gate in CI.
   * - M3
     - A Monte Carlo loop that draws sample k by ``setseed`` and ``mc_source`` in one session
       draws the same values every time: ``$&`` prints the seed with six digits (20261220 becomes
       2.02612E+07), and ``mc_source`` reads the header's ``.options seed`` again, which resets
       the generator.
     - medium
     - The loop's seeds are written by Tcl (``deck::sample_seed``), and its deck carries the kit's
       header without the seed option; the product's header keeps one seed a deck.
     - tests/unit/deck.test ``deck-mc-1`` (the printed seeds are base + k) and ``deck-mc-2``
       (the loop's first two samples equal decks of one sample each).

Worst-case corners (2026-12-20)
-------------------------------

The corners step and the cover gate on the CI sample at the slow and fast environments, and the
plan's R17, gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - At z = 3 and alpha = 1.3 a corner lies at radius 3.9, while every design and held-out
       point lies within 3, so alpha and K are read from the surfaces where nothing was checked.
     - high
     - The cover gate first draws the spec's count of points (``corners -shell_points 6``) on
       shells between z and the largest corner radius, simulates them, and judges every surface
       in use with the fit's two bounds; then it simulates each corner's members at the corner
       against their own extremes.
     - tests/unit/cornerstep.test ``cornerstep-judge-3`` (a shell miss fails the gate); the gate
       in ``make check`` (the slow corners reach radius 4.29 in run K, README).
   * - W1
     - At a corner the binding member is predicted exactly at its extreme, so its simulated margin
       is the surface's error at the corner less its error at the extreme. With both values
       bisected to 0.25 ps on grids set by their brackets, a reported margin of -0.25 ps (the
       gate's limit, seen on two fast corners) stood for a true shortfall anywhere up to 0.5 ps.
     - medium
     - The cover gate's sessions bisect to a quarter of the spec's tolerance, so a margin is known
       to 0.0625 ps and the limit of one tolerance means what it says (run K: worst margin
       -0.12 ps). No guard band is added to alpha, which stays the least alpha the method states;
       a surface error past the tolerance at a corner therefore fails CI, with no step that moves
       the corner.
     - tests/unit/cornerstep.test ``cornerstep-judge-1`` (-0.25 ps passes, -0.26 ps fails); the
       gate's lines in CI.
   * - W2
     - With the cluster objective's signs swapped, no count of corners has a reachable alpha. The
       corners step then writes no corner rather than stopping, so that the gate can run and say
       why.
     - low
     - The gate fails with ``cover: no corner to judge: MISSED``.
     - tests/unit/cornerstep.test ``cornerstep-judge-3``; the ``cluster_sign`` fault in
       signoff/typical.toml.
   * - Q1
     - The held-out points are random draws, and the six shell points leave a 141 degree sector
       empty at slow; slow_z3_c1 lies in it at radius 4.29. The screening points at radius 4.24
       were simulated but never compared with a surface, and at fast two surfaces miss the second
       bound there (dfrtp_2 setup_rising and hold_rising fall_constraint, 1.36 and 1.44 ps against
       0.78 and 0.66 ps), though those points lie beyond the fast corners' radius of 3.36.
     - high
     - Besides the shell draws, the cover gate judges with the fit's bounds every performance of
       every cell simulated at each corner point, and the screening points between z and the
       largest corner radius (at slow, all four), at no extra simulation. The held-out draws stay
       random, as the method asks.
     - The gate's ``shells:`` lines in CI (run K: 12 points a surface at slow, 10 at fast).
   * - Q2
     - A shell point beyond z that a surface misses fails CI outright: the surface has already
       shaped the corners, and nothing recomputes them without it, so it cannot be left out and
       listed as a held-out miss is.
     - medium
     - None yet. The shells reach the chosen corners' radius, which is only known after the
       corners step. A spec limit on alpha, with shells in the fit step out to that radius, would
       let such a surface be left out before the corners are sought.
     - Open; named in the closing note of the issue that built the corners.
   * - Q3
     - A cluster objective with a wrong sign goes unseen by the cover gate whenever some count
       stays reachable, since relaxation restores the cover from any direction. Swapping the
       signs for clusters of two or more members only leaves K = 20 corners, each a member's own
       extreme, and every cover margin passes.
     - medium
     - The corners step scores each representative with the members' surfaces directly (not
       through ``corner::objective``) and the cover gate fails a corner whose representative
       scores worse than one of its members' own extremes, which the sphere minimum never does.
     - tests/unit/cornerstep.test ``cornerstep-judge-4``, ``cornerstep-corners-1``.
   * - Q4
     - Corner folders of an earlier run stay in build/SPEC/corners when K falls or z changes.
     - low
     - The corners step deletes the environment's corner folders before it writes its own.
     - Read in ``cornerstep::step_corners``; no test.
   * - Q5
     - Screening keeps a variable above max(1 ps, 1% of the value), so a 467 ps removal end can
       drop a variable worth up to 4.67 ps, and main effects cannot see a pure quadratic or
       cross term. A dropped variable sits at 0 in every corner and extreme, so the cover gate
       never sees it; only the held-out points, drawn over every live variable, do.
     - medium
     - None on this kit: both live variables are kept at both environments. The rule is the plan's
       (1 ps or 1%); the held-out draws over all variables stay the check.
     - The screening tables in reports/bicorner.md.

Layout by stage (2026-12-21)
----------------------------

The sources were regrouped by stage (tcl/kit, sim, write, method, gates, release), with one
table of steps, shared helpers in tcl/util.tcl and one form of error message. A reviewer given
only the requirements and the plan, and the helpers who reworked each stage, gave the cases
below. The move was to change no deck and no library byte.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Comments in the deck templates, and ``*`` lines the Tcl writes into decks, are deck text.
       A comment pass over them, or a path rewrite of "tcl/bench.tcl" in decks/header.sp, changes
       every session's deck and cache key.
     - high
     - ``decks/*.sp`` and every string that enters a deck were left out of the comment pass and the
       path rewrite, so decks/header.sp and decks/path.sp went on naming tcl/bench.tcl and
       tcl/paths.tcl. They name the new files since the stored clock state changed every deck
       anyway (the paths deck's sha256 in tests/unit/paths.test ``paths-deck-4`` changed with it).
     - tests/same_decks.sh on both commits, compared by tests/compare_decks.sh (closing note).
   * - L2
     - The comparison of decks passes without comparing: with a filled session cache only the
       changed decks run, and test decks carry process ids, so either nothing or everything
       differs.
     - high
     - Each record starts from an empty cache, an ngspice wrapper records every session that
       runs (root, /tmp paths and test process ids replaced by tokens), and the build's decks are
       compared apart from the tests' decks, with their counts.
     - tests/compare_decks.sh prints the counts on both sides.
   * - L3
     - The comparison runs spec/ci.spec only, so a constant reached only by release cells (the
       10 ps side-pin edge of sdfrtp_1 and edfxtp_1, dlclkp_4's clock-gate branches) could change
       with nothing to catch it. ``4e-9 * 1e12`` is 4000.0000000000005, not 4000.
     - high
     - Each constant keeps the unit and the text of the literal it replaced (``side_edge
       10e-12``, ``settle_unknown 4000``, ``fallback_load 0.5e-15``). The constraint decks of all
       six release cells were compared before and after by a helper's script, byte-identical; that
       script is not kept, and no kept test compares the release spec's decks (open).
     - Open: no kept test. The CI sample's decks by L1's comparison.
   * - L4
     - Step procs moved out of steps.tcl called ``kit``, ``build_dir`` and ``cellsim::${part}_part``,
       which no longer resolved in their new namespaces, and ``cover::warm`` read ``warm_half``
       left in cornerstep's namespace. No unit test calls a step proc, so unit tests passed while
       sim, write, merge, check-settings and gate-cover failed.
     - medium
     - Calls name ``steps::kit`` and ``steps::build_dir``; the sim step maps each part to its proc
       in a dict; ``warm_half`` moved to cover's namespace.
     - tests/unit/steps.test (every proc of the table exists); every step runs in ``make check``
       and ``make``.
   * - L5
     - A missing ``.include`` read through ``util::read_file`` names only the missing file, not
       the file and line that asked for it.
     - medium
     - procvars catches at the include and raises ``FILE:LINE: PATH does not exist``.
     - tests/unit/procvars.test ``procvars-fail-2``, its expected message unchanged.
   * - L6
     - A message beginning with a cell named on the command line was taken for a file name and
       printed without its step; a message from deep in a session named no cell.
     - medium
     - ``steps::main`` prints ``FILE:LINE:`` and file messages as they are, puts ``STEP`` before
       a message beginning with one of the spec's cells, ``STEP CELL:`` before any other message
       of a step given a cell, and ``STEP:`` otherwise. release-verdict prints its line unchanged.
     - tests/unit/steps.test (each form).
   * - L7
     - The four fault patches named files that moved and context lines whose messages changed,
       and patch's default fuzz can land a hunk on a look-alike line.
     - medium
     - Remade last, against the new files with the same change, each checked with ``patch -p1
       -F0 --dry-run``.
     - signoff's fault stage in CI (closing note: faults caught).
   * - L8
     - ``kit::decimal``, ``kit::scaled`` and ``spec::si`` look like copies of the number check,
       but replacing them with ``util::number`` and a product changes values that enter decks
       (0.0017 * 1e-12 is 1.6999999999999998e-15, not 1.7e-15).
     - medium
     - They stay: each rounds a decimal once from its text. ``util::number`` only checks.
     - tests/unit/kit.test, tests/unit/spec.test.
   * - L9
     - An edit to a file under tcl/STAGE/ would remake no result if make's prerequisites named
       only ``tcl/*.tcl``; the example benches and their generator would remake every session.
     - medium
     - SOURCES is ``tcl/*.tcl tcl/*/*.tcl decks/*.sp`` without the example files; the kit and
       netlist rules also name tcl/util.tcl and tcl/steps.tcl.
     - No test (read in the Makefile).
   * - L10
     - The gates' session cache was ``build/cache`` written out, so ``BICORNER_CACHE`` moved the
       characteriser's cache and not the gates'.
     - low
     - The constraints and paths gates take ``steps::cache_dir``.
     - No test.
   * - L11
     - A process point written with a leading zero (``010``) passes ``util::number`` as 10.0,
       while the model header writes the text and ``expr`` reads it as octal 8.
     - low
     - None yet: the method writes every x itself as a Tcl double, never with a leading zero.
     - Open: no test.

Cost of the constraint tables and the trusted cache (2026-12-21)
----------------------------------------------------------------

A review of main at b2fda1d measured where the constraint tables' time goes and probed the
session cache with damaged entries; building the fixes found more. Figures are from run P
(README).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Every trial simulated the preamble's two clock edges again to store the opposite state:
       half of a dfrtp_2 trial's accepted time points (133 of 274) lay on them.
     - medium
     - Each setup/hold trial starts from node voltages recorded once from a clock pulse, as
       ``.ic`` on every internal node of the cell, switched by ``alterparam`` and ``reset``. On one
       dfrtp_2 session at (0.5 ns, 0.5 ns) of the working tree before 02e6a10: 298 accepted
       points a trial with the pulse, 169 from the stored state. In run P's settings check a
       production trial took 0.074 s against 0.113 s with the pulse (run R: 0.099 s and 0.159 s).
     - The settings check's clock-history table (every end on its list with the pulse and with
       the stored state, 0.5 ps); tests/unit/state.test.
   * - T2
     - A stored state that misses the floating nodes of the feedback stacks moves the ends:
       ``.nodeset`` on the latch nodes alone moved dfrtp_2's setup ends by up to 3.5 ps.
     - high
     - Every internal node of the subcircuit is recorded and set, not a chosen few.
     - tests/unit/state.test ``state-nodes-*``, ``state-dfrtp-*``; the settings check.
   * - T3
     - One recording an arc is not enough: a state recorded at 0.5 ns and used at 0.01 ns moved
       edfxtp_1's DE setup end by 14.1 ps, dfsbp_1's by 2.2 ps and dlclkp_4's by 0.97 ps; recorded
       at the start of the first data ramp, dfsbp_1 stayed 1.46 ps off, its node a_1028_413 still
       settling.
     - high
     - The state is recorded at the trial's own related slew (and constrained slew where that pin
       moves in the pulse), at the first whole ps after the pulse's last ramp, and the trial
       replays the same settling.
     - The settings check's clock-history comparison (dfrtp_2 and dlxtn_1 in CI); the release
       kinds compared on 80 ends at two slew pairs by a helper's script, within 0.243 ps (not
       kept as a test; open).
   * - T4
     - ngspice's ``reset`` drops every earlier ``alter``, so a trial after the state switch would
       run with the operating point's sources.
     - high
     - After each ``reset`` the block sets every input again, then the side pins, then the
       trial's own edges.
     - tests/unit/state.test ``state-reset-1``.
   * - T5
     - The latch and the clock gate had no clock history: against a close-and-reopen first,
       dlxtn_1's ends differed by up to 1.46 ps.
     - medium
     - Their recording starts from a pulse of GATE_N or CLK, the same history as the flip-flops.
     - The settings check's dlxtn_1 ends with both histories.
   * - T6
     - ngspice keeps every transient's plot, so a session's later transients cost more and its
       memory grows 0.31 MB a transient.
     - low
     - ``destroy all`` before every ``tran``, and ``.save`` of only the nodes the measurements
       read. One dfrtp_2 session of 120 transients, run alone: user time 10.4 s to 9.4 s, largest
       resident set 86.0 MB to 35.6 MB, the same BC lines (README, runs N and P).
     - Measured once with ``/usr/bin/time -v``; no test.
   * - T7
     - The starting grid's ends were bisected from cold brackets, about 16 transients each, 21% of
       dfrtp_2's transients.
     - medium
     - The reference-slew pair is measured first; the grid follows in waves outward from it,
       each end from a bracket around an estimate from its measured neighbours that moves
       outward when it does not bracket. Both ends are checked and the convergence check stays.
     - tests/unit/refine.test ``refine-estimate-*``, ``refine-waves-*``, ``refine-bracket-*``.
   * - T8
     - The refinement of one arc ran one session at a time, so the master-latch fault's rebuild
       used one of the cores it was given.
     - medium
     - Each arc, and each polarity's tables within it, run as tasks that share BICORNER_JOBS
       sessions; a task's decks do not depend on how tasks interleave.
     - tests/unit/cellsim.test ``cellsim-tasks-*``; the master-latch fault's rebuild took 429 s in
       run N, 107 s in run P and 175 s in run R.
   * - T9
     - A damaged cache entry was read as good: a value cut mid-number, an edited value, an entry
       copied under another key, a deleted contour line, a missing field; an empty entry folder
       was simulated again on every run and never refilled.
     - high
     - An entry records the sha256 of its deck text and of its bc.txt; its lines must be those
       its own deck prints, with every field and a number in each; a failing entry is named with
       its deck and log, simulated again and replaced. A value outside its own bracket is an
       error.
     - tests/unit/session.test ``session-entry-1`` to ``-16``.
   * - T10
     - ``bicorner write`` killed between its renames left a new library beside an old misses
       file, which make then passed on.
     - medium
     - The old library is removed first, the side files written, the library renamed into place
       last; a stop at any point leaves the old pair or no library.
     - tests/unit/libwrite.test ``libwrite-publish-1`` to ``-3`` (a stop injected at each file
       step in the test).
   * - T11
     - cover.json's ``lines`` on a pass was one string holding a brace-quoted Tcl list.
     - low
     - A list of lines on a pass as on a fail.
     - tests/unit/cornerstep.test ``cornerstep-cover-json-1``.
   * - T12
     - Settings that cost less were tried and missed the fine reference (trtol=3 by 0.56 ps, the
       default trtol by 0.97 ps); gear cost 37% more; KLU gained nothing.
     - medium
     - None taken: the saving comes from fewer time points a trial (T1) and fewer trials an end
       (T7), not from looser tolerances.
     - The settings check.
   * - R21
     - The CI budget counted the two cores twice and left out the settings check at the corners'
       environments, the Monte Carlo smoke run and the fault stage's rebuild.
     - medium
     - The budget is counted in seconds of one core divided over the two cores, and CI's minutes
       are measured on 2 cores with ``taskset -c 0,1``: run N 22.6 min, run P 11.6 min, run R
       18.5 min.
     - README's results, runs N and P.
   * - T13
     - Recovery and removal trials started from the operating point with the asynchronous pin
       asserted, not from the state a clock pulse leaves, and the settings check's "pulse" rows
       for them ran no pulse. After a CLK pulse with the pin asserted, dfrtp_2's recovery end at
       0.01 ns moved from -96.44 ps to -75.44 ps and its removal end at 0.5 ns from 406.48 ps to
       337.16 ps, so the recovery tables were optimistic by up to 21 ps.
     - high
     - Recovery and removal trials start from the state a clock pulse leaves with the pin held
       asserted, recorded like the setup and hold states, and also from the operating point with
       the pin asserted (T19); the settings check runs them with the real pulse.
     - The settings check's RESET_B rows (run R).
   * - T14
     - The settings check and the sim step computed the same recording and ran it in one shared
       run folder, so on a clean ``make -j2 check`` they could delete each other's logs.
     - medium
     - Each recording runs under the calling step's own run folder; the session cache shares the
       result between processes.
     - Read in ``constraint::state_job``; the clean ``make -j2 check`` of runs Q and R.
   * - T15
     - A cache entry missing every contour line of one polarity passed the entry check (a branch
       counts as run only if one of its lines was printed), and the contour then held fewer
       points with no status.
     - medium
     - A polarity whose setup and hold ends converged must carry every contour point, or the
       session fails naming it.
     - tests/unit/session.test ``session-entry-9b`` (every contour line of a polarity deleted);
       tests/unit/refine.test ``refine-contour-1`` to ``-3``.
   * - T16
     - The recording's key was hashed with tcllib's sha256 on every lookup, about 11% of the
       constraint part's CPU in run P.
     - low
     - Hashed with sha256sum, as the session key is.
     - No test (a cost).
   * - T17
     - The hand check of the setup bench took its initial state from the code under test.
     - low
     - Its plain decks run the pulse's clock edges themselves.
     - tests/unit/bench.test ``bench-hand-setup``.
   * - T18
     - The stored state is compared with the full pulse only for dfrtp_2 and dlxtn_1 at 0.01 ns
       and 0.5 ns in CI. dfsbp_1, edfxtp_1 (DE moves during the pulse), sdfrtp_1 SCE and
       dlclkp_4, and 1.5 ns slews, are compared nowhere that is kept.
     - low
     - Open. The release kinds were compared on 80 ends at two slew pairs outside the kept tests,
       within 0.243 ps.
     - Open: no kept check.
   * - T19
     - With recovery and removal taken from the clocked history alone (run Q), signoff's arcs
       check failed: dfrtp_2's removal table gave 263.8 ps at CLK 100 ps, RESET_B 400 ps, where
       the cell, started from the operating point, still failed at 277 ps. Both histories are
       real (a reset with the clock running, and with the clock stopped), and removal ends from
       the clocked history lay 48 to 116 ps below those from the operating point, while recovery
       ends lay up to 24 ps above.
     - high
     - A recovery or removal trial passes only when the cell passes from both states, so the
       bisection finds the more pessimistic end of the two. Setup and hold keep the one clocked
       history.
     - signoff's arcs check in run R; tests/unit/state.test ``state-dual-1`` to ``-5`` (one
       history failing, in both orders).

Side states, pulse widths and the README (2026-12-21)
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - One side state a delay arc, chosen at the grid's middle: dfrtp_2 RESET_B->Q with CLK high
       falls 104.7 ps, written 97.3 ps.
     - high
     - Every point runs every side state; each quantity takes its slowest.
     - tests/unit/delay.test; cellsim.test ``slowest``.
   * - D2
     - min_pulse_width tables held the spec's four points alone: dfrtp_2 CLK high at 0.03 ns
       interpolated 106.1 ps against 88.3 ps bisected.
     - high
     - Every interval's centre is bisected; misses past 0.8 of the bound add points.
     - tests/unit/pulse.test.
   * - D3
     - README left the setup and hold ends' pairing unsaid, and read signoff's sampled errors as
       whole-table worsts.
     - low
     - README says both.
     - No test (wording).
   * - D4
     - The release build stopped on edfxtp_1: DE, moving inside the clock pulse at 1.5 ns,
       ramped from -833 ps.
     - medium
     - The pulse starts late enough for that ramp to begin at the quiet start.
     - tests/unit/cells.test ``cells-window-4``; the release check.
   * - D5
     - The release check's constraints gate missed sdfrtp_1 hold_rising rise_constraint of D at
       (32.5 ps, 32.5 ps): 2.30 ps of 2.23 ps allowed, though its centres passed (run W).
     - high
     - Open. The release may not be cut until the table passes the gate.
     - The release check's constraints gate (README run W).
   * - D6
     - Cells split only on a centre miss: dfrtp_2 RESET_B->Q, CLK low, at (1.1 ns, 7.5 fF)
       wrote 68.34 ps, not 71.95 ps.
     - low
     - A cell splits when its centre's error, as an axis bend, passes 0.8 anywhere.
     - tests/unit/delay.test; cellsim.test ``bend``.
