// Clock activity check

`timescale 1ps/1ps

module ctrl_activity #(
    parameter int Limit = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic toggle,
    output logic lost
);

    logic toggle_sync, toggle_last, moved;
    logic [3:0] idle;

    ctrl_sync toggle_synchroniser (
        .clk(clk),
        .rst_n(rst_n),
        .in(toggle),
        .out(toggle_sync)
    );

    assign moved = toggle_sync != toggle_last;

    // Count clock edges since the toggle last moved
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            idle <= '0;
            lost <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;
            if (moved) begin
                idle <= '0;
                lost <= 1'b0;
            end else if (idle != 4'(Limit - 1)) begin
                idle <= idle + 4'd1;
            end else begin
                lost <= 1'b1;
            end
        end
    end

endmodule
