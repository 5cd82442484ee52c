// Pump calibration rule over a list of counts

`timescale 1ps/1ps

module ctrl_pumpcal_tb;

    logic [9:0] count_lo, count_hi;
    logic [1:0] verdict;
    logic [2:0] code;
    logic clamped;
    int file, low, high, pairs;
    string path;

    ctrl_pumpcal rule (.*);

    // Read pairs and print the rule's answer for each
    initial begin
        if (!$value$plusargs("pairs=%s", path)) $fatal(1, "no +pairs= file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        pairs = 0;
        while ($fscanf(file, "%d %d\n", low, high) == 2) begin
            count_lo = 10'(low);
            count_hi = 10'(high);
            #1;
            $display("pair %0d %0d %0d %0d %0d", low, high, verdict, code, clamped);
            pairs++;
        end
        $fclose(file);
        $display("done %0d", pairs);
        $finish;
    end

endmodule
