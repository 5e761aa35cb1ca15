// combinational throughout, since the lpflow cells hold no flip-flop
module iso_mux (
    input clk,
    input enable,
    input sleep,
    input select,
    input [3:0] a,
    input [3:0] b,
    output gated_clk,
    output ready_n,
    output [3:0] y
);
    wire [3:0] picked = select ? a : b;

    assign y = sleep ? 4'b0000 : picked;
    assign ready_n = sleep | ~enable;
    assign gated_clk = clk & enable;
endmodule
