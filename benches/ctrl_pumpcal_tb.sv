// pump calibration testbench
`timescale 1ps/1ps

module ctrl_pumpcal_tb;

  logic [9:0] count_lo;
  logic [9:0] count_hi;
  wire [1:0] verdict;
  wire [2:0] code;
  wire clamped;

  string path;
  integer file;
  integer matched;
  integer low;
  integer high;
  integer pairs;

  ctrl_pumpcal dut (
    .count_lo(count_lo),
    .count_hi(count_hi),
    .verdict(verdict),
    .code(code),
    .clamped(clamped)
  );

  initial begin
    // open the list of count pairs
    if (!$value$plusargs("pairs=%s", path)) $fatal(1, "no +pairs=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", path);

    // apply each pair and print the decision
    pairs = 0;
    matched = $fscanf(file, "%d %d\n", low, high);
    while (matched == 2) begin
      if (low < 0 || low > 1023 || high < 0 || high > 1023) $fatal(1, "count out of range: %0d %0d", low, high);
      count_lo = low[9:0];
      count_hi = high[9:0];
      #1;
      $display("pumpcal %0d %0d %0d %0d %0d", count_lo, count_hi, verdict, code, clamped);
      pairs = pairs + 1;
      matched = $fscanf(file, "%d %d\n", low, high);
    end
    if (matched != -1) $fatal(1, "unreadable line after %0d pairs", pairs);
    $fclose(file);
    $display("pumpcal pairs %0d", pairs);
    $finish;
  end

endmodule
