* sim_contour: the lines of one constraint pair without a transient: its reference, its setup and
* hold ends, and two contour points, printed only when both ends converged
V1 in 0 1.8
R1 in out 1k
R2 out 0 3k
.control
op
set flat = 1
set ok = 1
set value = 120.5
set lo = 120.3
set hi = 120.5
echo "BC arc=p/ref status=measured value=$&v(out) unit=s"
if $flat eq 1
  echo "BC arc=p/setup status=converged value=$value width=0.2 count=9 lo=$lo hi=$hi unit=ps"
  echo "BC arc=p/hold status=converged value=-30.25 width=0.2 count=8 lo=-30.45 hi=-30.25 unit=ps"
  if $ok eq 1
    echo "BC arc=p/contour.1 status=converged value=130.5 width=0.2 count=7 lo=130.3 hi=130.5 unit=ps"
    echo "BC arc=p/contour.1/th status=measured value=10 unit=ps"
    echo "BC arc=p/contour.2 status=converged value=125.5 width=0.2 count=7 lo=125.3 hi=125.5 unit=ps"
    echo "BC arc=p/contour.2/th status=measured value=40 unit=ps"
  end
else
  echo "BC arc=p/setup status=unflat value=0 ref=1 ref15=1"
  echo "BC arc=p/hold status=unflat value=0 ref=1 ref15=1"
end
.endc
.end
