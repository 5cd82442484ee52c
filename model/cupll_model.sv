// controller and divider for the behavioural loop
`timescale 1ps/1ps

module cupll_model(
    input rst_n,
    input ref_clk,
    input ring,
    input clk_watch,
    input dn,
    input cfg_we,
    input [2:0] cfg_addr,
    input [7:0] cfg_wdata,
    output reg clk_div = 1'b0,
    output fine,
    output [7:0] cfg_rdata,
    output bias_en,
    output [2:0] band,
    output [2:0] code,
    output cp_en,
    output sel_lo,
    output sel_mid,
    output sel_hi,
    output sel_loop,
    output pre_en,
    output div_rst,
    output [2:0] divn,
    output sel_pll,
    output sel_ref,
    output dead_pll,
    output dead_ref,
    output lock,
    output lol,
    output lor,
    output noband,
    output calibrated,
    output error,
    output [3:0] state
);

    reg [3:0] count = 4'd0;
    wire [3:0] modulus = 4'd8 + {1'b0, divn};

    // flag the ring edge that raises clk_div
    assign fine = count == modulus - 4'd1 && !div_rst;

    // divide the ring by 8 + p, high for the first half
    always @(posedge ring or posedge div_rst)
        if (div_rst) begin
            count <= 4'd0;
            clk_div <= 1'b0;
        end else if (count == modulus - 4'd1) begin
            count <= 4'd0;
            clk_div <= 1'b1;
        end else begin
            count <= count + 4'd1;
            if (count == modulus / 2 - 4'd1)
                clk_div <= 1'b0;
        end

    cupll_ctrl controller(
        .rst_n(rst_n), .ref_clk(ref_clk), .clk_div(clk_div), .clk_watch(clk_watch), .dn(dn),
        .cfg_we(cfg_we), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_rdata(cfg_rdata),
        .bias_en(bias_en), .band(band), .code(code), .cp_en(cp_en),
        .sel_lo(sel_lo), .sel_mid(sel_mid), .sel_hi(sel_hi), .sel_loop(sel_loop), .pre_en(pre_en),
        .div_rst(div_rst), .divn(divn), .sel_pll(sel_pll), .sel_ref(sel_ref),
        .dead_pll(dead_pll), .dead_ref(dead_ref), .lock(lock), .lol(lol), .lor(lor),
        .noband(noband), .calibrated(calibrated), .error(error), .state(state));

endmodule
