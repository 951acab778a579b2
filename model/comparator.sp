* comparator offset and decision delay, with VCR searched while the input rests at 2.1 V
* The first decision is made without a trip and the second with a trip at 10 mV of overdrive, which
* gives the delay. Seven decisions of successive approximation over 2.092 to 2.108 V follow, and two
* checks 2 mV outside the last bracket.
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iib 0 ib 10u
vins ins 0 2.1
rin ins inp 50
vcrs vcrs 0 2.11
rvcr vcrs vcr 50
cin inp 0 1p
cvcr vcr 0 1p

* decisions 125 ns apart from 300 ns, each in a clock pulse as long as the converter's second half of slot 7
vcmp cmps 0 pulse(0 {vdd} 300n 2n 2n 29.25n 125n 11)
rcmp cmps cmp 100
vcmpb cmpbs 0 pulse({vdd} 0 300n 2n 2n 29.25n 125n 11)
rcmpb cmpbs cmp_b 100
vclr clr 0 0
vclrb clrb 0 {vdd}

xcmp vdda 0 vddd inp vcr ib cmp cmp_b clr clrb trip comparator
ctrip trip 0 10f

.csparam trip_half={vddd/2}
.tran 0.2n 1.7u 0 2n
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vcrs) v(trip) v(ins)
let low = 2.092
let high = 2.108
let level = 2.09
let decision = 0
while decision < 11
  let read = 300e-9 + decision * 125e-9 + 60e-9
  stop when time > $&read
  if decision eq 0
    run
  else
    resume
  end
  delete all
  if decision > 1
    if decision < 9
      if v(trip)[length(time) - 1] > trip_half
        let low = level
      else
        let high = level
      end
    end
  end
  let decision = decision + 1
  if decision > 1
    if decision < 9
      let level = (low + high) / 2
    else
      if decision eq 9
        let level = high + 2e-3
      else
        let level = low - 2e-3
      end
    end
  end
  alter vcrs dc = $&level
end
wrdata comparator.txt v(cmp) v(vcrs) v(trip) v(ins)
.endc
