* whole converter with its bench: supplies, references, CLK, RST_N, PD, sensor and FOUT load,
* shared by the converter and power-down benches; PD falls at 302 ns and rises again at {pd_return}

* the kit's MOS charges are a few fC at the logic-level nodes, below the default charge
* tolerance of 10 fC, so the time step would not follow the cells' edges and flip-flops would miss
* clock edges; Gear with 0.01 fC and 10 fA tolerances follows them (see the note on transistor-level
* control logic in doc/failures); rshunt of 1 pA/V and itl1 let the operating point converge
.options method=gear chgtol=1e-17 abstol=1e-14 rshunt=1e12 itl1=1000
.include benches/sensor.inc

* supplies and references at their values from the operating point on, which starts in the safe
* state with RST_N low (see the note on the testbench start in doc/failures)
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* references through 50 ohm
VR1S vr1s 0 1.6
RVR1 vr1s vr1 50
VR2S vr2s 0 2.1
RVR2 vr2s vr2 50
VCRS vcrs 0 2.1
RVCR vcrs vcr 50

* clock, reset and power-down through 100 ohm with 2 ns edges
* CLK starts after RST_N rises, because flip-flops held in reset while clocked leave floating nodes
* that stop the simulation
VCLK clks 0 pulse(0 {vddd} 220n 2n 2n 29.25n 62.5n)
RCLK clks clk 100
VRST rsts 0 pwl(0 0 200n 0 202n {vddd})
RRST rsts rst_n 100
VPD pds 0 pwl(0 0 50n {vddd} 300n {vddd} 302n 0 {pd_return} 0 {pd_return+2e-9} {vddd})
RPD pds pd 100

* sensor and its parasitic at the sense plate; kcx carries its value in pF to the measurement
XSNS cx_drv cx_sns sensor gap_um={gap_um}
CPAR cx_sns 0 5p
VKCX kcx 0 {8.854e-12*1e-6/(gap_um*1e-6)*1e12}

* unit capacitor of the C_R and C_F arrays, charged by 1 V to read its value at this corner
VUNIT unit_top 0 pwl(0 0 200n 0 300n 1)
XUNIT unit_top 0 cap_cmim w=25.77u l=25.77u

XDUT vdda 0 vddd vr1 vr2 vcr cx_drv cx_sns clk rst_n pd fout sorvane

* the safe state that RST_N forces, as a starting guess for the operating point
.nodeset v(xdut.d_ck1)=0 v(xdut.d_ck2)={vddd} v(xdut.d_ck2a)={vddd} v(xdut.d_int_rst)={vddd}
.nodeset v(xdut.d_hx)=0 v(xdut.d_cmp_clk)=0 v(xdut.d_bias_pd)={vddd} v(xdut.fout_core)=0
.nodeset v(xdut.ck1)=0 v(xdut.ck1_b)={vdd} v(xdut.ck2)={vdd} v(xdut.ck2_b)=0 v(xdut.ck2a)={vdd} v(xdut.ck2a_b)=0
.nodeset v(xdut.rst)={vdd} v(xdut.rst_b)=0 v(xdut.hx)=0 v(xdut.hx_b)={vdd} v(xdut.cmp)=0 v(xdut.cmp_b)={vdd}
.nodeset v(xdut.pda)={vdd} v(xdut.pda_b)=0 v(xdut.trip)=0
CFOUT fout 0 5p

