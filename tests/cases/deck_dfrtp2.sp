* deck_dfrtp2: CLK->Q delay of sky130_fd_sc_hd__dfrtp_2, Q rising, 5 fF load, 1.8 V, 25 C
@MODELS@
.include @CELLS@
.temp 25
VDD vdd 0 1.8
VR rb 0 PWL(@RBPWL@)
VD d 0 1.8
VCLK clk 0 PWL(@CLKPWL@)
X1 clk d rb 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_2
C1 q 0 5f
.control
tran 1p 3n
meas tran dly trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
echo "BC arc=clkq status=measured value=$&dly"
.endc
.end
