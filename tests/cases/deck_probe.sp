* deck_probe: sw_polycd read back through a resistor fed by 1 A, v(p) = 1 + sw_polycd*1e9
@MODELS@
R1 p 0 {1 + sw_polycd*1e9}
I1 0 p 1
.control
op
echo "BC arc=probe status=measured v=$&v(p)"
.endc
.end
