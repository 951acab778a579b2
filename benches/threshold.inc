* integrator and comparator of one ramp, shared by the threshold benches
* The integrator takes {transfers} steps from VC, sized so that the capacitor ratio puts the ideal
* ramp exactly at 2.1 V, and then holds while VCR is searched for the level at which the comparator
* trips. The trip level of the ramp so carries op-amp B's offset, C1's switch charge, the
* integrator's gain error and the comparator's offset together.
.param hold_time={300n + (transfers + 1) * 500n}
* the first decision falls where the converter makes it, on the falling CLK edge inside slot 7 of
* the last transfer, and the rest of the search follows on the held ramp
.param sweep_start={300n + transfers * 500n + 468.75n}
.csparam sweep_start={sweep_start}
.csparam trip_half={vddd/2}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* references and the CVC level through 50 ohm
vr1s vr1s 0 1.6
rvr1 vr1s vr1 50
vcs vcs 0 {1.6 + 0.5 * 16 / (5 + 10 * transfers)}
rvc vcs vc 50
* VCR starts in the middle of its search, and the control block below steps it
vcrs vcrs 0 2.1
rvcr vcrs vcr 50

* pad and wire capacitance of the reference pins
cvr1 vr1 0 1p
cvcr vcr 0 1p

* bias of the op-amp and the preamp, as the bias block gives it
iibb 0 ibb 10u
iibc 0 ibc 10u

* switch gates at VDDA level, true and complement, through 100 ohm with 2 ns edges
* slot 0 of cycle 0 at 300 ns; int_rst holds B in unity gain through the ck1 of cycle 1 and hx
* dumps C1H in its ck2. After the last transfer ck1 rises as usual and stays high, with hx, so that
* C1 and C1H rest on VC and VR1 away from the summing node.
.subckt phase out out_b delay=0 width=185.5n period=500n count=1 hold=1
vtrue true held pulse(0 {vdd} {delay} 2n 2n {width} {period} {count})
vtrueheld held 0 pwl(0 0 {hold} 0 {hold+2n} {vdd})
rtrue true out 100
vcomp comp comp_held pulse({vdd} 0 {delay} 2n 2n {width} {period} {count})
vcompheld comp_held 0 pwl(0 0 {hold} 0 {hold+2n} {-vdd})
rcomp comp out_b 100
.ends phase
xck1 CK1 CK1_B phase delay=300n count={transfers + 1} hold={hold_time}
xck2 CK2 CK2_B phase delay=550n count={transfers + 1}
xhx HX HX_B phase delay=1.05u hold={hold_time}
xrst RST_B RST phase delay=987.5n width=10u period=20u
vcmp cmps 0 pulse(0 {vdd} {sweep_start} 2n 2n 29.25n 125n 9)
rcmp cmps CMP 100
vcmpb cmpbs 0 pulse({vdd} 0 {sweep_start} 2n 2n 29.25n 125n 9)
rcmpb cmpbs CMP_B 100
vclr clr 0 0
vclrb clrb 0 {vdd}

xsw vdda 0 vr1 vc xb vo c1l c1r c1hl c2r CK1 CK1_B CK2 CK2_B RST RST_B HX HX_B int_switch
xcap c1l c1r c1hl xb c2r 0 int_caps
xopb vdda 0 vr1 xb vo ibb RST RST_B clr clrb opamp
xcmp vdda 0 vddd vo vcr ibc CMP CMP_B clr clrb trip comparator
ctrip trip 0 10f

* C1's plates float between its phases at the start, so every node gets 1e12 ohm to ground
* to give the operating point a solution; with reltol 1e-3, 3 of 16 mismatch samples stopped
* with too small a time step at a comparator decision
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(vcrs) v(vr1s) v(vcs) v(trip) v(vo)

* successive approximation of VCR over 2.064 to 2.136 V, seven decisions 125 ns apart, and two
* checks 2 mV outside the last bracket, which a wrong decision earlier in the search would fail
* TRIP is read 60 ns after each decision, with the latch settled, and VCR then steps to the next
* level through its 50 ohm
let low = 2.064
let high = 2.136
let level = (low + high) / 2
let decision = 0
while decision < 9
  let read = sweep_start + decision * 125e-9 + 60e-9
  stop when time > $&read
  if decision eq 0
    run
  else
    resume
  end
  delete all
  if decision < 7
    if v(trip)[length(time) - 1] > trip_half
      let low = level
    else
      let high = level
    end
  end
  let decision = decision + 1
  if decision < 7
    let level = (low + high) / 2
  else
    if decision eq 7
      let level = high + 2e-3
    else
      let level = low - 2e-3
    end
  end
  alter vcrs dc = $&level
end
wrdata threshold.txt v(cmp) v(vcrs) v(vr1s) v(vcs) v(trip) v(vo)
.endc
