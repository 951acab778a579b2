* whole converter with its bench: supplies, references, CLK, RST_N, PD, sensor and FOUT load
* the chip starts unpowered: VDDD ramps first with RST_N low and PD high, then VDDA and the references,
* RST_N rises at 200 ns, PD falls at {pd_release} and rises again at {pd_return}
.include benches/sensor.inc

* supplies from zero, VDDD first
* VDDA rises over 200 ns; with 100 ns the co-simulated converter_12p stopped with a too-small time
* step 16 ns into the ramp with the fast MOS and the slow passives
VDDA vdda 0 pwl(0 0 50n 0 250n {vdd})
VDDD vddd 0 pwl(0 0 50n {vddd})

* references through 50 ohm, rising with VDDA
VR1S vr1s 0 pwl(0 0 50n 0 250n 1.6)
RVR1 vr1s vr1 {rref}
VR2S vr2s 0 pwl(0 0 50n 0 250n 2.1)
RVR2 vr2s vr2 {rref}
VCRS vcrs 0 pwl(0 0 50n 0 250n 2.1)
RVCR vcrs vcr {rref}

* clock, reset and power-down with 2 ns edges, each driven into its pin by a kit cell as the chip's
* logic drives it, in place of 100 ohm from an ideal source (failure note 'Time-step stops at the
* logic's inputs at slow'); the drivers have their own supply, ramped with VDDD, so that the macro's
* VDDD current holds none of theirs
VDRV vdrv 0 pwl(0 0 50n {vddd})
VCLK clks 0 pulse(0 {vddd} 220n 2n 2n 29.25n 62.5n)
XDRVCLK clk clks vdrv 0 sg13g2_buf_1 ; smallest buffer, sub-ns edges into the 50 fF pin and one cell input
VRST rsts 0 pwl(0 0 200n 0 202n {vddd})
XDRVRST rst_n rsts vdrv 0 sg13g2_buf_1
VPD pds 0 pwl(0 0 50n {vddd} {pd_release} {vddd} {pd_release+2e-9} 0 {pd_return} 0 {pd_return+2e-9} {vddd})
XDRVPD pd pds vdrv 0 sg13g2_buf_1

* sensor and its parasitic at the sense plate; kcx carries its value in pF to the measurement
XSNS cx_drv cx_sns sensor gap_um={gap_um}
CPAR cx_sns 0 5p
VKCX kcx 0 {8.854e-12*1e-6/(gap_um*1e-6)*1e12}

* unit capacitor of the C_R and C_F arrays, charged by 1 V to read its value at this corner
VUNIT unit_top 0 pwl(0 0 200n 0 300n 1)
XUNIT unit_top 0 cap_cmim w=25.77u l=25.77u

XDUT vdda 0 vddd vr1 vr2 vcr cx_drv cx_sns clk rst_n pd fout sorvane
CFOUT fout 0 5p
