* bench_rc: an RC low-pass written for the delay hand check of tests/unit/bench.test.
* R = 10 kohm, C = 100 fF: RC = 1 ns; for a step, 50% delay RC ln 2 = 0.6931 ns and
* 20-80% transition RC ln 4 = 1.3863 ns.
.subckt bench_rc A VGND VNB VPB VPWR Y
R1 A Y 10k
C1 Y VGND 100f
.ends
