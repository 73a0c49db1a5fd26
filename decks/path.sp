* bicorner paths gate: @TITLE@
* Generated from decks/path.sp by tcl/gates/paths.tcl; every arrival is printed as a `BC key=value` line.
@MODELS@
.include @NETLIST@
.temp @TEMP@
.option @OPTIONS@
* supplies and bias: VPWR and VPB at vdd, VGND and VNB at 0
Vvpwr VPWR 0 @VDD@
Vvgnd VGND 0 0
Vvpb VPB 0 @VDD@
Vvnb VNB 0 0
* the chain, ports in the kit's subcircuit order
@INSTANCES@
* tie-offs (DC), the clock and the launching flop's data (PWL)
@SOURCES@
* extra loads (the SDC's set_load)
@LOADS@
.control
set num_threads=1
tran @TSTEP@ @TSTOP@
@MEASURES@
quit 0
.endc
.end
