* procvars_models: a device subcircuit whose model reads the variables through .param expressions
.subckt small_nfet d g s b mult=1
+
.param l = 1 w = 1
+ vth_mm = {mm_vth*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
msmall d g s b small_nmos l = {l} w = {w}
+ delvto = {vth_mm}
.model small_nmos.0 nmos
+ level = 54 version = 4.5
+ lint = {1e-08-len_cd} cjs = {0.001*func_cj}
+ rsh = {sheet_rs*well_mult/100}
.ends small_nfet
