* procvars_garbled: a library whose `.lib mc` holds a garbled expression on line 5
.lib mc
.param MC_PR_SWITCH=1
.param good = {1.0} + MC_PR_SWITCH*AGAUSS(0,0.1,1)
.param bad = {1.0 + * MC_PR_SWITCH*AGAUSS(0,0.1,1)}
.endl mc
