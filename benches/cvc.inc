* transient harness of the cvc benches: supplies, phases and the unit capacitor around the cvc path
.include benches/cvc_path.inc

* the kit's MOS charges are a few fC at the logic-level nodes, below the default charge
* tolerance of 10 fC, so the time step would not follow their edges (see the note on
* simulator tolerances in doc/failures); Gear with 0.01 fC and 10 fA tolerances
.options method=gear chgtol=1e-17 abstol=1e-14

* supplies from zero, VDDD first
VDDA vdda 0 pwl(0 0 50n 0 150n {vdd})
VDDD vddd 0 pwl(0 0 50n {vddd})

* phases of the 16 MHz control logic at VDDD level, through 100 ohm with 2 ns edges
* ck2, ck2a and rst hold the safe state while the supplies ramp and the bias starts, and the phases
* run from slot 0 at 1.2 us; the sampled ck1 at 1.7 us comes after the bias start, which takes up to
* 1.54 us, and after one whole cycle;
* switching phases during the start cost half as much CPU time again for offsets within 2 uV at tt
* (failure note 'CPU time of the test run')
VCK1 ck1s 0 pulse(0 {vddd} 1.2u 2n 2n 185.5n 500n)
RCK1 ck1s ck1 100
VCK2 ck2s ck2h pulse(0 {vddd} 1.45u 2n 2n 185.5n 500n)
VCK2H ck2h 0 pwl(0 0 50n {vddd} 1.1355u {vddd} 1.1375u 0)
RCK2 ck2s ck2 100
VCK2A ck2as ck2ah pulse(0 {vddd} 1.45u 2n 2n 154.25n 500n)
VCK2AH ck2ah 0 pwl(0 0 50n {vddd} 1.10425u {vddd} 1.10625u 0)
RCK2A ck2as ck2a 100
VRST rsts rsth pulse(0 {vddd} 1.2u 2n 2n 185.5n 500n)
VRSTH rsth 0 pwl(0 0 50n {vddd} 1.1355u {vddd} 1.1375u 0)
RRST rsts rst 100
VHX hxs 0 pulse(0 {vddd} 1.45u 2n 2n 185.5n 500n)
RHX hxs hx 100
VPD pds 0 0
RPD pds pd 100

* unit capacitor of the C_R and C_F arrays, charged by 1 V to read its value at this corner
VUNIT unit_top 0 pwl(0 0 10n 0 110n 1)
XUNIT unit_top 0 cap_cmim w=25.77u l=25.77u
