* cornerdeck_clkq: CLK->Q delay of sky130_fd_sc_hd__dfrtp_2, Q rising, 4 fF load, 1.8 V, 25 C
@MODELS@
.include @CELL@
.temp 25
VDD vdd 0 1.8
VR rb 0 PWL(0 0 0.2n 0 0.25n 1.8)
VD d 0 1.8
VCLK clk 0 PWL(0 0 1n 0 1.1n 1.8)
X1 clk d rb 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_2
C1 q 0 4f
.control
tran 1p 3n
meas tran dly trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
echo "BC arc=clkq status=measured value=$&dly"
.endc
.end
