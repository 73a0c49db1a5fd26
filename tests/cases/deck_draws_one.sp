* deck_draws_one: one Monte Carlo draw of sw_polycd, its seed set by the model header; R1 as in
* deck_draws.sp
@MODELS@
V1 p 0 1
R1 p 0 {1 + sw_polycd*1e9}
.control
op
echo "BC arc=draw status=measured i=$&i(v1)"
.endc
.end
