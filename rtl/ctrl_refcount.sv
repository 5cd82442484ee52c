// Reference edge counter

`timescale 1ps/1ps

module ctrl_refcount (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       toggle_rst_n,
    output logic [9:0] gray,
    output logic       toggle
);

    logic [9:0] count, count_next;

    assign count_next = count + 10'd1;

    // Gray copy for the other domains
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= count_next;
            gray <= count_next ^ (count_next >> 1);
        end
    end

    // The watch toggle leaves reset with rst_n, so the watch sees no stall while the reference
    // domain releases its own reset. A late or missed first toggle does no harm.
    always_ff @(posedge ref_clk or negedge toggle_rst_n) begin
        if (!toggle_rst_n) toggle <= 1'b0;
        else toggle <= ~toggle;
    end

endmodule
