* kit_small.spice: subcircuits for kit::subckt in tests/unit/kit.test. case_dff's port
* list goes on in a '+' line; case_latch is written in upper case; case_noends has no .ends.
.subckt case_dff_2 CLK D VGND VNB VPB VPWR Q
R1 D Q 1k
.ends

.subckt case_dff CLK D RESET_B VGND VNB
+ VPB VPWR Q
R1 D Q 1k
C1 Q VGND 1f
.ends

.SUBCKT case_latch D GATE_N VGND VNB VPB VPWR Q
R1 D Q 2k
.ENDS

.subckt case_gate CLK GATE VGND VNB VPB VPWR GCLK
R1 CLK GCLK 1k
.ends

.subckt case_noends A Y
R1 A Y 1k
