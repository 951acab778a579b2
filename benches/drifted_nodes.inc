* the core's floating nodes held at one rail through power-down, as after a long sleep, and let go
* 20 ns before PD release; {rail} is 0 for ground and 1 for VDDA
VHOLD hold 0 pwl(0 1 {pd_release-20n} 1 {pd_release-19n} 0)
ERAIL railnode 0 vdda 0 {rail}
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e14
SVC xdut.vc railnode hold 0 holdswitch
SVO xdut.vo railnode hold 0 holdswitch
SXB xdut.xb railnode hold 0 holdswitch
SX cx_sns railnode hold 0 holdswitch
SC1L xdut.c1l railnode hold 0 holdswitch
SC1R xdut.c1r railnode hold 0 holdswitch
