* osavia_sw: two identical transmission gates, DRV -> STEM (SEL = 1) and DRV -> REF (SEL = 0)
.subckt osavia_sw DRV SEL STEM REF VDDI VSS
* select buffer
* high-threshold PMOS: SEL may sit at the logic rail, 0.18 V under VDDI, and this PMOS must stay off
XNa SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa SELB SEL VDDI VDDI sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* restores SELI to the full VDDI; small, SEL changes once a reading
XNb SELI SELB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb SELI SELB VDDI VDDI sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* STEM gate: NMOS on SELI, PMOS on SELB
* NMOS 40 um (8 x 5): within 35 Ohm passing 0 V at ss_cold and at slow, low supply and hot
XNs DRV SELI STEM VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* PMOS high threshold at the shortest allowed L = 0.25 (its off current is junction-limited, so a
* longer L buys nothing); 280 um (56 x 5) for <= 35 Ohm passing VDD at ss_cold
XPs DRV SELB STEM VDDI sky130_fd_pr__pfet_01v8_hvt W=280 L=0.25 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8
* REF gate: identical to the STEM gate, controls swapped
XNr DRV SELB REF VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPr DRV SELI REF VDDI sky130_fd_pr__pfet_01v8_hvt W=280 L=0.25 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8
.ends osavia_sw
