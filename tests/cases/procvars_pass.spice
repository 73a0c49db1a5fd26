* procvars_pass: a pass device that only `.lib tt` loads; its model card holds a mismatch term
.param pass_toxe_slope = 0.003
.subckt small_pass d g s b
.param l = 1 w = 1 mult = 1
mpass d g s b small_pass_model l = {l} w = {w}
.model small_pass_model.0 nmos
+ level = 54
+ toxe = {4e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4e-09*pass_toxe_slope/sqrt(l*w*mult))}
.ends small_pass
