// Band search and pump calibration

`timescale 1ps/1ps

module ctrl_calibrate (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] start_band,
    input  logic       window_done,
    input  logic [9:0] window_count,
    output logic       measure,
    output logic       pump,
    output logic [1:0] level,
    output logic [2:0] band,
    output logic [2:0] code,
    output logic       clamped,
    output logic       finished,
    output logic [1:0] outcome
);

    localparam logic [1:0] LevelMid = 2'd0;
    localparam logic [1:0] LevelLow = 2'd1;
    localparam logic [1:0] LevelHigh = 2'd2;

    localparam logic [1:0] Accepted = 2'd0;
    localparam logic [1:0] NoBand = 2'd1;
    localparam logic [1:0] NoReference = 2'd2;

    localparam logic [9:0] BandTarget = 10'd64;
    localparam logic [9:0] CountFull = 10'd1023;

    typedef enum logic [2:0] {
        Idle,
        Mid,
        Low,
        High,
        Finished
    } step_t;

    step_t step;
    logic first, stepped, slower;
    logic [2:0] previous_band;
    logic [9:0] previous_count, count_low;
    logic above, below, turned, at_end;
    logic [9:0] distance, previous_distance;
    logic keep_previous;
    logic [1:0] verdict;
    logic [2:0] code_next;
    logic clamped_next;

    ctrl_pumpcal rule (
        .count_lo(count_low),
        .count_hi(window_count),
        .verdict(verdict),
        .code(code_next),
        .clamped(clamped_next)
    );

    // Side of the band target
    assign above = window_count > BandTarget;
    assign below = window_count < BandTarget;

    // The count no longer points the way the search moves
    assign turned = slower ? !above : !below;
    assign at_end = slower ? (band == 3'd7) : (band == 3'd0);

    // Nearer of the last two bands, the faster one on a tie
    assign distance = above ? window_count - BandTarget : BandTarget - window_count;
    assign previous_distance = (previous_count > BandTarget) ? previous_count - BandTarget
                                                             : BandTarget - previous_count;
    assign keep_previous = (previous_distance < distance)
                        || ((previous_distance == distance) && (previous_band < band));

    assign finished = step == Finished;
    assign pump = (step == Low) || (step == High);

    always_comb begin
        case (step)
            Low:     level = LevelLow;
            High:    level = LevelHigh;
            default: level = LevelMid;
        endcase
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            step <= Idle;
            measure <= 1'b0;
            band <= '0;
            code <= '0;
            clamped <= 1'b0;
            outcome <= Accepted;
            first <= 1'b0;
            stepped <= 1'b0;
            slower <= 1'b0;
            previous_band <= '0;
            previous_count <= '0;
            count_low <= '0;
        end else begin
            measure <= 1'b0;
            if (start) begin
                step <= Mid;
                measure <= 1'b1;
                band <= start_band;
                clamped <= 1'b0;
                first <= 1'b1;
                stepped <= 1'b0;
            end else if (window_done && (window_count == CountFull)) begin
                // A window that never closed means the reference stopped
                if (step == Mid || step == Low || step == High) begin
                    step <= Finished;
                    outcome <= NoReference;
                end
            end else if (window_done) begin
                case (step)
                    Mid: begin
                        if (first) begin
                            first <= 1'b0;
                            slower <= above;
                            if (!above && !below) begin
                                step <= Low;
                                measure <= 1'b1;
                            end else if (above ? band == 3'd7 : band == 3'd0) begin
                                step <= Low;
                                measure <= 1'b1;
                            end else begin
                                previous_band <= band;
                                previous_count <= window_count;
                                band <= above ? band + 3'd1 : band - 3'd1;
                                measure <= 1'b1;
                            end
                        end else if (turned || at_end) begin
                            if (keep_previous) band <= previous_band;
                            step <= Low;
                            measure <= 1'b1;
                        end else begin
                            previous_band <= band;
                            previous_count <= window_count;
                            band <= slower ? band + 3'd1 : band - 3'd1;
                            measure <= 1'b1;
                        end
                    end
                    Low: begin
                        count_low <= window_count;
                        step <= High;
                        measure <= 1'b1;
                    end
                    High: begin
                        if (verdict == 2'd0) begin
                            code <= code_next;
                            clamped <= clamped_next;
                            outcome <= Accepted;
                            step <= Finished;
                        end else if (verdict == 2'd3 || stepped
                                     || (verdict == 2'd1 && band == 3'd7)
                                     || (verdict == 2'd2 && band == 3'd0)) begin
                            outcome <= NoBand;
                            step <= Finished;
                        end else begin
                            // One step toward the target, counted once more
                            band <= (verdict == 2'd1) ? band + 3'd1 : band - 3'd1;
                            stepped <= 1'b1;
                            step <= Low;
                            measure <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
