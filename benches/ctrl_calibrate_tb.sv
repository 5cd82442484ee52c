// Band search and pump calibration over a list of count tables

`timescale 1ps/1ps

module ctrl_calibrate_tb;

    logic clk_div = 1'b0, rst_n = 1'b0;
    logic start = 1'b0, window_done = 1'b0;
    logic [2:0] start_band;
    logic [9:0] window_count;
    logic measure, pump, clamped, finished;
    logic [1:0] level, outcome;
    logic [2:0] band, code;
    int file, cases, mid_windows, pump_windows, value;
    int mid_counts[8], low_counts[8], high_counts[8];
    string path;

    ctrl_calibrate calibration (.*);

    always #500 clk_div = ~clk_div;

    // Answer each window request from the case's table, a few clocks later
    task automatic answer();
        @(posedge clk_div);
        repeat (3) @(posedge clk_div);
        case (level)
            2'd1: begin window_count <= 10'(low_counts[band]); pump_windows++; end
            2'd2: begin window_count <= 10'(high_counts[band]); pump_windows++; end
            default: begin window_count <= 10'(mid_counts[band]); mid_windows++; end
        endcase
        window_done <= 1'b1;
        @(posedge clk_div);
        window_done <= 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases= file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        window_count = '0;
        start_band = '0;
        #2000 rst_n = 1'b1;
        cases = 0;
        while ($fscanf(file, "%d", value) == 1) begin
            start_band = 3'(value);
            for (int index = 0; index < 8; index++) void'($fscanf(file, "%d", mid_counts[index]));
            for (int index = 0; index < 8; index++) void'($fscanf(file, "%d", low_counts[index]));
            for (int index = 0; index < 8; index++) void'($fscanf(file, "%d", high_counts[index]));
            mid_windows = 0;
            pump_windows = 0;

            // Start, then serve windows until the result is in
            @(posedge clk_div) start <= 1'b1;
            @(posedge clk_div) start <= 1'b0;
            @(posedge clk_div);
            while (!finished) begin
                if (measure) answer();
                else @(posedge clk_div);
                if (mid_windows + pump_windows > 20) $fatal(1, "case %0d does not finish", cases);
            end
            $display("case %0d %0d %0d %0d %0d %0d", outcome, band, code, clamped, mid_windows, pump_windows);
            cases++;
        end
        $fclose(file);
        $display("done %0d", cases);
        $finish;
    end

endmodule
