// Conversion control of the sorvane converter.
// The slot counter is a Johnson counter, so every phase is a two-input function of flip-flops of which only
// one changes at a time, and no phase can glitch.
module sorvane_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic PD,
    input  logic TRIP,
    output logic ck1,
    output logic ck2,
    output logic ck2a,
    output logic int_rst,
    output logic hx,
    output logic cmp_clk,
    output logic bias_pd,
    output logic FOUT,
    output logic pd_ack,
    output logic ready
);

    localparam int WAKE_CYCLES = 8;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] pd_sync;
    logic       pd_req;
    logic       safe;
    logic       run;
    logic [3:0] johnson;
    logic [7:0] slot;
    logic [2:0] wait_count;
    logic       reset_cycle;
    logic       ck2a_cut;
    logic       cmp_late;
    logic       go_safe;
    logic       leave_safe;
    logic       wake_done;
    logic       holding;
    logic       capture;

    // reset release and power-down request synchronisers
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    assign reset_n = reset_sync[1];

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) pd_sync <= 2'b11;
        else          pd_sync <= {pd_sync[0], PD};
    assign pd_req = pd_sync[1];

    // handshake with the always-on domain
    // pd_ack tells the power-down latch that the safe state is applied, and ready holds the isolation
    // until the power-on reset has left the logic in that state
    assign pd_ack = safe & pd_req;
    assign ready  = reset_n;

    // slot decode
    // 0000 0001 0011 0111 1111 1110 1100 1000 are slots 0 to 7; the safe state holds 1111, slot 4
    assign slot[0] = ~johnson[3] & ~johnson[0];
    assign slot[1] =  johnson[0] & ~johnson[1];
    assign slot[2] =  johnson[1] & ~johnson[2];
    assign slot[3] =  johnson[2] & ~johnson[3];
    assign slot[4] =  johnson[3] &  johnson[0];
    assign slot[5] =  johnson[1] & ~johnson[0];
    assign slot[6] =  johnson[2] & ~johnson[1];
    assign slot[7] =  johnson[3] & ~johnson[2];

    assign go_safe    = !safe && pd_req && slot[3];
    assign leave_safe = safe && !pd_req;
    assign wake_done  = !safe && !run && reset_cycle && slot[2];
    assign holding    = leave_safe || (!safe && !run && !wake_done);
    assign capture    = run && slot[7] && TRIP;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            safe        <= 1'b1;
            run         <= 1'b0;
            johnson     <= 4'b1111;
            wait_count  <= '0;
            reset_cycle <= 1'b0;
            FOUT        <= 1'b0;
        end else if (go_safe) begin
            safe        <= 1'b1;
            run         <= 1'b0;
            johnson     <= 4'b1111;
            reset_cycle <= 1'b0;
            FOUT        <= 1'b0;
        end else if (safe) begin
            if (leave_safe) begin
                safe       <= 1'b0;
                johnson    <= {johnson[2:0], ~johnson[3]};
                wait_count <= '0;
            end
        end else begin
            johnson <= {johnson[2:0], ~johnson[3]};

            // wake wait, ended by a reset cycle whose comparison is the first that counts
            if (!run && slot[7]) begin
                wait_count <= wait_count + 3'd1;
                if (wait_count == 3'(WAKE_CYCLES - 1)) reset_cycle <= 1'b1;
            end
            if (wake_done) run <= 1'b1;

            // trip capture at the start of slot 0
            if (capture) begin
                FOUT        <= ~FOUT;
                reset_cycle <= 1'b1;
            end else if (slot[6]) begin
                reset_cycle <= 1'b0;
            end
        end

    // phases
    // ck1 and ck2 are decoded from two counter bits each; int_rst and hx are registered
    // In reset ck2 is held low and the always-on isolation raises it once ck1 is off, so the safe state
    // is entered break-before-make; the reset cuts ck1 and ck2 in the same instant.
    assign ck1     = ~johnson[3] & ~johnson[2];
    assign ck2     =  johnson[3] &  johnson[2] & reset_n;
    assign bias_pd = safe;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            int_rst <= 1'b1;
            hx      <= 1'b0;
        end else if (go_safe || (safe && !leave_safe)) begin
            int_rst <= 1'b1;
            hx      <= 1'b0;
        end else begin
            // int_rst stays high through the wake wait and falls with ck1 of its last cycle
            int_rst <= holding || ((slot[7] || slot[0] || slot[1]) && (capture || (reset_cycle && !slot[7])));
            hx      <= (slot[3] || slot[4] || slot[5]) && reset_cycle;
        end

    // advanced phase and late comparison
    // ck2a_cut rises on the falling CLK edge inside slot 6, opening M5 half a slot before the other ck2 switches.
    // cmp_late rises on the falling CLK edge inside slot 7, so the comparator decides half a slot after the
    // transfer switches open, on the settled integrator output, and still has half a slot before the capture.
    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) begin
            ck2a_cut <= 1'b0;
            cmp_late <= 1'b0;
        end else begin
            ck2a_cut <= !safe && slot[6];
            cmp_late <= !safe && slot[7];
        end

    assign ck2a    = ck2 & ~ck2a_cut;
    assign cmp_clk = johnson[3] & ~johnson[2] & cmp_late;

endmodule
