// mapping_latch_p.v: a positive-enable latch and one reset flip-flop; a library whose only
// latch is sky130_fd_sc_hd__dlxtn_1 (enable !GATE_N) has no cell of this latch's polarity.
module mapping_latch_p (
    input  wire clk,
    input  wire rst_n,
    input  wire g,
    input  wire d,
    output reg  r,
    output reg  q
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            r <= 1'b0;
        else
            r <= d ^ r;

    always @*
        if (g)
            q = r;
endmodule
