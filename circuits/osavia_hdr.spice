* osavia_hdr: PMOS header VDD -> VDDI, EN inverter on VDD, CT discharge switch
.subckt osavia_hdr EN VDD VDDI CT VSS
* EN inverter
* high threshold and L = 1: EN's high level may sit 0.18 V under VDD, and this PMOS must stay off then
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/6, weak on purpose: ENB falls over a few hundred ns, so the header ramps VDDI (soft start)
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN keeper: with the inverter, latches a floating EN low; off once EN is high (ENB low)
* 0.42/10, weak on purpose: about 0.1 MOhm holds 1 uA of board leakage near 0.1 V, and a driver lifting
* EN meets a few microamps until ENB falls
XMK EN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* header
* high threshold at L = 0.5 for nA leakage at ff_hot; 500 um (20 x 25) for <= 30 Ohm at ss_cold;
* drain on VDDI, the smaller junction, which sits at 0 V when disabled
XMH VDDI ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=500 L=0.5 nf=20 ad=72.5 as=79.75 pd=505.8 ps=556.38
* CT discharge
* 6/0.5 (2 x 3): C0 discharge time constant <= 2 us at ss_cold; L = 0.5 keeps its leakage with CT
* at 1.2 V low; drain (one strip) on CT
XMD CT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends osavia_hdr
