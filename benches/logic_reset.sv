`timescale 1ns / 1ps

module logic_reset;

    localparam real CLOCK_PERIOD = 62.5;
    localparam int OUTPUTS = 10;
    localparam int CHECKED_CYCLES = 400;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic PD = 1'b0;
    logic TRIP = 1'b0;
    wire  ck1, ck2, ck2a, int_rst, hx, cmp_clk, bias_pd, FOUT, pd_ack, ready;
    wire [0:OUTPUTS-1] outputs = {ck1, ck2, ck2a, int_rst, hx, cmp_clk, bias_pd, FOUT, pd_ack, ready};

    string names [OUTPUTS] = '{"ck1", "ck2", "ck2a", "int_rst", "hx", "cmp_clk", "bias_pd", "FOUT", "pd_ack", "ready"};
    logic [0:OUTPUTS-1] seen_unknown = '0;
    int fout_edges = 0;
    logic acknowledged = 1'b0;
    logic checking = 1'b0;
    integer seed = 7;

    sorvane_ctrl dut (.*);

    always #(CLOCK_PERIOD / 2) CLK = ~CLK;

    // comparator decisions change away from the clock edges
    always @(negedge CLK) #7 TRIP = $random(seed);

    // sampled 5 ns after every clock edge and at every output change
    always @(CLK) if (checking) #5 check();
    always @(outputs) if (checking) #0 check();

    // the run must reach the conversion and the power-down handshake, or it shows nothing
    always @(FOUT) if (checking) fout_edges++;
    always @(posedge pd_ack) if (checking) acknowledged = 1'b1;

    task automatic check();
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!seen_unknown[i]) $display("%0.1f ns: %s is %b", $realtime, names[i], outputs[i]);
                seen_unknown[i] = 1'b1;
            end
    endtask

    initial begin
        // flops start unknown, and the reset comes with the clock already running
        #(3.3 * CLOCK_PERIOD) RST_N = 1'b0;
        #(10.4 * CLOCK_PERIOD);
        checking = 1'b1;
        RST_N = 1'b1;

        // run, power-down, wake and run again
        #(CHECKED_CYCLES / 2 * CLOCK_PERIOD) PD = 1'b1;
        #(40 * CLOCK_PERIOD) PD = 1'b0;
        #((CHECKED_CYCLES / 2 - 40) * CLOCK_PERIOD);

        if (fout_edges < 2 || !acknowledged)
            $fatal(1, "the logic never converted or never acknowledged power-down (%0d FOUT edges)", fout_edges);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
