* osavia_buf: MID to OSC, one inverter on the always-on VDD
.subckt osavia_buf IN OUT VDD VSS
* high threshold: off with MID at VDDI a few mV under VDD; 2/0.15 with the NMOS keeps MID's load near 5 fF
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.15: a few ns into one flip-flop D pin
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends osavia_buf
