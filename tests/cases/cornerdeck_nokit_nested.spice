* cornerdeck_nokit_nested: a cell of the made-up kit nokit
.subckt nokit_nested A Y VGND VPWR
X0 Y A VGND VGND direct_fet
X1 Y A VGND VGND nested_fet
.ends
