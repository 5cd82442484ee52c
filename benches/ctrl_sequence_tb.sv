// Controller sequence around an ideal loop

`timescale 1ps/1fs

module ctrl_sequence_tb;

    // Typical ring bench, GHz at v_lo, v_mid and v_hi
    real frequency [8][3] = '{
        '{3.435, 4.513, 5.567}, '{2.746, 3.660, 4.575}, '{2.181, 2.924, 3.677},
        '{1.861, 2.501, 3.152}, '{1.494, 2.010, 2.535}, '{1.334, 1.795, 2.265},
        '{1.178, 1.586, 2.002}, '{1.075, 1.448, 1.827}};

    logic rst_n = 1'b1;
    logic ref_clk = 1'b0, ref_running = 1'b1, ref_level = 1'b0;
    logic ring = 1'b0, clk_div = 1'b0, clk_watch = 1'b0;
    logic up = 1'b0, dn = 1'b0;
    logic cfg_we = 1'b0;
    logic [2:0] cfg_addr = 3'd0;
    logic [7:0] cfg_wdata = 8'd0;

    logic [7:0] cfg_rdata;
    logic bias_en, cp_en, sel_lo, sel_mid, sel_hi, sel_loop, pre_en, div_rst;
    logic sel_pll, sel_ref, dead_pll, dead_ref, lock, lol, lor, noband, calibrated, error;
    logic [2:0] band, code, divn;
    logic [3:0] state;

    cupll_ctrl dut (.*);

    int n = 15, stop_state = -1, divide_count = 0;
    real scale = 1.0, offset = 0.0, phase = 100.0, pull_in = 300000.0, stop_delay = 0.0;
    real stop_length = 300000.0, run_length = 12000000.0, loop_since = 0.0, last_ref = 0.0;
    logic aligned = 1'b0, stopped_once = 1'b0;
    string scenario = "cold";

    // Reference, held at a level while stopped
    always begin
        #2000;
        if (ref_running) begin
            ref_clk = ~ref_clk;
            if (ref_clk) last_ref = $realtime;
        end else begin
            ref_clk = ref_level;
        end
    end

    // Ring period from band and vtune; the loop runs at N times the reference once pulled in
    function automatic real ring_period();
        real ghz;
        if ((^{band, sel_lo, sel_hi, sel_loop}) === 1'bx) return 400.0;
        if (sel_loop && aligned) return 4000.0 / n / (1.0 + offset);
        if (sel_lo) ghz = frequency[band][0];
        else if (sel_hi) ghz = frequency[band][2];
        else ghz = frequency[band][1];
        return 1000.0 / (ghz * scale);
    endfunction

    initial forever begin
        // The ring runs only with the bias on
        if (bias_en !== 1'b1) begin
            ring = 1'b0;
            wait (bias_en === 1'b1);
        end
        if (sel_loop && !aligned && $realtime - loop_since >= pull_in) begin
            // Pull-in done: put the divided edge a fixed phase after a reference edge
            if (offset == 0.0) begin
                @(posedge ref_clk);
                #(phase);

                // Pair the phase detector with this reference edge, as a settled loop does
                up = 1'b1;
                dn = 1'b0;
                divide_count = n - 1;
                ring = 1'b0;
            end
            aligned = 1'b1;
        end
        #(ring_period() / 2.0) ring = ~ring;
    end

    always @(posedge sel_loop) loop_since = $realtime;
    always @(negedge sel_loop) aligned = 1'b0;

    // Divider, held low in reset, and the ring by two
    always @(posedge ring or posedge div_rst) begin
        if (div_rst) begin
            divide_count = 0;
            clk_div = 1'b0;
        end else begin
            divide_count = (divide_count >= n - 1) ? 0 : divide_count + 1;
            clk_div = divide_count < (n + 1) / 2 ? (divide_count == 0 ? 1'b1 : clk_div) : 1'b0;
        end
    end

    always @(posedge ring) clk_watch = ~clk_watch;

    // Phase detector with a 30 ps reset
    always @(posedge ref_clk) up = 1'b1;
    always @(posedge clk_div) dn = 1'b1;
    always @(up or dn) if (up && dn) begin
        #30;
        up = 1'b0;
        dn = 1'b0;
    end

    // Register write on the reference clock
    task automatic write(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        cfg_addr = address;
        cfg_wdata = data;
        cfg_we = 1'b1;
        @(negedge ref_clk);
        cfg_we = 1'b0;
        cfg_addr = 3'd4;
    endtask

    // Log every change of state and flags
    always @(state) $display("state %0.0f %0d", $realtime, state);
    always @(lock) $display("flag %0.0f lock %0d", $realtime, lock);
    always @(lol) $display("flag %0.0f lol %0d", $realtime, lol);
    always @(lor) $display("flag %0.0f lor %0d %0.0f", $realtime, lor, last_ref);
    always @(bias_en) $display("flag %0.0f bias_en %0d", $realtime, bias_en);
    always @(noband) $display("flag %0.0f noband %0d", $realtime, noband);
    always @(error) $display("flag %0.0f error %0d", $realtime, error);
    always @(sel_pll or sel_ref) $display("mux %0.0f %0d %0d", $realtime, sel_pll, sel_ref);

    // Stop the reference once, some time after a chosen state is entered
    always @(state) if (int'(state) == stop_state && !stopped_once) begin
        stopped_once = 1'b1;
        #(stop_delay);
        ref_running = 1'b0;
        $display("stop %0.0f %0.0f", $realtime, last_ref);
        #(stop_length);
        ref_running = 1'b1;
        $display("restart %0.0f", $realtime);
    end

    initial begin
        void'($value$plusargs("scenario=%s", scenario));
        void'($value$plusargs("n=%d", n));
        void'($value$plusargs("scale=%f", scale));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("stop_state=%d", stop_state));
        void'($value$plusargs("stop_delay=%f", stop_delay));
        void'($value$plusargs("level=%d", ref_level));
        void'($value$plusargs("run=%f", run_length));
        if (scenario == "dead_start") ref_running = 1'b0;

        // Reset needs an edge in simulation, so it falls after time zero
        #1 rst_n = 1'b0;
        #10000 rst_n = 1'b1;
        if (scenario == "dead_start") begin
            #(stop_length) ref_running = 1'b1;
            $display("restart %0.0f", $realtime);
        end
        #20000;

        // Start band of every N, read in BIAS
        if (scenario == "table") begin
            for (int divide = 8; divide < 16; divide++) begin
                write(3'd1, 8'(divide - 8));
                #40000 $display("start %0d %0d", divide, band);
            end
        end

        // Cold start: N, then enable, with manual or bypass where asked
        write(3'd1, 8'(n - 8));
        if (scenario == "manual") begin
            write(3'd2, 8'd1);
            write(3'd3, 8'd3);
            write(3'd0, 8'b011);
        end else if (scenario == "bypass") begin
            write(3'd0, 8'b101);
        end else begin
            write(3'd0, 8'b001);
        end

        // Writes while enabled are refused and flagged
        if (scenario == "refused") begin
            #200000 write(3'd1, 8'd0);
            #100 $display("read %0.0f status %b divn %0d", $realtime, cfg_rdata, divn);
            write(3'd0, 8'b000);
            #20000 $display("read %0.0f status %b", $realtime, cfg_rdata);
        end

        #(run_length);
        cfg_addr = 3'd4;
        #100 $display("end %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %b", state, band, code, lock, lol, lor,
                      noband, calibrated, error, sel_pll, sel_ref, cp_en, cfg_rdata);
        $finish;
    end

endmodule
