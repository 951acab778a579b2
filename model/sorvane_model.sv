// Real-number model of the sorvane converter around the control RTL. Voltages are in volts, times in ns.
`timescale 1ns / 1ps

module sorvane_cvc (
    input  logic ck1,
    input  logic ck2,
    input  logic bias_pd,
    input  real  cx_pf,
    input  real  vr1,
    input  real  c_r_pf,
    input  real  slope_mv_per_pf,
    input  real  offset_mv,
    output real  vc
);

    initial vc = 0.0;

    // the output settles within each phase; it holds while the op-amp is off
    always @(posedge ck1)
        if (bias_pd === 1'b0) vc = vr1 + 1e-3 * (slope_mv_per_pf * (cx_pf - c_r_pf) + offset_mv);

    always @(posedge ck2)
        if (bias_pd === 1'b0) vc = vr1;

endmodule


module sorvane_integrator #(
    parameter real C1_RATIO = 10.0 / 16.0,
    parameter real C1H_RATIO = 5.0 / 16.0
) (
    input  logic ck1,
    input  logic ck2,
    input  logic int_rst,
    input  logic hx,
    input  logic bias_pd,
    input  real  vc,
    input  real  vr1,
    input  real  gain_error,
    input  real  opamp_offset,
    input  real  charge_offset,
    input  real  first_gain_error,
    input  real  first_offset,
    output real  vo
);

    real sample;

    initial begin
        vo = 0.0;
        sample = 0.0;
    end

    // C1 (and C1H in a reset cycle) takes VC when ck1 opens its switch
    always @(negedge ck1)
        if (bias_pd === 1'b0) sample = vc;

    // offset-storing reset, B in unity gain and C2's output plate on VR1
    always @(posedge int_rst or negedge bias_pd)
        if (bias_pd === 1'b0 && int_rst === 1'b1) vo = vr1;

    // transfer into C2; the first one of a ramp carries C1H
    always @(posedge ck2)
        if (bias_pd === 1'b0 && int_rst === 1'b0) begin
            if (hx === 1'b1)
                vo = vr1 + (C1_RATIO + C1H_RATIO) * (1.0 + first_gain_error) * (sample - vr1 + first_offset);
            else
                vo = vo + C1_RATIO * (1.0 + gain_error) * (sample - vr1 + opamp_offset + charge_offset);
        end

endmodule


module sorvane_comparator (
    input  logic cmp_clk,
    input  logic clear,
    input  real  vo,
    input  real  vcr,
    input  real  offset,
    input  real  delay_ns,
    input  real  settle_ns,
    input  logic unbiased_decision,
    output logic trip
);

    realtime biased_at;
    logic    decision;

    initial begin
        trip = 1'b0;
        biased_at = 0;
    end

    // the SR latch is cleared while the bias is off
    always @(posedge clear) trip <= 1'b0;
    always @(negedge clear) biased_at = $realtime;

    // Until the preamp's bias has settled the StrongARM decides on its own imbalance, and the latch
    // keeps that stale decision until the next one.
    always @(posedge cmp_clk)
        if (clear === 1'b0) begin
            if ($realtime - biased_at < settle_ns) decision = unbiased_decision;
            else decision = (vo - vcr > offset);
            trip <= #(delay_ns) decision;
        end

endmodule


module sorvane_power (
    input  logic CLK,
    input  logic RST_N,
    input  logic PD,
    output logic core_clk,
    output logic core_rst_n,
    output logic core_pd,
    input  logic pd_ack,
    input  logic ready,
    output logic vdds,
    input  logic c_ck1,
    input  logic c_ck2,
    input  logic c_ck2a,
    input  logic c_int_rst,
    input  logic c_hx,
    input  logic c_cmp_clk,
    input  logic c_bias_pd,
    input  logic c_fout,
    output logic ck1,
    output logic ck2,
    output logic ck2a,
    output logic int_rst,
    output logic hx,
    output logic cmp_clk,
    output logic bias_pd,
    output logic FOUT
);

    logic sleep, sleep_b, por_b, por_d, iso, iso_late;

    assign core_pd = PD;

    // power-down latch, set by the acknowledgement while PD is high and cleared by PD low
    // It starts cleared, so a chip that powers up with PD high enters power-down through the logic.
    initial sleep = 1'b0;
    always @*
        if (core_pd === 1'b0) sleep = 1'b0;
        else if (pd_ack === 1'b1) sleep = 1'b1;
    assign sleep_b = ~sleep;

    // header: on over about 20 ns, off well after the isolation has closed
    assign #(20, 10) vdds = sleep_b;

    // power-on reset, held by the RC for 20 ns after the rail is sensed high
    assign por_b = ~(vdds & sleep_b);
    assign #20 por_d = por_b;
    assign core_rst_n = ~(por_d | ~RST_N);

    assign core_clk = CLK & sleep_b;

    // isolation
    // The AND gates act at once and the OR gates 5 ns later, so ck1 is off before ck2 is on.
    assign iso = ~(ready & core_rst_n & sleep_b);
    assign #(5, 0) iso_late = iso;

    assign ck1     = c_ck1 & ~iso;
    assign hx      = c_hx & ~iso;
    assign cmp_clk = c_cmp_clk & ~iso;
    assign FOUT    = c_fout & ~iso;
    assign ck2     = c_ck2 | iso_late;
    assign ck2a    = c_ck2a | iso_late;
    assign int_rst = c_int_rst | iso_late;
    assign bias_pd = c_bias_pd | iso_late;

endmodule


module sorvane_model (
    input  logic CLK,
    input  logic RST_N,
    input  logic PD,
    input  real  cx_pf,
    output logic FOUT
);

    // parameters from the block runs
    real vr1, vr2, vcr;
    real c_r_pf, cvc_slope_mv_per_pf, cvc_offset_mv;
    real int_gain_error_pct, opamp_b_offset_mv, c1_charge_fc, c1_pf;
    real first_gain_error_pct, first_offset_mv;
    real comparator_offset_mv, comparator_delay_ns, bias_start_us, unbiased_decision;

    real vc, vo;
    logic core_clk, core_rst_n, core_pd, pd_ack, ready, vdds, trip;
    logic core_ck1, core_ck2, core_ck2a, core_int_rst, core_hx, core_cmp_clk, core_bias_pd, core_fout;
    logic c_ck1, c_ck2, c_ck2a, c_int_rst, c_hx, c_cmp_clk, c_bias_pd, c_fout;
    logic ck1, ck2, ck2a, int_rst, hx, cmp_clk, bias_pd;

    task automatic load_parameters;
        string path, name;
        real value;
        int file, count, seen;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        seen = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) $fatal(1, "%s: unreadable line", path);
            seen++;
            if (name == "vr1") vr1 = value;
            else if (name == "vr2") vr2 = value;
            else if (name == "vcr") vcr = value;
            else if (name == "c_r_pf") c_r_pf = value;
            else if (name == "cvc_slope_mv_per_pf") cvc_slope_mv_per_pf = value;
            else if (name == "cvc_offset_mv") cvc_offset_mv = value;
            else if (name == "int_gain_error_pct") int_gain_error_pct = value;
            else if (name == "opamp_b_offset_mv") opamp_b_offset_mv = value;
            else if (name == "c1_charge_fc") c1_charge_fc = value;
            else if (name == "c1_pf") c1_pf = value;
            else if (name == "first_gain_error_pct") first_gain_error_pct = value;
            else if (name == "first_offset_mv") first_offset_mv = value;
            else if (name == "comparator_offset_mv") comparator_offset_mv = value;
            else if (name == "comparator_delay_ns") comparator_delay_ns = value;
            else if (name == "bias_start_us") bias_start_us = value;
            else if (name == "unbiased_decision") unbiased_decision = value;
            else $fatal(1, "%s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (seen != 16) $fatal(1, "%s: %0d parameters where the model takes 16", path, seen);
        if ($value$plusargs("vcr=%f", value)) vcr = value;
    endtask

    initial load_parameters();

    sorvane_power power (
        .CLK(CLK), .RST_N(RST_N), .PD(PD),
        .core_clk(core_clk), .core_rst_n(core_rst_n), .core_pd(core_pd), .pd_ack(pd_ack), .ready(ready),
        .vdds(vdds),
        .c_ck1(c_ck1), .c_ck2(c_ck2), .c_ck2a(c_ck2a), .c_int_rst(c_int_rst), .c_hx(c_hx),
        .c_cmp_clk(c_cmp_clk), .c_bias_pd(c_bias_pd), .c_fout(c_fout),
        .ck1(ck1), .ck2(ck2), .ck2a(ck2a), .int_rst(int_rst), .hx(hx), .cmp_clk(cmp_clk),
        .bias_pd(bias_pd), .FOUT(FOUT)
    );

    sorvane_ctrl core (
        .CLK(core_clk), .RST_N(core_rst_n), .PD(core_pd), .TRIP(trip),
        .ck1(core_ck1), .ck2(core_ck2), .ck2a(core_ck2a), .int_rst(core_int_rst), .hx(core_hx),
        .cmp_clk(core_cmp_clk), .bias_pd(core_bias_pd), .FOUT(core_fout), .pd_ack(pd_ack), .ready(ready)
    );

    // outputs of the switched rail are unknown while it is down
    assign c_ck1     = vdds ? core_ck1 : 1'bx;
    assign c_ck2     = vdds ? core_ck2 : 1'bx;
    assign c_ck2a    = vdds ? core_ck2a : 1'bx;
    assign c_int_rst = vdds ? core_int_rst : 1'bx;
    assign c_hx      = vdds ? core_hx : 1'bx;
    assign c_cmp_clk = vdds ? core_cmp_clk : 1'bx;
    assign c_bias_pd = vdds ? core_bias_pd : 1'bx;
    assign c_fout    = vdds ? core_fout : 1'bx;

    sorvane_cvc cvc (
        .ck1(ck1), .ck2(ck2), .bias_pd(bias_pd), .cx_pf(cx_pf), .vr1(vr1), .c_r_pf(c_r_pf),
        .slope_mv_per_pf(cvc_slope_mv_per_pf), .offset_mv(cvc_offset_mv), .vc(vc)
    );

    sorvane_integrator integrator (
        .ck1(ck1), .ck2(ck2), .int_rst(int_rst), .hx(hx), .bias_pd(bias_pd), .vc(vc), .vr1(vr1),
        .gain_error(1e-2 * int_gain_error_pct), .opamp_offset(1e-3 * opamp_b_offset_mv),
        .charge_offset(1e-3 * c1_charge_fc / c1_pf), .first_gain_error(1e-2 * first_gain_error_pct),
        .first_offset(1e-3 * first_offset_mv), .vo(vo)
    );

    sorvane_comparator comparator (
        .cmp_clk(cmp_clk), .clear(bias_pd), .vo(vo), .vcr(vcr), .offset(1e-3 * comparator_offset_mv),
        .delay_ns(comparator_delay_ns), .settle_ns(1e3 * bias_start_us),
        .unbiased_decision(unbiased_decision != 0.0), .trip(trip)
    );

endmodule
