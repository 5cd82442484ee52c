// Controller sequencer

`timescale 1ps/1ps

module ctrl_sequencer #(
    parameter int BiasCycles = 128,
    parameter int LockTimeout = 512
) (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       manual,
    input  logic       bypass,
    input  logic [2:0] divn,
    input  logic [2:0] band_set,
    input  logic [2:0] code_set,
    input  logic [9:0] ref_count,
    input  logic       ref_idle,
    input  logic       dn_stuck,
    input  logic       divreset_ack,
    output logic       divreset_request,
    output logic       calibrate_start,
    input  logic       calibrate_pump,
    input  logic [1:0] calibrate_level,
    input  logic       calibrate_finished,
    input  logic [1:0] calibrate_outcome,
    input  logic [2:0] calibrate_band,
    input  logic [2:0] calibrate_code,
    output logic       lock_window_start,
    output logic       lock_windows,
    input  logic       lock_run,
    input  logic       lock_missed,
    output logic [3:0] state,
    output logic [2:0] band,
    output logic [2:0] code,
    output logic       sel_lo,
    output logic       sel_mid,
    output logic       sel_hi,
    output logic       sel_loop,
    output logic       pre_en,
    output logic       pump_on,
    output logic       sel_pll,
    output logic       sel_ref,
    output logic       lock,
    output logic       lol,
    output logic       noband,
    output logic       calibrated,
    output logic       error
);

    localparam logic [3:0] Bias = 4'd0;
    localparam logic [3:0] DivReset = 4'd1;
    localparam logic [3:0] Band = 4'd2;
    localparam logic [3:0] Pump = 4'd3;
    localparam logic [3:0] Close = 4'd4;
    localparam logic [3:0] LockWait = 4'd5;
    localparam logic [3:0] Locked = 4'd6;
    localparam logic [3:0] NoBand = 4'd7;
    localparam logic [3:0] NoReference = 4'd8;

    localparam logic [1:0] Accepted = 2'd0;
    localparam logic [1:0] LevelLow = 2'd1;
    localparam logic [1:0] LevelHigh = 2'd2;

    logic [9:0] mark, elapsed;
    logic stuck;
    logic [2:0] start_band;
    logic looping;

    // Start band by N, the one with the fewest counts at the worst corner
    always_comb begin
        case (divn)
            3'd0, 3'd1:       start_band = 3'd4;
            3'd2:             start_band = 3'd3;
            3'd3, 3'd4, 3'd5: start_band = 3'd2;
            default:          start_band = 3'd1;
        endcase
    end

    assign elapsed = ref_count - mark;
    assign divreset_request = state == DivReset;
    assign lock_windows = (state == LockWait) || (state == Locked);
    assign looping = (state == Close) || lock_windows;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            state <= Bias;
            mark <= '0;
            stuck <= 1'b0;
            calibrate_start <= 1'b0;
            lock_window_start <= 1'b0;
            lock <= 1'b0;
            lol <= 1'b0;
            noband <= 1'b0;
            calibrated <= 1'b0;
            error <= 1'b0;
        end else begin
            calibrate_start <= 1'b0;
            lock_window_start <= 1'b0;

            // Retime the falling-edge flag, which has acted on cp_en and lor already
            stuck <= dn_stuck && state == Locked;

            if ((ref_idle || stuck) && state != NoReference) begin
                // Reference lost in any state
                state <= NoReference;
                mark <= ref_count;
                lock <= 1'b0;
            end else if (state == NoReference) begin
                // Restart once the count moves again
                if (!ref_idle && elapsed >= 10'd2) begin
                    state <= Bias;
                    mark <= ref_count;
                end
            end else if (!enable || bypass) begin
                if (state != Bias) mark <= ref_count;
                state <= Bias;
                lock <= 1'b0;
                if (!enable) begin
                    lol <= 1'b0;
                    noband <= 1'b0;
                    calibrated <= 1'b0;
                    error <= 1'b0;
                end
            end else begin
                case (state)
                    Bias: begin
                        if (elapsed >= 10'(BiasCycles) && !divreset_ack) state <= DivReset;
                    end
                    DivReset: begin
                        if (divreset_ack) begin
                            mark <= ref_count;
                            if (manual) begin
                                state <= Close;
                            end else begin
                                state <= Band;
                                calibrate_start <= 1'b1;
                                calibrated <= 1'b0;
                                noband <= 1'b0;
                            end
                        end
                    end
                    Band, Pump: begin
                        if (calibrate_start) begin
                            state <= Band;
                        end else if (!calibrate_finished) begin
                            state <= calibrate_pump ? Pump : Band;
                        end else if (calibrate_outcome == Accepted) begin
                            state <= Close;
                            mark <= ref_count;
                            calibrated <= 1'b1;
                        end else if (calibrate_outcome == 2'd1) begin
                            state <= NoBand;
                            noband <= 1'b1;
                        end else begin
                            state <= NoReference;
                            mark <= ref_count;
                        end
                    end
                    Close: begin
                        if (elapsed >= 10'd1) begin
                            state <= LockWait;
                            mark <= ref_count;
                            lock_window_start <= 1'b1;
                        end
                    end
                    LockWait: begin
                        if (lock_run) begin
                            state <= Locked;
                            lock <= 1'b1;
                            lol <= 1'b0;
                        end else if (elapsed >= 10'(LockTimeout)) begin
                            // A timeout restarts, except in manual mode, which flags it and waits on
                            lol <= 1'b1;
                            mark <= ref_count;
                            if (manual) error <= 1'b1;
                            else state <= Bias;
                        end
                    end
                    Locked: begin
                        if (lock_missed) begin
                            state <= LockWait;
                            mark <= ref_count;
                            lock <= 1'b0;
                            lol <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // Registered analog controls, decoded from the state
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            band <= 3'd1;
            code <= '0;
            sel_lo <= 1'b0;
            sel_mid <= 1'b1;
            sel_hi <= 1'b0;
            sel_loop <= 1'b0;
            pre_en <= 1'b1;
            pump_on <= 1'b0;
            sel_pll <= 1'b0;
            sel_ref <= 1'b0;
        end else begin
            // NOREF keeps the band, so the watch clock does not jump
            if (manual) band <= band_set;
            else if (state == Bias || state == DivReset) band <= start_band;
            else if (state != NoReference) band <= calibrate_band;
            code <= manual ? code_set : calibrate_code;
            sel_lo <= (state == Pump) && (calibrate_level == LevelLow);
            sel_hi <= (state == Pump) && (calibrate_level == LevelHigh);
            sel_mid <= !looping && !((state == Pump) && (calibrate_level == LevelLow
                                                         || calibrate_level == LevelHigh));
            sel_loop <= looping;
            pre_en <= !looping;
            pump_on <= looping;
            sel_pll <= state == Locked;
            sel_ref <= (state == Bias) && bypass;
        end
    end

endmodule
