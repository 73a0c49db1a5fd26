* procvars_lib: a small model library in the kit's layout, read by tests/unit/procvars.test.
* `.lib mc` switches the process terms on and lacks small_pass, which only `.lib tt` loads.

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param process_mc_factor=1
.param mismatch_factor=1
.include procvars_params.spice
.include procvars_models.spice
.include procvars_pass.spice
.endl tt

.lib mc
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=1
.param process_mc_factor=1
.param mismatch_factor=1
.include procvars_params.spice
.include procvars_models.spice
.endl mc
