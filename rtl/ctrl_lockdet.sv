// Lock detector

`timescale 1ps/1ps

module ctrl_lockdet (
    input  logic clk_div,
    input  logic rst_n,
    input  logic clear,
    input  logic window_done,
    input  logic window_exact,
    output logic locked,
    output logic missed
);

    logic [2:0] run;

    assign locked = run == 3'd4;

    // Four windows in a row of exactly 32, restarted by any other
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            run <= '0;
            missed <= 1'b0;
        end else begin
            missed <= 1'b0;
            if (clear) begin
                run <= '0;
            end else if (window_done) begin
                if (!window_exact) begin
                    run <= '0;
                    missed <= 1'b1;
                end else if (!locked) begin
                    run <= run + 3'd1;
                end
            end
        end
    end

endmodule
