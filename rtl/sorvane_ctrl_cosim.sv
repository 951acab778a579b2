// Co-simulation shell of the control logic for ngspice's d_cosim, with one input and one output
// vector because the bridge maps ports by position. The first bit of each vector is its highest.
`timescale 1ns / 1ps

module sorvane_ctrl_cosim (
    input  logic [3:0] pins_in,
    output logic [9:0] pins_out
);

    logic clock, reset_n, power_down, trip;
    logic reset_n_seen;
    logic ck1, ck2, ck2a, int_rst, hx, cmp_clk, bias_pd, fout, pd_ack, ready;

    assign {clock, reset_n, power_down, trip} = pins_in;

    // d_cosim starts its inputs at 0 with no event, so a reset already low is never seen as an edge;
    // the 1 ps delay turns it into one
    assign #1ps reset_n_seen = reset_n;

    sorvane_ctrl core (
        .CLK(clock), .RST_N(reset_n_seen), .PD(power_down), .TRIP(trip),
        .ck1(ck1), .ck2(ck2), .ck2a(ck2a), .int_rst(int_rst), .hx(hx), .cmp_clk(cmp_clk),
        .bias_pd(bias_pd), .FOUT(fout), .pd_ack(pd_ack), .ready(ready)
    );

    // outputs whose safe level is high leave inverted, because d_cosim holds every output low
    // until the logic first drives it; the boundary cell on the SPICE side inverts them back
    assign pins_out = {ck1, ~ck2, ~ck2a, ~int_rst, hx, cmp_clk, ~bias_pd, fout, ~pd_ack, ready};

endmodule
