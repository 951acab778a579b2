// Self-checking testbench of the control logic around the converter model. Prints failures = N.
`timescale 1ns / 1ps

module sorvane_logic_bench;

    localparam real SLOT_NS = 62.5;
    localparam real CYCLE_NS = 8 * SLOT_NS;
    localparam real TOLERANCE_NS = 0.01;
    localparam int WAKE_CYCLES = 8;
    localparam real POR_NS = 20.0;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic PD = 1'b1;
    logic FOUT;
    real cx_pf = 12.0;

    sorvane_model dut (.CLK(CLK), .RST_N(RST_N), .PD(PD), .cx_pf(cx_pf), .FOUT(FOUT));

    always #(SLOT_NS / 2) CLK = ~CLK;

    int failures = 0;
    int checks = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %.3f ns: %s", $realtime, message);
    endtask

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) fail(message);
    endtask

    wire [7:0] outputs = {dut.ck1, dut.ck2, dut.ck2a, dut.int_rst, dut.hx, dut.cmp_clk, dut.bias_pd, FOUT};

    task automatic check_safe(input string where);
        check(outputs === 8'b0111_0010, $sformatf("%s: outputs %b are not the safe state 01110010", where, outputs));
    endtask

    // expected ramp length from the model's own equations
    function automatic int expected_steps(input real cx);
        real input_v, level;
        int steps;
        input_v = 1e-3 * (dut.cvc_slope_mv_per_pf * (cx - dut.c_r_pf) + dut.cvc_offset_mv);
        level = dut.vr1 + 15.0 / 16.0 * (1.0 + 1e-2 * dut.first_gain_error_pct)
                * (input_v + 1e-3 * dut.first_offset_mv);
        steps = 1;
        while (level - dut.vcr <= 1e-3 * dut.comparator_offset_mv && steps < 1000) begin
            level = level + 10.0 / 16.0 * (1.0 + 1e-2 * dut.int_gain_error_pct)
                    * (input_v + 1e-3 * dut.opamp_b_offset_mv + 1e-3 * dut.c1_charge_fc / dut.c1_pf);
            steps++;
        end
        return steps;
    endfunction

    // phase monitors
    realtime ck1_fall = -1e9, ck2_fall = -1e9, ck2a_fall = -1e9;

    always @(dut.ck1 or dut.ck2)
        if (dut.ck1 === 1'b1 && dut.ck2 === 1'b1) fail("ck1 and ck2 overlap");

    always @(negedge dut.ck1) ck1_fall = $realtime;
    always @(negedge dut.ck2a) ck2a_fall = $realtime;

    always @(posedge dut.ck2) begin
        check(dut.ck1 === 1'b0 && ck1_fall < $realtime, "ck2 rises before ck1 is off");
        if (dut.power.iso === 1'b0)
            check($realtime - ck1_fall >= SLOT_NS - TOLERANCE_NS,
                  $sformatf("ck2 rises %.3f ns after ck1 falls, inside the slot-3 gap", $realtime - ck1_fall));
    end

    always @(posedge dut.ck1)
        if (dut.power.iso === 1'b0)
            check($realtime - ck2_fall >= SLOT_NS - TOLERANCE_NS,
                  $sformatf("ck1 rises %.3f ns after ck2 falls", $realtime - ck2_fall));

    always @(negedge dut.ck2) begin
        ck2_fall = $realtime;
        if (dut.power.iso === 1'b0)
            check(dut.ck2a === 1'b0 && $realtime - ck2a_fall >= SLOT_NS / 2 - TOLERANCE_NS,
                  "ck2a does not fall half a slot before ck2");
    end

    always @(outputs)
        if ($realtime > 50 && $isunknown(outputs)) fail($sformatf("unknown output %b", outputs));

    // power-down latch and header
    // the latch starts cleared, so only a header that turns on again after PD has turned it off is a fault
    bit header_off_in_pd = 0;
    always @(negedge dut.vdds) if (PD === 1'b1) header_off_in_pd = 1;
    always @(negedge PD) header_off_in_pd = 0;
    always @(posedge dut.vdds)
        if (PD === 1'b1 && header_off_in_pd) fail("the header turns on again while PD is high");

    always @(dut.vdds or dut.power.sleep)
        if (dut.vdds === 1'b0) #10 if (dut.vdds === 1'b0) check_safe("rail down");

    // trip capture
    // Every trip captured while running toggles FOUT and resets the integrator in the cycle it starts.
    int stale_trips = 0;
    always @(posedge dut.trip) if (dut.core.run === 1'b0) stale_trips++;

    always @(posedge CLK) begin
        if (dut.core.run === 1'b1 && dut.core.slot[7] === 1'b1 && dut.trip === 1'b1 && dut.power.iso === 1'b0)
            fork begin
                logic fout_before;
                fout_before = FOUT;
                #(SLOT_NS / 2);
                check(FOUT !== fout_before, "a captured trip does not toggle FOUT");
                check(dut.int_rst === 1'b1, "int_rst does not follow a trip");
                @(negedge dut.ck1);
                check(dut.vo == dut.vr1, "the integrator is not reset in the ck1 after a trip");
            end join_none
    end

    // FOUT edges, each N cycles after the start of its ramp
    int expected_n;
    int toggles = 0;
    realtime ramp_start;
    bit ramp_known = 0;

    always @(negedge dut.int_rst)
        if (dut.power.iso === 1'b0) begin
            ramp_start = $realtime - 3 * SLOT_NS;
            ramp_known = 1;
        end

    always @(posedge dut.power.iso) ramp_known = 0;

    always @(FOUT)
        if (dut.power.iso === 1'b0 && $realtime > 50) begin
            if (!ramp_known)
                fail("FOUT toggles outside a ramp");
            else
                check($realtime - ramp_start > expected_n * CYCLE_NS - TOLERANCE_NS
                      && $realtime - ramp_start < expected_n * CYCLE_NS + TOLERANCE_NS,
                      $sformatf("FOUT toggles after %.3f cycles where the ramp takes %0d",
                                ($realtime - ramp_start) / CYCLE_NS, expected_n));
            ramp_known = 0;
            toggles++;
        end

    task automatic wait_toggles(input int count);
        int target;
        realtime deadline;
        target = toggles + count;
        deadline = $realtime + (WAKE_CYCLES + 2 + count * (expected_n + 1)) * CYCLE_NS;
        while (toggles < target && $realtime < deadline) @(posedge CLK);
        check(toggles >= target, $sformatf("%0d FOUT edges of %0d before the deadline", count - (target - toggles), count));
    endtask

    task automatic wait_slot(input int slot);
        realtime deadline;
        deadline = $realtime + 20 * CYCLE_NS;
        do begin
            @(posedge CLK);
            #1;
        end while (!(dut.core.run === 1'b1 && dut.core.slot[slot] === 1'b1) && $realtime < deadline);
        check($realtime < deadline, $sformatf("slot %0d never reached while running", slot));
    endtask

    // wake from power-down or reset: rail, power-on reset, isolation release and the wake wait
    task automatic check_wake(input realtime released, input bit from_power_down);
        realtime rail_up, reset_released, isolation_released, deadline;
        deadline = released + 2 * CYCLE_NS;
        if (from_power_down) begin
            while (dut.vdds !== 1'b1 && $realtime < deadline) #0.5;
            rail_up = $realtime;
            check(dut.vdds === 1'b1, "the header does not turn on after PD release");
        end
        while (dut.core_rst_n !== 1'b1 && $realtime < deadline) #0.5;
        reset_released = $realtime;
        check(dut.core_rst_n === 1'b1, "the logic stays in reset");
        if (from_power_down)
            check(reset_released - rail_up >= POR_NS - 1, "the logic leaves reset before the power-on reset has held it");
        while (dut.power.iso !== 1'b0 && $realtime < deadline + 4 * SLOT_NS) #0.5;
        isolation_released = $realtime;
        check(dut.power.iso === 1'b0 && isolation_released > reset_released,
              "the isolation is released before the logic's reset has ended");
        check_safe("isolation release");
        @(negedge dut.int_rst);
        check($realtime - isolation_released >= WAKE_CYCLES * CYCLE_NS,
              $sformatf("the wake wait lasts %.3f cycles", ($realtime - isolation_released) / CYCLE_NS));
    endtask

    task automatic power_down_at(input int slot);
        realtime entry, released;
        wait_slot(slot);
        #10 PD = 1'b1;
        @(posedge dut.pd_ack);
        entry = $realtime;
        check(entry - ck1_fall > SLOT_NS - TOLERANCE_NS && entry - ck1_fall < SLOT_NS + TOLERANCE_NS,
              $sformatf("PD asserted in slot %0d enters the safe state %.3f ns after ck1 falls, not at the end of slot 3",
                        slot, entry - ck1_fall));
        #20 check(dut.power.sleep === 1'b1 && dut.vdds === 1'b0, "the power-down latch does not open the header");
        check_safe($sformatf("power-down from slot %0d", slot));
        #(4 * CYCLE_NS);
        check(dut.vdds === 1'b0 && dut.core_clk === 1'b0, "the rail or the logic's clock is on in power-down");
        PD = 1'b0;
        released = $realtime;
        check_wake(released, 1);
        wait_toggles(2);
    endtask

    task automatic reset_at(input int slot);
        realtime asserted;
        wait_slot(slot);
        #20 RST_N = 1'b0;
        asserted = $realtime;
        #1 check(dut.ck1 === 1'b0 && dut.hx === 1'b0 && dut.cmp_clk === 1'b0,
                 $sformatf("RST_N in slot %0d leaves ck1, hx or cmp_clk on", slot));
        #9 check_safe($sformatf("RST_N in slot %0d", slot));
        #90 RST_N = 1'b1;
        check_wake($realtime, 0);
        wait_toggles(2);
    endtask

    // a hung sequence is a failure, never a pass
    initial begin
        #2e6;
        fail("the sequence did not finish within 2 ms");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        if (!$value$plusargs("cx=%f", cx_pf)) cx_pf = 12.0;
        #1 expected_n = expected_steps(cx_pf);
        $display("sensor %.3f pF, ramps of %0d cycles", cx_pf, expected_n);

        // start in power-down and wake; the comparator is unbiased through most of the wait
        #99 RST_N = 1'b1;
        #200 PD = 1'b0;
        check_wake(300, 1);
        wait_toggles(4);
        check(stale_trips > 0, "the comparator model made no stale decision in the wake wait");

        for (int slot = 0; slot < 8; slot++) power_down_at(slot);
        for (int slot = 0; slot < 8; slot++) reset_at(slot);

        // other sensor values, each from a reset
        for (int index = 0; index < 2; index++) begin
            cx_pf = index == 0 ? 4.0 : 24.0;
            expected_n = expected_steps(cx_pf);
            $display("sensor %.3f pF, ramps of %0d cycles", cx_pf, expected_n);
            RST_N = 1'b0;
            #100 RST_N = 1'b1;
            check_wake($realtime, 0);
            wait_toggles(3);
        end

        $display("checks = %0d", checks);
        $display("stale_trips = %0d", stale_trips);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
