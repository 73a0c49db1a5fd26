* cornerdeck_nokit_model: a cell of the made-up kit nokit with an element bound to a global model card
.subckt nokit_model A Y VGND VPWR
X0 Y A VGND VGND direct_fet
M1 Y A VGND VGND global_model w=1 l=1
.ends
