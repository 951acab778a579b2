sorvane cvc offset with VR2 held at VR1
.include benches/cvc.inc

* both references at 1.6 V through 50 ohm, rising with VDDA
VR1S vr1s 0 pwl(0 0 50n 0 150n 1.6)
RVR1 vr1s vr1 50
RVR2 vr1s vr2 50

XSNS cx_drv cx_sns sensor gap_um=0.73783
CPAR cx_sns 0 5p
XCVC vdda 0 vddd vr1 vr2 ck1 ck2 ck2a rst hx pd cx_drv cx_sns vc cvc_path

* the second ck1 ends at 1.888 us and is sampled; the run ends 60 ns later, before a third begins
.tran 1n 1.95u 0 5n
.control
* one thread a run: ngspice's OpenMP default is two
set num_threads=1
save v(ck1) v(vc) v(vr1)
run
set wr_singlescale
set wr_vecnames
wrdata cvc_offset.txt v(ck1) v(vc) v(vr1)
.endc
.end
