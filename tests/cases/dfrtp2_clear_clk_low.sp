* dfrtp2_clear_clk_low: sky130_fd_sc_hd__dfrtp_2 cleared by RESET_B with CLK low
* Written for tests/unit/delay.test, which fills the fields between at signs. D is high, CLK
* rises at 0.5 ns and falls at 1 ns, so Q is 1 and CLK low when RESET_B falls at 2 ns on a
* straight ramp of full-swing time @RAMP@ ps. Q carries @LOAD@ F alone. The .meas lines give
* the 50% delay and the crossings of the slew thresholds on Q's fall.
@MODELS@
.include @NETLIST@
.temp @TEMP@
.option @OPTIONS@
Vvpwr VPWR 0 @VDD@
Vvgnd VGND 0 0
Vvpb VPB 0 @VDD@
Vvnb VNB 0 0
Xdut CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_2
Vd D 0 @VDD@
Vclk CLK 0 pwl(0 0 495p 0 505p @VDD@ 995p @VDD@ 1005p 0)
Vrst RESET_B 0 pwl(0 @VDD@ 2n @VDD@ @RAMP_END@ 0)
Cq Q 0 @LOAD@
.tran 1p 8n 0 2p
.meas tran q_before find v(Q) at=1.9n
.meas tran clk_at find v(CLK) at=3n
.meas tran cell_fall trig v(RESET_B) val=@VIN@ fall=1 targ v(Q) val=@VOUT@ fall=1
.meas tran t_upper when v(Q)=@VUPPER@ fall=1 td=1.9n
.meas tran t_lower when v(Q)=@VLOWER@ fall=1 td=1.9n
.end
