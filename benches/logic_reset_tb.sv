// Controller reset test

`timescale 1ps/1ps

module logic_reset_tb;

    localparam int RefHalf = 2000;
    localparam int DivHalf = 1850;
    localparam int WatchHalf = 240;

    logic rst_n = 1'b1;
    logic ref_clk = 1'b0, clk_div = 1'b0, clk_watch = 1'b0;
    logic ref_running = 1'b1, ref_stopped_level = 1'b0;
    logic dn = 1'b0, cfg_we = 1'b0;
    logic [2:0] cfg_addr = 3'd0;
    logic [7:0] cfg_wdata = 8'd0;
    int checks = 0;

    logic [7:0] cfg_rdata;
    logic bias_en, cp_en, sel_lo, sel_mid, sel_hi, sel_loop, pre_en, div_rst;
    logic sel_pll, sel_ref, dead_pll, dead_ref, lock, lol, lor, noband, calibrated, error;
    logic [2:0] band, code, divn;
    logic [3:0] state;

    cupll_ctrl dut (.*);

    // Clocks, the reference held at a chosen level when stopped
    always #(RefHalf) ref_clk = ref_running ? ~ref_clk : ref_stopped_level;
    always #(DivHalf) clk_div = ~clk_div;
    always #(WatchHalf) clk_watch = ~clk_watch;

    `define SHOW(phase, port) begin $display("check %s %s %b", phase, `"port`", port); checks++; end

    // Print every output, and the read data at every address
    task automatic check_outputs(input string phase);
        for (int address = 0; address < 8; address++) begin
            cfg_addr = 3'(address);
            #1;
            $display("check %s cfg_rdata@%0d %b", phase, address, cfg_rdata);
            checks++;
        end
        cfg_addr = 3'd0;
        `SHOW(phase, bias_en)
        `SHOW(phase, band)
        `SHOW(phase, code)
        `SHOW(phase, cp_en)
        `SHOW(phase, sel_lo)
        `SHOW(phase, sel_mid)
        `SHOW(phase, sel_hi)
        `SHOW(phase, sel_loop)
        `SHOW(phase, pre_en)
        `SHOW(phase, div_rst)
        `SHOW(phase, divn)
        `SHOW(phase, sel_pll)
        `SHOW(phase, sel_ref)
        `SHOW(phase, dead_pll)
        `SHOW(phase, dead_ref)
        `SHOW(phase, lock)
        `SHOW(phase, lol)
        `SHOW(phase, lor)
        `SHOW(phase, noband)
        `SHOW(phase, calibrated)
        `SHOW(phase, error)
        `SHOW(phase, state)
    endtask

    // Assert the reset, check in it, release and check again
    task automatic reset_and_check(input string phase);
        $display("phase %s", phase);
        #20000 rst_n = 1'b0;
        #20000 check_outputs({phase, "_in_reset"});
        rst_n = 1'b1;
        #100000 check_outputs({phase, "_released"});
    endtask

    initial begin
        reset_and_check("running");

        ref_running = 1'b0;
        ref_stopped_level = 1'b1;
        reset_and_check("ref_stopped_high");

        ref_stopped_level = 1'b0;
        reset_and_check("ref_stopped_low");

        $display("done %0d", checks);
        $finish;
    end

endmodule
