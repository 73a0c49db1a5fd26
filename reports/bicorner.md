# bicorner report

bicorner re-characterises sequential cells of sky130_fd_sc_hd in ngspice, writes Liberty for them, and looks for application-specific worst-case process corners in the kit's statistical models. This report covers the spec ci (cells dfrtp_2, dlxtn_1). It holds the process variables, their screening, the response surfaces fitted over them and the worst-case corners found on those surfaces. Liberty at the corners, its comparison with the kit's ss and ff models and tables, and the Monte Carlo comparison are not in it yet.

## Process variables, screening and response surfaces

This section reads the build of run K (.ci/run on a clean clone of ed58283, taskset -c 0,1, empty HOME, 2026-12-20), in build/ci. It follows "Application-Specific Worst Case Corners Using Response Surfaces and Statistical Models", section II-A, at the environments slow and fast with z = 3.

### Process variables

The process variables are the statistical terms of the kit's `.lib mc` section (libs.tech/combined/sky130.lib.spice, lines 535 to 557, and the 61 files it includes). 2 of them are live and reach the devices of the cells, with the spreads as ngspice evaluates them:

| variable    | std (m) | defined at                                               | devices                                              |
| ----------- | ------- | -------------------------------------------------------- | ---------------------------------------------------- |
| sw_polycd   | 1.5e-9  | libs.tech/combined/continuous/parameters_fet_tt.spice:19 | sky130_fd_pr__pfet_01v8_hvt, sky130_fd_pr__nfet_01v8 |
| sw_activecd | 5e-9    | libs.tech/combined/continuous/parameters_fet_tt.spice:20 | sky130_fd_pr__pfet_01v8_hvt, sky130_fd_pr__nfet_01v8 |

