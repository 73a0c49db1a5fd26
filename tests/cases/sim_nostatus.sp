* sim_nostatus: prints a value for arc a but no status line
V1 in 0 1.8
R1 in out 1k
R2 out 0 3k
.control
op
echo "BC arc=a v=$&v(out)"
.endc
.end
