* procvars_draws: @COUNT@ draws of procvars_lib.spice's variables in one session, sample k
* drawn by `setseed @BASE@+k` and `mc_source`; each variable read as a resistance
.lib @LIB@ mc
V1 p 0 1
R1 p 0 {10 + len_cd*1e9}
R2 p 0 {junction_cj*1000}
R3 p 0 {sheet_rs}
R4 p 0 {well_mult}
.control
let k = 0
dowhile k < @COUNT@
  let seed = @BASE@ + k
  setseed $&seed
  mc_source
  op
  echo "BC k=$&k r1=$&@r1[resistance] r2=$&@r2[resistance] r3=$&@r3[resistance] r4=$&@r4[resistance]"
  destroy all
  let k = k + 1
end
echo "BC arc=draws status=measured"
.endc
.end
