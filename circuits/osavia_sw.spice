* osavia_sw: two identical transmission gates, DRV->STEM (on when SEL=1) and DRV->REF (on when SEL=0),
* and a two-inverter select buffer on VDDI (SEL -> SELB -> SELI), so both gates' controls swing the
* full VDDI even when SEL's high level is the sequencer's logic rail (design review, second round).
*   STEM gate: NMOS on SELI, PMOS on SELB.   REF gate: NMOS on SELB, PMOS on SELI.
* Budgets: on-resistance at the rails <= 35 Ohm at ss_cold (NMOS passing 0 V, PMOS passing VDD, R2);
* off leakage at ff_hot with the pad at 0.6 V and 1.2 V: PMOS <= 60 nA, NMOS <= 10 nA.
* The two gates are identical device for device (matched in layout, interleaved with dummies).
* Sizing basis (single-device runs at |Vgs| = 1.8 V; benches/sw.sp at the corner supplies decides):
*   ss, -20 C, linear: nfet_01v8 L=0.15 764 Ohm*um; pfet_01v8_hvt L=0.25 6780, L=0.30 7810,
*   L=0.35 8820 Ohm*um.
*   ff, 70 C, off: nfet_01v8 L=0.15 0.0077 nA/um (pad 0.6 V) and 0.020 nA/um (pad 1.2 V);
*   pfet_01v8_hvt 0.00015 nA/um at every L in 0.25..0.35 (junction-limited, not subthreshold).
* Junctions, Wf = W/nf, 0.29 um diffusion per strip, drain (the ceil(nf/2) inner strips) on DRV:
*   ad = ceil(nf/2)*Wf*0.29, as = (floor(nf/2)+1)*Wf*0.29,
*   pd = ceil(nf/2)*2*(Wf+0.29), ps = (floor(nf/2)+1)*2*(Wf+0.29).
.subckt osavia_sw DRV SEL STEM REF VDDI VSS
* Select inverter 1: SEL may sit at the logic rail (1.71 V) under VDDI (1.89 V); a high-threshold
* PMOS keeps its current at 0.18 V of Vsg to about 0.5 nA at ff_hot. Small: SEL changes once a reading.
XNa SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa SELB SEL VDDI VDDI sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Select inverter 2: restores SELI to the full VDDI; small, SELI/SELB carry about 0.7 pF of gate each.
XNb SELI SELB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb SELI SELB VDDI VDDI sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* STEM gate. NMOS 40 um L=0.15, 8 fingers of 5 um: about 19 Ohm at ss_cold and 24 Ohm at the
* ss/1.71 V/70 C crossing passing 0 V (30 um gave 25 and 32 Ohm); leaks about 0.8 nA at ff_hot.
XNs DRV SELI STEM VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* PMOS hvt 280 um at the shortest allowed L=0.25 (least Ron; its off current is junction-limited, so
* a longer L buys nothing): about 24 Ohm at ss_cold passing VDD (240 um gave 28.0 Ohm); 56 fingers
* of 5 um. Off leakage about 0.002 nA at ff_hot, far inside 60 nA.
XPs DRV SELB STEM VDDI sky130_fd_pr__pfet_01v8_hvt W=280 L=0.25 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8
* REF gate: identical to the STEM gate, controls swapped.
XNr DRV SELB REF VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPr DRV SELI REF VDDI sky130_fd_pr__pfet_01v8_hvt W=280 L=0.25 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8
* Estimated wire loads until drawn: SELB and SELI run along the interleaved pair.
Cw_selb SELB VSS 20f
Cw_seli SELI VSS 20f
.ends osavia_sw
