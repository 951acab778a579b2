threshold_12p: ramp level at which the comparator trips, against VCR, after the four steps of a 12 pF ramp
.param transfers=4
.include benches/threshold.inc
.tran 1n 4.2u 0 5n
.end
