* sorvane_ctrl with its RTL co-simulated in Icarus, for the step-count testbenches
* every signal crosses the boundary through one of the kit's cells, powered from the logic rail,
* so the power control and level shifters see real gate inputs and real edges
* the delays are those of the note 'Co-simulated control logic'

* xspice devices cut trtol to 1 for the whole circuit, so it is set here before the bench's own control
* block; 10 in place of the default 7 took an eighth less CPU time at slow and 12 pF with the same
* counts and wake times (note 'Run time of the co-simulated converter benches'). 20 took a third
* less, but on the circuit of commit a4aa642 converter_12p stopped with a too-small time step at the
* crossing of the fast process and -40 C, and converter_4p at tt, where 10 ran through (note 'Single
* stops of the co-simulated converter benches at logic edges')
.control
set xtrtol=10
.endc

.subckt sorvane_ctrl CLK RST_N PD TRIP ck1 ck2 ck2a int_rst hx cmp_clk bias_pd FOUT pd_ack ready VDDD VSS

* input cells
XINCLK clk_cell CLK VDDD VSS sg13g2_buf_1
XINRST rst_n_cell RST_N VDDD VSS sg13g2_buf_1
XINPD pd_cell PD VDDD VSS sg13g2_buf_1
XINTRIP trip_cell TRIP VDDD VSS sg13g2_buf_1
AIN [clk_cell rst_n_cell pd_cell trip_cell] [clk_d rst_n_d pd_d trip_d] ctrl_in
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* register transfer level logic
ACORE [clk_d rst_n_d pd_d trip_d]
+ [ck1_d ck2_n_d ck2a_n_d int_rst_n_d hx_d cmp_clk_d bias_pd_n_d fout_d pd_ack_n_d ready_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sorvane_ctrl.vvp"] delay=300p

* output cells
* ck2, ck2a, int_rst, bias_pd and pd_ack leave the wrapper inverted, so inverters restore them
AOUT [ck1_d ck2_n_d ck2a_n_d int_rst_n_d hx_d cmp_clk_d bias_pd_n_d fout_d pd_ack_n_d ready_d]
+ [ck1_a ck2_n_a ck2a_n_a int_rst_n_a hx_a cmp_clk_a bias_pd_n_a fout_a pd_ack_n_a ready_a] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=150p t_fall=150p
XOUTCK1 ck1 ck1_a VDDD VSS sg13g2_buf_1
XOUTCK2 ck2 ck2_n_a VDDD VSS sg13g2_inv_1
XOUTCK2A ck2a ck2a_n_a VDDD VSS sg13g2_inv_1
XOUTRST int_rst int_rst_n_a VDDD VSS sg13g2_inv_1
XOUTHX hx hx_a VDDD VSS sg13g2_buf_1
XOUTCMP cmp_clk cmp_clk_a VDDD VSS sg13g2_buf_1
XOUTBIAS bias_pd bias_pd_n_a VDDD VSS sg13g2_inv_1
XOUTFOUT FOUT fout_a VDDD VSS sg13g2_buf_1
XOUTACK pd_ack pd_ack_n_a VDDD VSS sg13g2_inv_1
XOUTREADY ready ready_a VDDD VSS sg13g2_buf_1

.ends sorvane_ctrl
