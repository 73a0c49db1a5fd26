* sim_exit: prints a complete status line, then ngspice quits with exit status 3
V1 in 0 1.8
R1 in out 1k
R2 out 0 3k
.control
op
echo "BC arc=a status=measured v=$&v(out)"
quit 3
.endc
.end
