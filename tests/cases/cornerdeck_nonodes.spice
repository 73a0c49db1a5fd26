* cornerdeck_nonodes: an element with one word after its name
.subckt inv A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y
.ends
