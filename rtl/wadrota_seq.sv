// Wadrota flip sequencer
`timescale 1ns / 1ps

module wadrota_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       dir,
    input  logic [1:0] sym,
    output logic       pol
);
    logic [1:0] index;
    logic [1:0] target;

    // Gray symbol to phase index
    assign target = {sym[1], sym[1] ^ sym[0]};

    // one flip a clock until the index reaches the symbol
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            index <= 2'd0;
            pol <= 1'b0;
        end else if (!en) begin
            index <= 2'd0;
        end else if (index != target) begin
            index <= dir ? index - 2'd1 : index + 2'd1;
            pol <= ~pol;
        end
    end
endmodule
