// controller and divider for the behavioural loop
`timescale 1ps/1ps

module cupll_model(
    input rst_n,
    input ref_source,
    input ring,
    input clk_watch,
    input dn,
    input cfg_we,
    input [2:0] cfg_addr,
    input [7:0] cfg_wdata,
    output reg clk_div = 1'b0,
    output fine,
    output hold_high,
    output hold_low,
    output reg cut = 1'b0,
    output [7:0] cfg_rdata,
    output bias_en,
    output [2:0] band,
    output [2:0] code,
    output cp_en,
    output sel_lo,
    output sel_mid,
    output sel_hi,
    output sel_loop,
    output pre_en,
    output div_rst,
    output [2:0] divn,
    output sel_pll,
    output sel_ref,
    output dead_pll,
    output dead_ref,
    output lock,
    output lol,
    output lor,
    output noband,
    output calibrated,
    output error,
    output [3:0] state_out
);

    reg [3:0] count = 4'd0;
    reg level = 1'b0;
    reg [3:0] cut_state [0:15];
    reg [15:0] cut_after [0:15];
    reg [15:0] cut_cycles [0:15];
    reg cut_level [0:15];
    integer cuts = 0;
    integer step = 0;
    integer waited = 0;
    integer held = 0;
    integer triggered = 0;
    integer falling = 0;
    integer file, fields, rows;
    reg [31:0] read_state, read_after, read_cycles, read_level;
    wire [3:0] state;
    wire [3:0] modulus = 4'd8 + {1'b0, divn};

    // The ring runs only with the bias on. Gate it here, because a gate in the deck made d_cosim
    // drop about one reference edge in 200.
    wire ring_on = ring & bias_en;
    wire watch_on = clk_watch & bias_en;

    // read the reference cuts, one a row: state (15 for any), cycles after it, cycles held, level
    initial begin
        file = $fopen("cuts.txt", "r");
        if (file == 0) begin
            $display("cupll_model: cuts.txt is missing");
            $finish;
        end
        rows = 0;
        fields = $fscanf(file, "%d %d %d %d\n", read_state, read_after, read_cycles, read_level);
        while (fields == 4 && rows < 16) begin
            cut_state[rows] = read_state;
            cut_after[rows] = read_after;
            cut_cycles[rows] = read_cycles;
            cut_level[rows] = read_level;
            rows = rows + 1;
            fields = $fscanf(file, "%d %d %d %d\n", read_state, read_after, read_cycles, read_level);
        end
        $fclose(file);
        cuts = rows;
        $display("cupll_model: %0d reference cuts", cuts);

        // A low cut at once with no wait leaves the reference dead from power-up.
        if (cuts > 0 && cut_state[0] == 4'd15 && cut_after[0] == 0 && !cut_level[0]) begin
            cut = 1'b1;
            level = 1'b0;
        end
    end

    // Cut the reference once the controller has been in the row's state for its cycles: high
    // on a rising source edge, low on a falling one, so the pin holds without a glitch. Restore
    // it on a rising source edge.
    wire ref_clk = cut ? level : ref_source;

    // The deck applies the cuts to the PFD's reference itself, because d_cosim can drop an output
    // that follows another by a few ps, and it did so with about one reference edge in 1000.
    assign hold_high = cut & level;
    assign hold_low = cut & ~level;

    always @(posedge ref_source) begin
        if (cut) begin
            held = held + 1;
            if (held >= cut_cycles[step]) begin
                cut <= 1'b0;
                step = step + 1;
                triggered = 0;
                waited = 0;
            end
        end else if (step < cuts) begin
            if (cut_state[step] == 4'd15 || state == cut_state[step])
                triggered = 1;
            if (triggered && waited >= cut_after[step]) begin
                held = 0;
                if (cut_level[step]) begin
                    cut <= 1'b1;
                    level <= 1'b1;
                end else
                    falling = 1;
            end else if (triggered)
                waited = waited + 1;
        end
    end

    always @(negedge ref_source)
        if (falling) begin
            falling = 0;
            cut <= 1'b1;
            level <= 1'b0;
        end

    // Flag the ring edge that raises clk_div from three edges ahead, because fine reaches the
    // oscillator through the cosim's output delay, which is longer than a ring period
    assign fine = count >= modulus - 4'd3 && !div_rst;

    // divide the ring by 8 + p, high for the first half
    always @(posedge ring_on or posedge div_rst)
        if (div_rst) begin
            count <= 4'd0;
            clk_div <= 1'b0;
        end else if (count == modulus - 4'd1) begin
            count <= 4'd0;
            clk_div <= 1'b1;
        end else begin
            count <= count + 4'd1;
            if (count == modulus / 2 - 4'd1)
                clk_div <= 1'b0;
        end

    cupll_ctrl controller(
        .rst_n(rst_n), .ref_clk(ref_clk), .clk_div(clk_div), .clk_watch(watch_on), .dn(dn),
        .cfg_we(cfg_we), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_rdata(cfg_rdata),
        .bias_en(bias_en), .band(band), .code(code), .cp_en(cp_en),
        .sel_lo(sel_lo), .sel_mid(sel_mid), .sel_hi(sel_hi), .sel_loop(sel_loop), .pre_en(pre_en),
        .div_rst(div_rst), .divn(divn), .sel_pll(sel_pll), .sel_ref(sel_ref),
        .dead_pll(dead_pll), .dead_ref(dead_ref), .lock(lock), .lol(lol), .lor(lor),
        .noband(noband), .calibrated(calibrated), .error(error), .state(state));

    assign state_out = state;

endmodule
