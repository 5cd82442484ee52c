// Reference watch

`timescale 1ps/1ps

module ctrl_watchdog #(
    parameter int Limit = 12
) (
    input  logic clk_watch,
    input  logic watch_rst_n,
    input  logic clk_div,
    input  logic div_rst_n,
    input  logic ref_seen,
    input  logic ref_toggle,
    input  logic dn,
    input  logic locked,
    input  logic rearm,
    output logic lor,
    output logic dead_ref,
    output logic ref_idle,
    output logic ref_idle_div,
    output logic dn_stuck
);

    logic dn_last;

    // Twelve ring-by-two edges with no reference movement, in every state
    ctrl_activity #(.Limit(Limit)) reference_check (
        .clk(clk_watch),
        .rst_n(watch_rst_n),
        .toggle(ref_toggle),
        .lost(ref_idle)
    );

    // In LOCKED, dn still high at two falling edges of clk_div
    always_ff @(negedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            dn_last <= 1'b0;
            dn_stuck <= 1'b0;
        end else begin
            dn_last <= dn;
            if (rearm) dn_stuck <= 1'b0;
            else if (locked && dn && dn_last) dn_stuck <= 1'b1;
        end
    end

    ctrl_sync idle_synchroniser (
        .clk(clk_div),
        .rst_n(div_rst_n),
        .in(ref_idle),
        .out(ref_idle_div)
    );

    // The watch and dn flags come from ring clocks, so they rise with the reference stopped. Before
    // the first reference edges the bias is off and no ring clock runs, so lor shows the reference
    // not yet seen.
    assign lor = ~ref_seen | ref_idle | dn_stuck;
    assign dead_ref = lor;

endmodule
