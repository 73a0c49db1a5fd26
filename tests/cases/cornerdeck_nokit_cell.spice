* cornerdeck_nokit_cell: a cell of the made-up kit nokit
.subckt nokit_cell A Y VGND VPWR
X0 Y A VGND VGND direct_fet w=1 l=1
X1 Y A VPWR VPWR plain_fet w=2 l=1
X2 Y A VGND VGND DIRECT_FET w=3 l=1
.ends
