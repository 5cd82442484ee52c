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
    logic [Limit-1:0] idle;

    ctrl_sync toggle_synchroniser (
        .clk(clk),
        .rst_n(rst_n),
        .in(toggle),
        .out(toggle_sync)
    );

    assign moved = toggle_sync != toggle_last;

    // Shift a one in on every edge since the toggle last moved. A thermometer in place of a
    // counter leaves one gate before each flop, because the watch clock runs at several GHz.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            idle <= '0;
        end else begin
            toggle_last <= toggle_sync;
            idle <= moved ? '0 : {idle[Limit-2:0], 1'b1};
        end
    end

    assign lost = idle[Limit-1];

endmodule
