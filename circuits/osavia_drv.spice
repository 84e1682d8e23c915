* osavia_drv: two-inverter tapered electrode driver, IN -> MID -> OUT
.subckt osavia_drv IN MID OUT VDDI VSS
* inverter 1
* 4/0.15: a light load on the trigger, still drives inverter 2's 190 um of gate in well under 1 ns
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.5 times the NMOS: symmetric edges at MID
XP1 MID IN VDDI VDDI sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* inverter 2
* 40 um, 4 fingers of 10: pull-down within 35 Ohm at ss_cold and at slow, low supply and hot
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 150 um, 6 fingers of 25: pull-up within 35 Ohm at ss_cold; taper about 13:1 from inverter 1
XP2 OUT MID VDDI VDDI sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32
.ends osavia_drv
