// Divider reset handshake

`timescale 1ps/1ps

module ctrl_divreset (
    input  logic clk_div,
    input  logic div_rst_n,
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic clk_watch,
    input  logic watch_rst_n,
    input  logic request,
    input  logic ref_lost,
    output logic div_rst,
    output logic ack
);

    logic launch, launch_ref, launch_watch;
    logic release_ref, release_watch;
    logic [5:0] fallback;

    // Launch on a falling edge, when the retimed clock is already low
    always_ff @(negedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) launch <= 1'b0;
        else launch <= request;
    end

    // Release on a reference edge, which aligns the divided clock
    ctrl_sync launch_to_ref (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .in(launch),
        .out(launch_ref)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) release_ref <= 1'b0;
        else release_ref <= launch_ref;
    end

    // Release after 64 ring-by-two edges when no reference edge comes, or at once when the
    // watch has flagged the reference, so that clk_div returns and the sequencer reaches NOREF.
    // The 128 ring periods keep the fallback behind the reference's release at the fastest ring
    // of DIVRST.
    ctrl_sync launch_to_watch (
        .clk(clk_watch),
        .rst_n(watch_rst_n),
        .in(launch),
        .out(launch_watch)
    );

    always_ff @(posedge clk_watch or negedge watch_rst_n) begin
        if (!watch_rst_n) begin
            fallback <= '0;
            release_watch <= 1'b0;
        end else if (!launch_watch) begin
            fallback <= '0;
            release_watch <= 1'b0;
        end else if (fallback != 6'd63 && !ref_lost) begin
            fallback <= fallback + 6'd1;
        end else begin
            release_watch <= 1'b1;
        end
    end

    // Each side of the handshake changes only while the other is steady
    assign div_rst = launch & ~(release_ref | release_watch);

    ctrl_sync release_to_div (
        .clk(clk_div),
        .rst_n(div_rst_n),
        .in(release_ref | release_watch),
        .out(ack)
    );

endmodule
