// Register block

`timescale 1ps/1ps

module ctrl_regs (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       cfg_we,
    input  logic [2:0] cfg_addr,
    input  logic [2:0] cfg_wdata,
    output logic [7:0] cfg_rdata,
    input  logic [6:0] flags,
    input  logic [2:0] band_now,
    input  logic [2:0] code_now,
    output logic       enable,
    output logic       manual,
    output logic       bypass,
    output logic [2:0] divn,
    output logic [2:0] band_set,
    output logic [2:0] code_set
);

    localparam logic [2:0] AddressControl = 3'd0;
    localparam logic [2:0] AddressDivide = 3'd1;
    localparam logic [2:0] AddressBand = 3'd2;
    localparam logic [2:0] AddressCode = 3'd3;
    localparam logic [2:0] AddressStatus = 3'd4;

    logic ignored;
    logic [5:0] flags_sync;
    logic clamped_sync;
    logic [2:0] band_sync, code_sync;
    logic setting_write, manual_change;

    ctrl_sync #(.Width(13)) status_synchroniser (
        .clk(ref_clk),
        .rst_n(rst_n),
        .in({flags, band_now, code_now}),
        .out({clamped_sync, flags_sync, band_sync, code_sync})
    );

    assign setting_write = cfg_we && (cfg_addr == AddressDivide || cfg_addr == AddressBand
                                      || cfg_addr == AddressCode);
    assign manual_change = cfg_we && (cfg_addr == AddressControl) && (cfg_wdata[1] != manual);

    // Settings change only while enable is low
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            manual <= 1'b0;
            bypass <= 1'b0;
            divn <= 3'd7;
            band_set <= '0;
            code_set <= '0;
            ignored <= 1'b0;
        end else if (cfg_we) begin
            if (cfg_addr == AddressControl) begin
                enable <= cfg_wdata[0];
                bypass <= cfg_wdata[2];
                if (!enable) manual <= cfg_wdata[1];
            end
            if (!enable) begin
                if (cfg_addr == AddressDivide) divn <= cfg_wdata[2:0];
                if (cfg_addr == AddressBand) band_set <= cfg_wdata[2:0];
                if (cfg_addr == AddressCode) code_set <= cfg_wdata[2:0];
            end

            // Flag a refused write until enable is cleared
            if (enable && (setting_write || manual_change)) ignored <= 1'b1;
            else if (cfg_addr == AddressControl && !cfg_wdata[0]) ignored <= 1'b0;
        end
    end

    always_comb begin
        case (cfg_addr)
            AddressControl: cfg_rdata = {5'b0, bypass, manual, enable};
            AddressDivide:  cfg_rdata = {5'b0, divn};
            AddressBand:    cfg_rdata = {5'b0, band_sync};
            AddressCode:    cfg_rdata = {5'b0, code_sync};
            AddressStatus:  cfg_rdata = {clamped_sync, ignored, flags_sync};
            default:        cfg_rdata = 8'b0;
        endcase
    end

endmodule
