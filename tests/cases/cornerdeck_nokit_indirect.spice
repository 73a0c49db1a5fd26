* cornerdeck_nokit_indirect: a cell of the made-up kit nokit
.subckt nokit_indirect A Y VGND VPWR
X0 Y A VGND VGND direct_fet
X1 Y A VGND VGND indirect_fet
.ends
