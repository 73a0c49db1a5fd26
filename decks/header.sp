* bicorner session: @TITLE@
* Generated from decks/header.sp by tcl/sim/bench.tcl; every figure is printed as a `BC key=value` line.
@MODELS@
.include @NETLIST@
.temp @TEMP@
.option @OPTIONS@
* supplies and bias: VPWR and VPB at vdd, VGND and VNB at 0
Vvpwr VPWR 0 @VDD@
Vvgnd VGND 0 0
Vvpb VPB 0 @VDD@
Vvnb VNB 0 0
* device under test, ports in the kit's subcircuit order
Xdut @PORTS@ @CELL@
* input sources (PWL; the control block alters them)
@SOURCES@
* output loads
@LOADS@
* initial conditions and saved vectors
@CARDS@
.control
set num_threads=1
@CONTROL@
quit 0
.endc
.end
