sorvane cvc slope from Cx = 8 to 24 pF
.include benches/cvc.inc

VR1S vr1s 0 pwl(0 0 50n 0 150n 1.6)
RVR1 vr1s vr1 50
VR2S vr2s 0 pwl(0 0 50n 0 150n 2.1)
RVR2 vr2s vr2 50

* two converters, one a sensor value, each with its own drivers
XSNS8 drv8 sns8 sensor gap_um=1.10675
CPAR8 sns8 0 5p
XCVC8 vdda 0 vddd vr1 vr2 ck1 ck2 ck2a rst hx pd drv8 sns8 vc8 cvc_path
XSNS24 drv24 sns24 sensor gap_um=0.368915
CPAR24 sns24 0 5p
XCVC24 vdda 0 vddd vr1 vr2 ck1 ck2 ck2a rst hx pd drv24 sns24 vc24 cvc_path

* the second ck1 ends at 1.888 us and is sampled; the run ends 60 ns later, before a third begins
.tran 1n 1.95u 0 5n
.control
* one thread a run: ngspice's OpenMP default is two
set num_threads=1
save v(ck1) v(vc8) v(vc24) v(vr1s) v(vr2s) v(unit_top) i(vunit)
run
set wr_singlescale
set wr_vecnames
wrdata cvc_slope.txt v(ck1) v(vc8) v(vc24) v(vr1s) v(vr2s) v(unit_top) i(vunit)
.endc
.end
