* sim_badbc: the second BC line holds a token without =
V1 in 0 1.8
R1 in out 1k
R2 out 0 3k
.control
op
echo "BC arc=a status=measured v=$&v(out)"
echo "BC arc=b status=measured v $&v(out)"
.endc
.end