The section holds 398 statistical terms in all. Besides the 2 above, 314 are inert in `.lib mc` (4 of these are read by the cells' devices) and 82 are live but reach no device of the cells. The variables are in the kit's units, and the process point x counts standard deviations of each.

No live variable reaches sky130_fd_pr__special_nfet_01v8. The variable analysis says of it:

> sky130_fd_pr__special_nfet_01v8 is not defined in `.lib mc` (libs.tech/combined/sky130.lib.spice lines 535 to 557 and the 61 files it includes), so a cell that instantiates it cannot run under that section.
>
> sky130_fd_pr__special_nfet_01v8 is defined in `.lib tt` at sky130_fd_pr__special_nfet_01v8__tt.pm3.spice:28 and reads no `.param` that holds a statistical term; its own text holds 6 statistical term(s), 6 of them inert under the Monte Carlo switches (AGAUSS(0, 1, 1): switched off (MC_MM_SWITCH = 0), inert), so it carries no process variable.

### Screening

At slow (ss_100C_1v60) the Plackett-Burman design has N = 4 points at +3 and -3 standard deviations (z = 3) over 2 variables. The table gives the centre value and the main effect of each variable (the mean at +z less the mean at -z). A performance's threshold is the larger of 1 ps and 1% of its centre value, and an effect past it is marked *.

| cell    | performance                             | centre (ps) | threshold (ps) | sw_polycd (ps) | sw_activecd (ps) |
| ------- | --------------------------------------- | ----------- | -------------- | -------------- | ---------------- |
| dfrtp_2 | D/setup_rising/rise_constraint          | 95.03       | 1.00           | 7.42 *         | 1.33 *           |
| dfrtp_2 | D/setup_rising/fall_constraint          | 211.95      | 2.12           | 15.08 *        | 19.92 *          |
| dfrtp_2 | D/hold_rising/rise_constraint           | -76.19      | 1.00           | -7.42 *        | -1.17 *          |
| dfrtp_2 | D/hold_rising/fall_constraint           | -145.90     | 1.46           | -11.80 *       | -16.17 *         |
| dfrtp_2 | RESET_B/recovery_rising/rise_constraint | -91.16      | 1.00           | -14.92 *       | -27.58 *         |
| dfrtp_2 | RESET_B/removal_rising/rise_constraint  | 467.15      | 4.67           | 26.41 *        | 44.69 *          |
| dlxtn_1 | D/setup_rising/rise_constraint          | 137.97      | 1.38           | 10.55 *        | 20.08 *          |
| dlxtn_1 | D/setup_rising/fall_constraint          | 222.38      | 2.22           | 35.86 *        | 3.36 *           |
| dlxtn_1 | D/hold_rising/rise_constraint           | -127.19     | 1.27           | -8.52 *        | -18.98 *         |
| dlxtn_1 | D/hold_rising/fall_constraint           | -206.46     | 2.06           | -36.17 *       | -2.42 *          |

Every variable was kept at slow: sw_polycd, sw_activecd.

At fast (ff_n40C_1v95) the Plackett-Burman design has N = 4 points at +3 and -3 standard deviations (z = 3) over 2 variables. The table gives the centre value and the main effect of each variable (the mean at +z less the mean at -z). A performance's threshold is the larger of 1 ps and 1% of its centre value, and an effect past it is marked *.

| cell    | performance                             | centre (ps) | threshold (ps) | sw_polycd (ps) | sw_activecd (ps) |
| ------- | --------------------------------------- | ----------- | -------------- | -------------- | ---------------- |
| dfrtp_2 | D/setup_rising/rise_constraint          | 70.11       | 1.00           | 3.20 *         | 1.64 *           |
| dfrtp_2 | D/setup_rising/fall_constraint          | 224.00      | 2.24           | -1.64          | 6.49 *           |
| dfrtp_2 | D/hold_rising/rise_constraint           | -60.31      | 1.00           | -2.50 *        | -1.56 *          |
| dfrtp_2 | D/hold_rising/fall_constraint           | -177.49     | 1.77           | 3.98 *         | -4.61 *          |
| dfrtp_2 | RESET_B/recovery_rising/rise_constraint | -13.64      | 1.00           | -1.41 *        | -20.31 *         |
| dfrtp_2 | RESET_B/removal_rising/rise_constraint  | 367.21      | 3.67           | 5.16 *         | 29.69 *          |
| dlxtn_1 | D/setup_rising/rise_constraint          | 95.97       | 1.00           | 0.16           | 11.56 *          |
| dlxtn_1 | D/setup_rising/fall_constraint          | 231.99      | 2.32           | 26.41 *        | 0.94             |
| dlxtn_1 | D/hold_rising/rise_constraint           | -88.99      | 1.00           | 0.55           | -11.02 *         |
| dlxtn_1 | D/hold_rising/fall_constraint           | -223.26     | 2.23           | -26.72 *       | -0.62            |

Every variable was kept at fast: sw_polycd, sw_activecd.

### Response surfaces

At slow the spherical central composite design has 9 points on the 2 kept variables (radius 3), and the surfaces were checked at 12 held-out points inside the ball of radius 3. The worst point is the one whose error is largest against bound1 = max(5% of the simulated value, 2 ps). bound2 = max(10% of the design range, twice the bisection tolerance of 0.25 ps) judges the largest error. b and B are in ps per standard deviation.

| cell    | performance                             | a (ps)  | norm of b | largest abs B | residual rms (ps) | worst error (ps) at point | bound1 (ps) | largest error (ps) at point | bound2 (ps) | used |
| ------- | --------------------------------------- | ------- | --------- | ------------- | ----------------- | ------------------------- | ----------- | --------------------------- | ----------- | ---- |
| dfrtp_2 | D/setup_rising/rise_constraint          | 95.03   | 1.260     | 0.070         | 0.052             | 0.23 at 7                 | 4.76        | 0.23 at 7                   | 0.76        | yes  |
| dfrtp_2 | D/setup_rising/fall_constraint          | 211.95  | 4.174     | 0.146         | 0.065             | 0.18 at 11                | 11.17       | 0.18 at 11                  | 2.48        | yes  |
| dfrtp_2 | D/hold_rising/rise_constraint           | -76.19  | 1.253     | 0.056         | 0.059             | 0.14 at 1                 | 3.96        | 0.14 at 1                   | 0.75        | yes  |
| dfrtp_2 | D/hold_rising/fall_constraint           | -145.90 | 3.353     | 0.094         | 0.152             | 0.26 at 12                | 7.52        | 0.26 at 12                  | 1.98        | yes  |
| dfrtp_2 | RESET_B/recovery_rising/rise_constraint | -91.16  | 5.047     | 0.139         | 0.167             | 0.39 at 7                 | 4.79        | 0.39 at 7                   | 2.96        | yes  |
| dfrtp_2 | RESET_B/removal_rising/rise_constraint  | 467.15  | 8.524     | 0.261         | 0.151             | 0.28 at 3                 | 23.68       | 0.28 at 3                   | 4.98        | yes  |
| dlxtn_1 | D/setup_rising/rise_constraint          | 137.97  | 3.756     | 0.097         | 0.032             | 0.22 at 3                 | 7.05        | 0.22 at 3                   | 2.17        | yes  |
| dlxtn_1 | D/setup_rising/fall_constraint          | 222.38  | 5.959     | 0.197         | 0.093             | 0.30 at 11                | 11.60       | 0.30 at 11                  | 3.56        | yes  |
| dlxtn_1 | D/hold_rising/rise_constraint           | -127.19 | 3.461     | 0.108         | 0.068             | 0.23 at 1                 | 6.67        | 0.23 at 1                   | 1.97        | yes  |
| dlxtn_1 | D/hold_rising/fall_constraint           | -206.46 | 6.035     | 0.212         | 0.094             | 0.19 at 7                 | 10.29       | 0.19 at 7                   | 3.62        | yes  |

At fast the spherical central composite design has 9 points on the 2 kept variables (radius 3), and the surfaces were checked at 12 held-out points inside the ball of radius 3. The worst point is the one whose error is largest against bound1 = max(5% of the simulated value, 2 ps). bound2 = max(10% of the design range, twice the bisection tolerance of 0.25 ps) judges the largest error. b and B are in ps per standard deviation.

| cell    | performance                             | a (ps)  | norm of b | largest abs B | residual rms (ps) | worst error (ps) at point | bound1 (ps) | largest error (ps) at point | bound2 (ps) | used |
| ------- | --------------------------------------- | ------- | --------- | ------------- | ----------------- | ------------------------- | ----------- | --------------------------- | ----------- | ---- |
| dfrtp_2 | D/setup_rising/rise_constraint          | 70.11   | 0.576     | 0.049         | 0.033             | 0.21 at 7                 | 3.53        | 0.21 at 7                   | 0.50        | yes  |
| dfrtp_2 | D/setup_rising/fall_constraint          | 224.00  | 0.967     | 0.208         | 0.101             | 0.29 at 3                 | 11.41       | 0.29 at 3                   | 0.78        | yes  |
| dfrtp_2 | D/hold_rising/rise_constraint           | -60.31  | 0.491     | 0.041         | 0.001             | 0.23 at 9                 | 3.04        | 0.23 at 9                   | 0.50        | yes  |
| dfrtp_2 | D/hold_rising/fall_constraint           | -177.49 | 0.855     | 0.194         | 0.122             | 0.21 at 7                 | 8.92        | 0.21 at 7                   | 0.66        | yes  |
| dfrtp_2 | RESET_B/recovery_rising/rise_constraint | -13.64  | 3.219     | 0.167         | 0.182             | 0.24 at 12                | 2.00        | 0.24 at 12                  | 1.88        | yes  |
| dfrtp_2 | RESET_B/removal_rising/rise_constraint  | 367.21  | 4.893     | 0.236         | 0.175             | 0.25 at 6                 | 18.90       | 0.25 at 6                   | 2.94        | yes  |
| dlxtn_1 | D/setup_rising/rise_constraint          | 95.97   | 1.847     | 0.062         | 0.036             | 0.19 at 8                 | 4.97        | 0.19 at 8                   | 1.11        | yes  |
| dlxtn_1 | D/setup_rising/fall_constraint          | 231.99  | 4.374     | 0.187         | 0.085             | 0.31 at 3                 | 11.12       | 0.31 at 3                   | 2.64        | yes  |
| dlxtn_1 | D/hold_rising/rise_constraint           | -88.99  | 1.765     | 0.069         | 0.034             | 0.14 at 6                 | 4.66        | 0.14 at 6                   | 1.05        | yes  |
| dlxtn_1 | D/hold_rising/fall_constraint           | -223.26 | 4.419     | 0.167         | 0.123             | 0.22 at 10                | 10.46       | 0.22 at 10                  | 2.65        | yes  |

### Held-out errors

The 240 held-out errors of the 20 used surfaces at slow and fast (each |prediction - simulation|), the largest 0.389 ps:

```
0.00-0.05 ps  80 ################################################################################
0.05-0.10 ps  63 ###############################################################
0.10-0.15 ps  48 ################################################
0.15-0.20 ps  22 ######################
0.20-0.25 ps  21 #####################
0.25-0.30 ps   4 ####
0.30-0.35 ps   1 #
0.35-0.40 ps   1 #
```

### Simulation cost

Each step's transients, its wall-clock seconds and the CPU seconds of its process and the ngspice sessions it ran:

| environment | step   | transients | seconds | CPU seconds |
| ----------- | ------ | ---------- | ------- | ----------- |
| slow        | screen | 613        | 69.2    | 66.0        |
| slow        | fit    | 1680       | 193.8   | 188.3       |
| fast        | screen | 611        | 76.9    | 73.5        |
| fast        | fit    | 1680       | 234.4   | 229.1       |

## Worst-case corners

This section reads the build of run K (.ci/run on a clean clone of ed58283, taskset -c 0,1, empty HOME, 2026-12-20), in build/ci. It follows "Application-Specific Worst Case Corners Using Response Surfaces and Statistical Models", sections II-B to II-E. At each environment we find the least and greatest value of every used surface on the sphere of radius z, merge those 2m extremes into clusters of similar performance, and give each cluster one point on the sphere that is relaxed outward by alpha until every member reaches its own extreme. The count of corners K is the last before a merge that raises alpha by more than 0.05, and at most 2 unless alpha is unreachable there. A cover gate then checks each corner in ngspice.

### Corners at slow

At slow (ss_100C_1v60) the 10 used surfaces give 2m = 20 extremes on the sphere of radius z = 3 over the kept variables sw_polycd and sw_activecd. They are numbered from 0, and the clusters and corners below name them by these numbers.

| index | cell    | performance                             | sense | value (ps) | x (sw_polycd, sw_activecd) | case   | interior |
| ----- | ------- | --------------------------------------- | ----- | ---------- | -------------------------- | ------ | -------- |
| 0     | dfrtp_2 | D/setup_rising/rise_constraint          | min   | 91.32      | (-2.976, 0.377)            | normal | no       |
| 1     | dfrtp_2 | D/setup_rising/rise_constraint          | max   | 99.23      | (2.722, 1.262)             | normal | no       |
| 2     | dfrtp_2 | D/setup_rising/fall_constraint          | min   | 198.71     | (-2.194, -2.046)           | normal | no       |
| 3     | dfrtp_2 | D/setup_rising/fall_constraint          | max   | 224.17     | (1.347, 2.680)             | normal | no       |
| 4     | dfrtp_2 | D/hold_rising/rise_constraint           | min   | -80.05     | (2.770, 1.152)             | normal | no       |
| 5     | dfrtp_2 | D/hold_rising/rise_constraint           | max   | -72.27     | (-2.987, 0.283)            | normal | no       |
| 6     | dfrtp_2 | D/hold_rising/fall_constraint           | min   | -155.99    | (1.311, 2.698)             | normal | no       |
| 7     | dfrtp_2 | D/hold_rising/fall_constraint           | max   | -135.56    | (-2.128, -2.114)           | normal | no       |
| 8     | dfrtp_2 | RESET_B/recovery_rising/rise_constraint | min   | -107.15    | (1.503, 2.596)             | normal | no       |
| 9     | dfrtp_2 | RESET_B/recovery_rising/rise_constraint | max   | -76.87     | (-1.513, -2.591)           | normal | no       |
| 10    | dfrtp_2 | RESET_B/removal_rising/rise_constraint  | min   | 443.15     | (-1.752, -2.436)           | normal | no       |
| 11    | dfrtp_2 | RESET_B/removal_rising/rise_constraint  | max   | 494.44     | (1.365, 2.671)             | normal | no       |
| 12    | dlxtn_1 | D/setup_rising/rise_constraint          | min   | 127.41     | (-1.583, -2.548)           | normal | no       |
| 13    | dlxtn_1 | D/setup_rising/rise_constraint          | max   | 149.99     | (1.276, 2.715)             | normal | no       |
| 14    | dlxtn_1 | D/setup_rising/fall_constraint          | min   | 202.76     | (-2.991, -0.234)           | normal | no       |
| 15    | dlxtn_1 | D/setup_rising/fall_constraint          | max   | 238.54     | (2.968, 0.434)             | normal | no       |
| 16    | dlxtn_1 | D/hold_rising/rise_constraint           | min   | -138.40    | (1.114, 2.786)             | normal | no       |
| 17    | dlxtn_1 | D/hold_rising/rise_constraint           | max   | -117.59    | (-1.466, -2.618)           | normal | no       |
| 18    | dlxtn_1 | D/hold_rising/fall_constraint           | min   | -222.69    | (2.982, 0.326)             | normal | no       |
| 19    | dlxtn_1 | D/hold_rising/fall_constraint           | max   | -186.47    | (-2.994, -0.187)           | normal | no       |

No surface has its stationary point inside the ball.

The merge sequence at slow starts from one cluster an extreme and merges the nearest pair at each step. The distance is that of the range-scaled performances, and alpha(K) is the greatest relaxation factor over the K clusters, unreachable when some member never reaches its extreme.

| K   | merged                                 | distance | alpha(K) |
| --- | -------------------------------------- | -------- | -------- |
| 20  | -                                      | -        | 1.0000   |
| 19  | {3} + {11}                             | 0.0056   | 1.0000   |
| 18  | {6} + {13}                             | 0.0112   | 1.0000   |
| 17  | {9} + {17}                             | 0.0145   | 1.0001   |
| 16  | {14} + {19}                            | 0.0159   | 1.0001   |
| 15  | {2} + {7}                              | 0.0223   | 1.0001   |
| 14  | {3, 11} + {6, 13}                      | 0.0284   | 1.0002   |
| 13  | {1} + {4}                              | 0.0309   | 1.0003   |
| 12  | {15} + {18}                            | 0.0353   | 1.0003   |
| 11  | {9, 17} + {12}                         | 0.0363   | 1.0003   |
| 10  | {0} + {5}                              | 0.0370   | 1.0003   |
| 9   | {3, 6, 11, 13} + {8}                   | 0.0711   | 1.0013   |
| 8   | {9, 12, 17} + {10}                     | 0.0884   | 1.0026   |
| 7   | {3, 6, 8, 11, 13} + {16}               | 0.1236   | 1.0026   |
| 6   | {0, 5} + {14, 19}                      | 0.2242   | 1.0070   |
| 5   | {2, 7} + {9, 10, 12, 17}               | 0.2286   | 1.0165   |
| 4   | {1, 4} + {15, 18}                      | 0.2817   | 1.0191   |
| 3   | {1, 4, 15, 18} + {3, 6, 8, 11, 13, 16} | 0.6821   | 1.2777   |
| 2   | {0, 5, 14, 19} + {2, 7, 9, 10, 12, 17} | 0.8281   | 1.4291   |

The merge to K = 3 raises alpha from 1.0191 to 1.2777, more than the jump of 0.05, so K_jump = 4. The cap of 2 corners lies below K_jump, so the cap, not the jump, sets the count. We chose K = 2, with alpha(2) = 1.4291.

The corners at slow, each at x = alpha times its cluster's point on the sphere:

| corner     | members                           | x (sw_polycd, sw_activecd) | radius, norm of x | alpha  |
| ---------- | --------------------------------- | -------------------------- | ----------------- | ------ |
| slow_z3_c1 | 0, 2, 5, 7, 9, 10, 12, 14, 17, 19 | (-3.602, -2.325)           | 4.287             | 1.4291 |
| slow_z3_c2 | 1, 3, 4, 6, 8, 11, 13, 15, 16, 18 | (2.750, 2.671)             | 3.833             | 1.2777 |

The cover gate ran 1723 transients at slow. At the points between radius 3 and 4.287 (held-out draws on shells, every corner point and the screening points in that range), 10 of the 10 used surfaces meet both bounds. The largest error is 1.31 ps (dfrtp_2 RESET_B/recovery_rising/rise_constraint at point 10, bound2 2.96 ps).

Every member of a corner was simulated at the corner and at its own extreme. The margin is how far the corner's value lies at or past the extreme's, in the member's sense, and the gate lets it fall short by at most the tolerance of 0.25 ps. The table gives the least margin of each corner:

| corner     | members | least margin (ps) | member                                     | at the corner (ps) | at its extreme (ps) |
| ---------- | ------- | ----------------- | ------------------------------------------ | ------------------ | ------------------- |
| slow_z3_c1 | 10      | 0.06              | dfrtp_2 D/setup_rising/rise_constraint min | 91.26              | 91.32               |
| slow_z3_c2 | 10      | 0.00              | dlxtn_1 D/hold_rising/fall_constraint min  | -222.81            | -222.81             |

The cover gate passed at slow.

### Corners at fast

At fast (ff_n40C_1v95) the 10 used surfaces give 2m = 20 extremes on the sphere of radius z = 3 over the kept variables sw_polycd and sw_activecd. They are numbered from 0, and the clusters and corners below name them by these numbers.

| index | cell    | performance                             | sense | value (ps) | x (sw_polycd, sw_activecd) | case   | interior |
| ----- | ------- | --------------------------------------- | ----- | ---------- | -------------------------- | ------ | -------- |
| 0     | dfrtp_2 | D/setup_rising/rise_constraint          | min   | 68.49      | (-3.000, 0.014)            | normal | no       |
| 1     | dfrtp_2 | D/setup_rising/rise_constraint          | max   | 72.28      | (2.165, 2.076)             | normal | no       |
| 2     | dfrtp_2 | D/setup_rising/fall_constraint          | min   | 220.20     | (-1.626, -2.521)           | normal | no       |
| 3     | dfrtp_2 | D/setup_rising/fall_constraint          | max   | 228.45     | (-1.620, 2.525)            | normal | no       |
| 4     | dfrtp_2 | D/hold_rising/rise_constraint           | min   | -62.24     | (2.180, 2.061)             | normal | no       |
| 5     | dfrtp_2 | D/hold_rising/rise_constraint           | max   | -59.06     | (-2.999, -0.062)           | normal | no       |
| 6     | dfrtp_2 | D/hold_rising/fall_constraint           | min   | -181.81    | (-2.076, 2.166)            | normal | no       |
| 7     | dfrtp_2 | D/hold_rising/fall_constraint           | max   | -174.96    | (-1.217, -2.742)           | normal | no       |
| 8     | dfrtp_2 | RESET_B/recovery_rising/rise_constraint | min   | -24.32     | (-0.564, 2.947)            | normal | no       |
| 9     | dfrtp_2 | RESET_B/recovery_rising/rise_constraint | max   | -4.18      | (-1.018, -2.822)           | normal | no       |
| 10    | dfrtp_2 | RESET_B/removal_rising/rise_constraint  | min   | 352.35     | (-1.298, -2.705)           | normal | no       |
| 11    | dfrtp_2 | RESET_B/removal_rising/rise_constraint  | max   | 382.86     | (-0.211, 2.993)            | normal | no       |
| 12    | dlxtn_1 | D/setup_rising/rise_constraint          | min   | 90.72      | (-0.832, -2.882)           | normal | no       |
| 13    | dlxtn_1 | D/setup_rising/rise_constraint          | max   | 102.03     | (-0.336, 2.981)            | normal | no       |
| 14    | dlxtn_1 | D/setup_rising/fall_constraint          | min   | 217.19     | (-3.000, 0.006)            | normal | no       |
| 15    | dlxtn_1 | D/setup_rising/fall_constraint          | max   | 243.47     | (2.987, 0.283)             | normal | no       |
| 16    | dlxtn_1 | D/hold_rising/rise_constraint           | min   | -94.93     | (-0.623, 2.935)            | normal | no       |
| 17    | dlxtn_1 | D/hold_rising/rise_constraint           | max   | -84.06     | (-0.667, -2.925)           | normal | no       |
| 18    | dlxtn_1 | D/hold_rising/fall_constraint           | min   | -235.05    | (2.990, 0.251)             | normal | no       |
| 19    | dlxtn_1 | D/hold_rising/fall_constraint           | max   | -208.50    | (-2.999, 0.066)            | normal | no       |

No surface has its stationary point inside the ball.

The merge sequence at fast starts from one cluster an extreme and merges the nearest pair at each step. The distance is that of the range-scaled performances, and alpha(K) is the greatest relaxation factor over the K clusters, unreachable when some member never reaches its extreme.

| K   | merged                                 | distance | alpha(K)    |
| --- | -------------------------------------- | -------- | ----------- |
| 20  | -                                      | -        | 1.0000      |
| 19  | {0} + {14}                             | 0.0046   | 1.0000      |
| 18  | {1} + {4}                              | 0.0061   | 1.0000      |
| 17  | {15} + {18}                            | 0.0106   | 1.0000      |
| 16  | {7} + {10}                             | 0.0223   | 1.0002      |
| 15  | {8} + {16}                             | 0.0288   | 1.0002      |
| 14  | {0, 14} + {19}                         | 0.0333   | 1.0002      |
| 13  | {12} + {17}                            | 0.0458   | 1.0005      |
| 12  | {11} + {13}                            | 0.0611   | 1.0005      |
| 11  | {0, 14, 19} + {5}                      | 0.0709   | 1.0005      |
| 10  | {7, 10} + {9}                          | 0.0760   | 1.0024      |
| 9   | {2} + {7, 9, 10}                       | 0.1686   | 1.0113      |
| 8   | {8, 16} + {11, 13}                     | 0.2011   | 1.0113      |
| 7   | {3} + {6}                              | 0.2438   | 1.0113      |
| 6   | {2, 7, 9, 10} + {12, 17}               | 0.2601   | 1.0242      |
| 5   | {1, 4} + {15, 18}                      | 0.5585   | 1.1195      |
| 4   | {3, 6} + {8, 11, 13, 16}               | 0.8962   | 1.1195      |
| 3   | {0, 5, 14, 19} + {2, 7, 9, 10, 12, 17} | 1.3654   | unreachable |
| 2   | {1, 4, 15, 18} + {3, 6, 8, 11, 13, 16} | 1.8929   | unreachable |

The merge to K = 5 raises alpha from 1.0242 to 1.1195, more than the jump of 0.05, so K_jump = 6. The cap of 2 corners lies below K_jump, so the cap, not the jump, sets the count. The cap was exceeded, because alpha is unreachable at K = 2 and 3. K = 4 is the smallest count above the cap with a reachable alpha. We chose K = 4, with alpha(4) = 1.1195.

The corners at fast, each at x = alpha times its cluster's point on the sphere:

| corner     | members             | x (sw_polycd, sw_activecd) | radius, norm of x | alpha  |
| ---------- | ------------------- | -------------------------- | ----------------- | ------ |
| fast_z3_c1 | 0, 5, 14, 19        | (-3.001, 0.008)            | 3.001             | 1.0004 |
| fast_z3_c2 | 1, 4, 15, 18        | (2.878, 1.731)             | 3.358             | 1.1195 |
| fast_z3_c3 | 2, 7, 9, 10, 12, 17 | (-1.208, -2.825)           | 3.072             | 1.0242 |
| fast_z3_c4 | 3, 6, 8, 11, 13, 16 | (-1.320, 3.070)            | 3.342             | 1.1139 |

The cover gate ran 1891 transients at fast. At the points between radius 3 and 3.358 (held-out draws on shells, every corner point and the screening points in that range), 10 of the 10 used surfaces meet both bounds. The largest error is 0.38 ps (dfrtp_2 RESET_B/recovery_rising/rise_constraint at point 3, bound2 1.88 ps).

Every member of a corner was simulated at the corner and at its own extreme. The margin is how far the corner's value lies at or past the extreme's, in the member's sense, and the gate lets it fall short by at most the tolerance of 0.25 ps. The table gives the least margin of each corner:

| corner     | members | least margin (ps) | member                                     | at the corner (ps) | at its extreme (ps) |
| ---------- | ------- | ----------------- | ------------------------------------------ | ------------------ | ------------------- |
| fast_z3_c1 | 4       | -0.03             | dlxtn_1 D/hold_rising/fall_constraint max  | -208.44            | -208.41             |
| fast_z3_c2 | 4       | 0.15              | dfrtp_2 D/hold_rising/rise_constraint min  | -62.58             | -62.43              |
| fast_z3_c3 | 6       | -0.09             | dfrtp_2 D/setup_rising/fall_constraint min | 220.26             | 220.17              |
| fast_z3_c4 | 6       | -0.12             | dfrtp_2 D/hold_rising/fall_constraint min  | -182.00            | -182.12             |

The cover gate passed at fast.
