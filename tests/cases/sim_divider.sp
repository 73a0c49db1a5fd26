* sim_divider: 1.8 V across R1 = 1 kOhm over R2 = 3 kOhm; v(out) = 1.8*3/(1+3) = 1.35 V
V1 in 0 1.8
R1 in out 1k
R2 out 0 3k
.control
op
echo "BC arc=a status=measured v=$&v(out)"
.endc
.end
