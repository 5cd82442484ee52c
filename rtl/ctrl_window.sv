// Count windows in reference cycles

`timescale 1ps/1ps

module ctrl_window (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic [9:0] gray,
    input  logic       start,
    input  logic       settle,
    input  logic [1:0] length,
    input  logic       repeat_window,
    output logic [9:0] ref_count,
    output logic       done,
    output logic [9:0] count,
    output logic       exact
);

    localparam logic [1:0] Length32 = 2'd0;
    localparam logic [1:0] Length64 = 2'd1;

    logic [9:0] gray_meta, gray_sync, gray_rise;
    logic [9:0] mark, moved, span;
    logic [1:0] length_held;
    logic waiting, counting;
    logic [9:0] edges, edges_next;
    logic closing, full;

    // Sample the Gray count on the falling edge, half a period from the aligned edges
    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    // Move to the rising edge, then convert, so the conversion has a whole period
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            gray_rise <= '0;
            ref_count <= '0;
        end else begin
            gray_rise <= gray_sync;
            ref_count <= gray_to_binary(gray_rise);
        end
    end

    function automatic logic [9:0] gray_to_binary(input logic [9:0] value);
        logic [9:0] result;
        result = value;
        for (int shift = 1; shift < 10; shift++) result = result ^ (value >> shift);
        return result;
    endfunction

    always_comb begin
        case (length_held)
            Length32: span = 10'd32;
            Length64: span = 10'd64;
            default:  span = 10'd128;
        endcase
    end

    assign moved = ref_count - mark;
    assign edges_next = (edges == 10'd1023) ? edges : edges + 10'd1;
    assign closing = moved >= span;

    // A full counter ends the window, because only a stopped reference lets it fill
    assign full = edges_next == 10'd1023;

    // Settle, then count divided edges until the reference has moved by the span
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            mark <= '0;
            length_held <= Length32;
            waiting <= 1'b0;
            counting <= 1'b0;
            edges <= '0;
            count <= '0;
            done <= 1'b0;
            exact <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                mark <= ref_count;
                length_held <= length;
                waiting <= settle;
                counting <= !settle;
                edges <= '0;
            end else if (waiting) begin
                // Settle for at least one whole reference cycle
                if (moved >= 10'd2) begin
                    mark <= ref_count;
                    waiting <= 1'b0;
                    counting <= 1'b1;
                end
            end else if (counting) begin
                edges <= edges_next;
                if (closing || full) begin
                    done <= 1'b1;
                    count <= edges_next;
                    exact <= (moved == span) && (edges_next == span);
                    if (repeat_window) begin
                        mark <= ref_count;
                        edges <= '0;
                    end else begin
                        counting <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
