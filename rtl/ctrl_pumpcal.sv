// Pump calibration rule

`timescale 1ps/1ps

module ctrl_pumpcal #(
    parameter int Product = 560,
    parameter int Window = 128
) (
    input  logic [9:0] count_lo,
    input  logic [9:0] count_hi,
    output logic [1:0] verdict,
    output logic [2:0] code,
    output logic       clamped
);

    // Difference thresholds floor(2P / (2k + 13)) for k = 0 to 6
    localparam int Threshold0 = 2 * Product / 13;
    localparam int Threshold1 = 2 * Product / 15;
    localparam int Threshold2 = 2 * Product / 17;
    localparam int Threshold3 = 2 * Product / 19;
    localparam int Threshold4 = 2 * Product / 21;
    localparam int Threshold5 = 2 * Product / 23;
    localparam int Threshold6 = 2 * Product / 25;

    // Unit counts that round below 6 or above 13
    localparam int ClampLow = 2 * Product / 11;
    localparam int ClampHigh = 2 * Product / 27;

    localparam logic [10:0] Target = 11'(Window);

    logic signed [11:0] difference;
    logic low_below, high_above;

    assign difference = $signed({2'b00, count_hi}) - $signed({2'b00, count_lo});
    assign low_below = {1'b0, count_lo} < Target;
    assign high_above = {1'b0, count_hi} > Target;

    // Bracket rule, both comparisons strict
    always_comb begin
        if (low_below && high_above) verdict = 2'd0;
        else if (!low_below && high_above) verdict = 2'd1;
        else if (low_below && !high_above) verdict = 2'd2;
        else verdict = 2'd3;
    end

    // Code from the count difference
    always_comb begin
        code = 3'd0;
        if (difference <= 12'(Threshold0)) code = 3'd1;
        if (difference <= 12'(Threshold1)) code = 3'd2;
        if (difference <= 12'(Threshold2)) code = 3'd3;
        if (difference <= 12'(Threshold3)) code = 3'd4;
        if (difference <= 12'(Threshold4)) code = 3'd5;
        if (difference <= 12'(Threshold5)) code = 3'd6;
        if (difference <= 12'(Threshold6)) code = 3'd7;
    end

    assign clamped = (difference > 12'(ClampLow)) || (difference <= 12'(ClampHigh));

endmodule
