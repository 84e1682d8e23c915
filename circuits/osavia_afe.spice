* osavia_afe: analog top of Osavia, the five leaves and the decoupling of VDDI
.subckt osavia_afe VDD VSS EN SEL CT STEM REF OSC
* leaves
Xhdr  EN VDD VDDI CT VSS        osavia_hdr
Xtrig CT TRIG VDDI VSS          osavia_trig
Xdrv  TRIG MID DRV VDDI VSS     osavia_drv
Xsw   DRV SEL STEM REF VDDI VSS osavia_sw
Xbuf  MID OSC VDD VSS           osavia_buf
* VDDI decoupling, 8 x 8 fingers of 20/10 thin-oxide gate (about 100 pF): supplies the pad's edge
* charge at each rising DRV edge; more would raise the header's wake-up inrush
XC1 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=10 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XC2 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=10 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XC3 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=10 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XC4 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=10 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XC5 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=10 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XC6 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=10 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XC7 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=10 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XC8 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=10 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
.ends osavia_afe
