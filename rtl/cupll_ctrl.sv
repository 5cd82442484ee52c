// cupll controller

`timescale 1ps/1ps

module cupll_ctrl (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       clk_div,
    input  logic       clk_watch,
    input  logic       dn,
    input  logic       cfg_we,
    input  logic [2:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    output logic [7:0] cfg_rdata,
    output logic       bias_en,
    output logic [2:0] band,
    output logic [2:0] code,
    output logic       cp_en,
    output logic       sel_lo,
    output logic       sel_mid,
    output logic       sel_hi,
    output logic       sel_loop,
    output logic       pre_en,
    output logic       div_rst,
    output logic [2:0] divn,
    output logic       sel_pll,
    output logic       sel_ref,
    output logic       dead_pll,
    output logic       dead_ref,
    output logic       lock,
    output logic       lol,
    output logic       lor,
    output logic       noband,
    output logic       calibrated,
    output logic       error,
    output logic [3:0] state
);

    logic ref_rst_n, div_rst_n, watch_rst_n;
    logic [9:0] ref_gray;
    logic ref_toggle, div_toggle;
    logic enable, manual, bypass, enable_div, bypass_div;
    logic [2:0] band_set, code_set;
    logic [9:0] ref_count, window_count;
    logic window_start, window_done, window_exact;
    logic [1:0] window_length;
    logic ref_idle, ref_idle_watch, dn_stuck, pump_on;
    logic divreset_request, divreset_ack;
    logic calibrate_start, calibrate_measure, calibrate_pump, calibrate_finished, calibrate_clamped;
    logic [1:0] calibrate_level, calibrate_outcome;
    logic [2:0] calibrate_band, calibrate_code;
    logic lock_window_start, lock_windows, lock_run, lock_missed;

    // Upper data bits are reserved
    logic unused_data;
    assign unused_data = ^cfg_wdata[7:3];

    // Reset release in each clock domain
    ctrl_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    ctrl_reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_n_sync(div_rst_n));
    ctrl_reset_sync watch_reset (.clk(clk_watch), .rst_n(rst_n), .rst_n_sync(watch_rst_n));

    // Start the bias on the first reference edge after the reset, once the supply is good. It
    // then stays on until rst_n, because the reference watch runs from the ring.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) bias_en <= 1'b0;
        else bias_en <= 1'b1;
    end

    // Reference domain
    ctrl_refcount reference_counter (
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .toggle_rst_n(rst_n),
        .gray(ref_gray),
        .toggle(ref_toggle)
    );

    ctrl_regs registers (
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .cfg_we(cfg_we),
        .cfg_addr(cfg_addr),
        .cfg_wdata(cfg_wdata[2:0]),
        .cfg_rdata(cfg_rdata),
        .flags({calibrate_clamped, error, calibrated, noband, lor, lol, lock}),
        .band_now(band),
        .code_now(code),
        .enable(enable),
        .manual(manual),
        .bypass(bypass),
        .divn(divn),
        .band_set(band_set),
        .code_set(code_set)
    );

    // Divided clock seen from the reference
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) div_toggle <= 1'b0;
        else div_toggle <= ~div_toggle;
    end

    ctrl_activity #(.Limit(8)) divided_check (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .toggle(div_toggle),
        .lost(dead_pll)
    );

    // Mode bits into the divided-clock domain. DIVN, BAND, CODE and manual need no synchroniser,
    // because they cannot change while enable is high.
    ctrl_sync #(.Width(2)) mode_synchroniser (
        .clk(clk_div),
        .rst_n(div_rst_n),
        .in({enable, bypass}),
        .out({enable_div, bypass_div})
    );

    ctrl_watchdog watchdog (
        .clk_watch(clk_watch),
        .watch_rst_n(watch_rst_n),
        .clk_div(clk_div),
        .div_rst_n(div_rst_n),
        .ref_seen(bias_en),
        .ref_toggle(ref_toggle),
        .dn(dn),
        .locked(state == 4'd6),
        .rearm(state == 4'd0),
        .lor(lor),
        .dead_ref(dead_ref),
        .ref_idle(ref_idle_watch),
        .ref_idle_div(ref_idle),
        .dn_stuck(dn_stuck)
    );

    ctrl_divreset divider_reset (
        .clk_div(clk_div),
        .div_rst_n(div_rst_n),
        .ref_clk(ref_clk),
        .ref_rst_n(ref_rst_n),
        .clk_watch(clk_watch),
        .watch_rst_n(watch_rst_n),
        .request(divreset_request),
        .ref_lost(ref_idle_watch),
        .div_rst(div_rst),
        .ack(divreset_ack)
    );

    // Count windows, shared by calibration and the lock detector
    assign window_start = calibrate_measure | lock_window_start;
    assign window_length = lock_windows ? 2'd0 : (calibrate_pump ? 2'd2 : 2'd1);

    ctrl_window window (
        .clk_div(clk_div),
        .rst_n(div_rst_n),
        .gray(ref_gray),
        .start(window_start),
        .settle(!lock_window_start),
        .length(window_length),
        .repeat_window(lock_windows),
        .ref_count(ref_count),
        .done(window_done),
        .count(window_count),
        .exact(window_exact)
    );

    ctrl_calibrate calibration (
        .clk_div(clk_div),
        .rst_n(div_rst_n),
        .start(calibrate_start),
        .start_band(band),
        .window_done(window_done),
        .window_count(window_count),
        .measure(calibrate_measure),
        .pump(calibrate_pump),
        .level(calibrate_level),
        .band(calibrate_band),
        .code(calibrate_code),
        .clamped(calibrate_clamped),
        .finished(calibrate_finished),
        .outcome(calibrate_outcome)
    );

    ctrl_lockdet lock_detector (
        .clk_div(clk_div),
        .rst_n(div_rst_n),
        .clear(!lock_windows),
        .window_done(window_done),
        .window_exact(window_exact),
        .locked(lock_run),
        .missed(lock_missed)
    );

    ctrl_sequencer sequencer (
        .clk_div(clk_div),
        .rst_n(div_rst_n),
        .enable(enable_div),
        .manual(manual),
        .bypass(bypass_div),
        .divn(divn),
        .band_set(band_set),
        .code_set(code_set),
        .ref_count(ref_count),
        .ref_idle(ref_idle),
        .dn_stuck(dn_stuck),
        .divreset_ack(divreset_ack),
        .divreset_request(divreset_request),
        .calibrate_start(calibrate_start),
        .calibrate_pump(calibrate_pump),
        .calibrate_level(calibrate_level),
        .calibrate_finished(calibrate_finished),
        .calibrate_outcome(calibrate_outcome),
        .calibrate_band(calibrate_band),
        .calibrate_code(calibrate_code),
        .lock_window_start(lock_window_start),
        .lock_windows(lock_windows),
        .lock_run(lock_run),
        .lock_missed(lock_missed),
        .state(state),
        .band(band),
        .code(code),
        .sel_lo(sel_lo),
        .sel_mid(sel_mid),
        .sel_hi(sel_hi),
        .sel_loop(sel_loop),
        .pre_en(pre_en),
        .pump_on(pump_on),
        .sel_pll(sel_pll),
        .sel_ref(sel_ref),
        .lock(lock),
        .lol(lol),
        .noband(noband),
        .calibrated(calibrated),
        .error(error)
    );

    // A reference stuck in LOCKED stops the pump at once
    assign cp_en = pump_on & ~dn_stuck;

endmodule
