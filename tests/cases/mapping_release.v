// mapping_release.v: the mapping gate's design for the release cells. A 4-bit bank with
// asynchronous reset loads on a shared enable, one flip-flop has an asynchronous set, one a
// synchronous enable and no reset, one a scan mux in front of its D with asynchronous reset,
// and a negative-enable latch holds the parity of the bank.
module mapping_release (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       set_n,
    input  wire       load,
    input  wire       hold_n,
    input  wire       scan_en,
    input  wire       scan_in,
    input  wire       gate_n,
    input  wire [3:0] a,
    input  wire [3:0] b,
    output reg  [3:0] bank,
    output reg        s,
    output reg        e,
    output reg        c,
    output reg        q
);
    // bank: one clock enable for four bits
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            bank <= 4'b0;
        else if (load)
            bank <= a + b;

    always @(posedge clk or negedge set_n)
        if (!set_n)
            s <= 1'b1;
        else
            s <= ^a;

    // a lone enable: fewer flip-flops than the gate's clockgate -min_net_size
    always @(posedge clk)
        if (hold_n)
            e <= a[0] & b[0];

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            c <= 1'b0;
        else
            c <= scan_en ? scan_in : (a[1] | b[1]);

    always @*
        if (!gate_n)
            q = ^bank;
endmodule
