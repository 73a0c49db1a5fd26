* cornerdeck_special: a pass gate of special_nfet_01v8 only, which reads no process variable
.subckt pass A Y G VNB
X0 A G Y VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends
