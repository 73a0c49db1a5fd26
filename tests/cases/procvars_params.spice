* procvars_params: one variable of each kind for the process-variable reader
.param len_cd = {0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2e-09,1)
.param junction_cj = {0.001} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sheet_rs = GAUSS(100, 0.03, 1)
.param well_mult = {1.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.1,1))
.param unused_w = {0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1e-08,1)
.param mm_vth = 0.004
.param func_cj = {junction_cj/0.001} ; ratio to the nominal
