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
* NMOS 40 um (4 x 10): within 35 Ohm passing 0 V at ss_cold and at slow, low supply and hot
XNs DRV SELI STEM VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* PMOS high threshold at the shortest allowed L = 0.25 (its off current is junction-limited, so a
* longer L buys nothing); 280 um (8 x 35) for <= 35 Ohm passing VDD at ss_cold; drawn as four
* two-finger units (drain in the middle), so each unit has its own two source strips
XPs DRV SELB STEM VDDI sky130_fd_pr__pfet_01v8_hvt W=280 L=0.25 nf=8 ad=40.6 as=81.2 pd=282.32 ps=564.64
* REF gate: identical to the STEM gate, controls swapped
XNr DRV SELB REF VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XPr DRV SELI REF VDDI sky130_fd_pr__pfet_01v8_hvt W=280 L=0.25 nf=8 ad=40.6 as=81.2 pd=282.32 ps=564.64
.ends osavia_sw
