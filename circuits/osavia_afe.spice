* osavia_afe: analog top of Osavia, the five leaves and the decoupling of VDDI
.subckt osavia_afe VDD VSS EN SEL CT STEM REF OSC
* leaves
Xhdr  EN VDD VDDI CT VSS        osavia_hdr
Xtrig CT TRIG VDDI VSS          osavia_trig
Xdrv  TRIG MID DRV VDDI VSS     osavia_drv
Xsw   DRV SEL STEM REF VDDI VSS osavia_sw
Xbuf  MID OSC VDD VSS           osavia_buf
* VDDI decoupling, 16 fingers of 80/10 thin-oxide gate (about 100 pF): supplies the pad's edge
* charge at each rising DRV edge; more would raise the header's wake-up inrush. L = 10 sets the
* channel's RC. Each row is drawn as four two-finger devices between body tap columns
XC1 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 W=640 L=10 nf=8 ad=92.8 as=185.6 pd=642.32 ps=1284.64
XC2 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 W=640 L=10 nf=8 ad=92.8 as=185.6 pd=642.32 ps=1284.64
.ends osavia_afe
