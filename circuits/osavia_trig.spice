* osavia_trig: Dokic Schmitt trigger with two output inverters, OUT the inverse of IN
.subckt osavia_trig IN OUT VDDI VSS

* core: fingers of W = 0.42 um at each device's L, so that all stay in one model bin; two fingers
* of each halve the core's noise power and speed the fold, for twice the current

* upper switching point
* M1 input: four strings of two in series, W/L 0.35 a finger, 0.60 of M3's for VSPH 1.2 V;
* the gate sits on CT, so its area is free: four times the gate cuts M1's flicker power fourfold
XM1a S1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1b X IN S1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1c S2 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1d X IN S2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1e S3 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1f X IN S3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1g S4 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1h X IN S4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M2 switch: W/L 1.2, above M1's (Dokic's condition); short for gm at the fold
XM2a N IN X VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2b N IN X VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M3 feedback: W/L 0.583; low threshold so the M1-M2 stack still conducts at VSPL
XM3a VDDI N X VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.72 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3b VDDI N X VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.72 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lower switching point
* M5 input: W/L 0.59, 0.49 of M6's for VSPL 0.6 V; low threshold for headroom at 1.71 V
XM5a Y IN VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.71 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5b Y IN VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.71 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M4 switch: W/L 1.2, above M5's; shortest low-threshold PMOS
XM4a N IN Y VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4b N IN Y VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M6 feedback: minimum size, least gate on N
XM6a VSS N Y VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6b VSS N Y VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* M7/M8: minimum gate on N; PMOS twice the NMOS for a mid-rail threshold
XM7 P N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 P N VDDI VDDI sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* M9/M10: drive osavia_drv's 17 fF input in under 1 ns; PMOS 2.5 times the NMOS for equal edges
XM9 OUT P VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 OUT P VDDI VDDI sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends osavia_trig
