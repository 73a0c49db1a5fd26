// mapping_small.v: the mapping gate's design. Four flip-flops with asynchronous active-low
// reset load a 4-bit sum; a negative-enable latch holds the XOR tree of the registers.
module mapping_small (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       gate_n,
    input  wire [3:0] a,
    input  wire [3:0] b,
    output reg  [3:0] r,
    output reg        q
);
    wire [3:0] sum = a + b + r;
    wire       d = ^(r ^ a);

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            r <= 4'b0;
        else
            r <= sum;

    always @*
        if (!gate_n)
            q = d;
endmodule
