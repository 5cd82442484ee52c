// Reference edge counter

`timescale 1ps/1ps

module ctrl_refcount (
    input  logic       ref_clk,
    input  logic       rst_n,
    output logic [9:0] gray,
    output logic       toggle
);

    logic [9:0] count, count_next;

    assign count_next = count + 10'd1;

    // Gray copy for the other domains, and a toggle for the watch
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
            toggle <= 1'b0;
        end else begin
            count <= count_next;
            gray <= count_next ^ (count_next >> 1);
            toggle <= ~toggle;
        end
    end

endmodule
