// Two-flop synchroniser

`timescale 1ps/1ps

module ctrl_sync #(
    parameter int Width = 1,
    parameter logic [Width-1:0] ResetValue = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [Width-1:0] in,
    output logic [Width-1:0] out
);

    logic [Width-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= ResetValue;
            out <= ResetValue;
        end else begin
            meta <= in;
            out <= meta;
        end
    end

endmodule
