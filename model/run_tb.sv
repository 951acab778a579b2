// Converter model from power-down release through a few ramps at one sensor value.
`timescale 1ns / 1ps

module sorvane_run;

    localparam real SLOT_NS = 62.5;
    localparam real CYCLE_NS = 8 * SLOT_NS;
    localparam int MAX_CYCLES = 400;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic PD = 1'b1;
    logic FOUT;
    real cx_pf;
    int ramps;
    bit steps_only;

    sorvane_model dut (.CLK(CLK), .RST_N(RST_N), .PD(PD), .cx_pf(cx_pf), .FOUT(FOUT));

    always #(SLOT_NS / 2) CLK = ~CLK;

    realtime ramp_start, last_edge;
    real first_mv, step_mv, previous_vo;
    int edges, transfers;
    bit first_seen, step_seen;

    initial begin
        if (!$value$plusargs("cx=%f", cx_pf)) $fatal(1, "no +cx=PF given");
        if (!$value$plusargs("ramps=%d", ramps)) ramps = 3;
        steps_only = $test$plusargs("steps");
        edges = 0;
        transfers = 0;
        first_seen = 0;
        step_seen = 0;
        ramp_start = 0;

        #100 RST_N = 1'b1;
        #200 PD = 1'b0;
    end

    // the first ramp after wake starts with the reset cycle that ends the wake wait
    always @(negedge dut.int_rst)
        if (edges == 0 && ramp_start == 0) ramp_start = $realtime - 3 * SLOT_NS;

    // output after each of the first two transfers of that ramp
    bit with_half;
    always @(posedge dut.ck2) #1 with_half = (dut.hx === 1'b1);

    always @(negedge dut.ck2)
        if (!PD && ramp_start != 0 && !step_seen) begin
            if (with_half) begin
                first_mv = 1e3 * (dut.vo - dut.vr1);
                first_seen = 1;
            end else if (first_seen) begin
                step_mv = 1e3 * (dut.vo - previous_vo);
                step_seen = 1;
                $display("first_mv = %.6f", first_mv);
                $display("step_mv = %.6f", step_mv);
            end
            previous_vo = dut.vo;
        end

    always @(FOUT)
        if (!PD && $realtime > 300) begin
            edges++;
            $display("n%0d = %0d", edges, $rtoi(($realtime - (edges == 1 ? ramp_start : last_edge)) / CYCLE_NS + 0.5));
            $display("t%0d_ns = %.3f", edges, $realtime);
            last_edge = $realtime;
        end

    always @(posedge CLK) begin
        if ((steps_only && step_seen) || (!steps_only && edges >= ramps)) $finish;
        if ($realtime > 300 + MAX_CYCLES * CYCLE_NS) begin
            $display("timeout = 1");
            $finish;
        end
    end

endmodule
