* procvars_cell: a cell that instantiates the small devices
.subckt small_cell A Y VGND VPWR
X0 Y A VGND VGND small_nfet w=420000u l=150000u
X1 Y A VPWR VPWR small_pass w=360000u l=150000u
X2 VGND A Y VGND small_nfet w=420000u l=150000u
.ends
