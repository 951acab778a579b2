threshold_24p: ramp level at which the comparator trips, against VCR, after the two steps of a 24 pF ramp
.param transfers=2
.include benches/threshold.inc
.tran 1n 3.2u 0 5n
.end
