sorvane cvc noise referred to Cx at 24 pF, an estimate from .noise in ck1 with the kT/C sampled at the end of ck2
.include benches/cvc_path.inc

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VR1S vr1s 0 dc 1.6 ac 1
RVR1 vr1s vr1 50
VR2S vr2s 0 2.1
RVR2 vr2s vr2 50

* ck1 of the cycle after a trip, so that C1 and C1H both load VC
VCK1 ck1 0 {vddd}
VCK2 ck2 0 0
VCK2A ck2a 0 0
VRST rst 0 {vddd}
VHX hx 0 0
VPD pd 0 0

XSNS cx_drv cx_sns sensor gap_um=0.368915
CPAR cx_sns 0 5p
XCVC vdda 0 vddd vr1 vr2 ck1 ck2 ck2a rst hx pd cx_drv cx_sns vc cvc_path

* X floats in ck1 and takes its level from the ck2 before it, so the operating point closes the loop for DC
* through 1 GH with VC at the ideal 24 pF level, and the loop is open above a millihertz
VLEVEL vc vc_level 0.525
LHOLD vc_level cx_sns 1G

* thermal noise checks against a 1 kohm reference: an rppd like the op-amp's zero resistor, and
* fully-on sg13_hv switches at VR1 like the CVC's, each fed from its own stiff source
IREF 0 ref_node dc 0 ac 1
RREF ref_node 0 1k
IRPPD 0 rppd_node dc 1u ac 1
XRPPD rppd_node 0 0 rppd w=1u l=5u b=0
VSWITCH switch_source 0 1.6
INSWITCH 0 nswitch_node dc 1u ac 1
XNSWITCH nswitch_node vdda switch_source 0 sg13_hv_nmos w=56u l=0.45u ng=8
IPSWITCH 0 pswitch_node dc 1u ac 1
XPSWITCH pswitch_node 0 switch_source vdda sg13_hv_pmos w=56u l=0.4u ng=8

* the floating plates of the phase (the second miller capacitors, C1H) get 1e12 ohm to ground
.options rshunt=1e12

.control
* one thread a run: ngspice's OpenMP default is two
set num_threads=1
op
noise v(ref_node) iref lin 2 1meg 2meg
noise v(rppd_node) irppd lin 2 1meg 2meg
noise v(nswitch_node) inswitch lin 2 1meg 2meg
noise v(pswitch_node) ipswitch lin 2 1meg 2meg

* ck1 from 100 kHz up, because the offset stored in ck2 a quarter cycle earlier removes what is slower
noise v(vc) vr1s dec 20 100k 1g

* results of every run, in the constants plot that each plot sees
setplot const
let four_kt = noise1.onoise_spectrum[0]^2 / 1e3
let rppd_ohm = op1.v(rppd_node) / 1e-6
let nswitch_ohm = (op1.v(nswitch_node) - op1.v(switch_source)) / 1e-6
let pswitch_ohm = (op1.v(pswitch_node) - op1.v(switch_source)) / 1e-6
let rppd_ratio = noise3.onoise_spectrum[0]^2 / (four_kt * rppd_ohm)
let nswitch_ratio = noise5.onoise_spectrum[0]^2 / (four_kt * nswitch_ohm)
let pswitch_ratio = noise7.onoise_spectrum[0]^2 / (four_kt * pswitch_ohm)
print rppd_ohm rppd_ratio nswitch_ohm nswitch_ratio pswitch_ohm pswitch_ratio

* VC noise in ck1 to Cx through (VR2 - VR1)/C_F, and the charge that M5 leaves on X at the end of ck2,
* kT times Cx + C_R + C_F + 5 pF, to Cx through VR2 - VR1; C_R and C_F at their nominal values
let reference_step = op1.v(vr2) - op1.v(vr1)
let vc_noise_uv = noise10.onoise_total * 1e6
let ck1_ff = noise10.onoise_total * 20e-12 / reference_step * 1e15
let ck2_ff = sqrt(four_kt / 4 * 52e-12) / reference_step * 1e15
let noise_estimate_ff = sqrt(ck1_ff^2 + ck2_ff^2)
print vc_noise_uv ck1_ff ck2_ff

* the estimate is printed only when every check device makes its own thermal noise
if rppd_ratio > 0.8 & rppd_ratio < 1.25 & nswitch_ratio > 0.5 & nswitch_ratio < 2 & pswitch_ratio > 0.5 & pswitch_ratio < 2
  echo "noise_ff = $&noise_estimate_ff"
else
  echo "no estimate: a check device's noise is off 4kTR"
end
.endc
.end
