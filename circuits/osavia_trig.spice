* osavia_trig: Dokic six-transistor CMOS Schmitt trigger with the reference paper's two output
* inverters (inverting overall), SKY130, VDDI = 1.71..1.89 V. Second cut (speed).
* Reference: "Preliminary Steps Towards a Low Power Integrated Circuit for AgriTech: a Relaxation
* Oscillator for Stem Impedance Monitoring" (ISCAS 2025), section II, equation (1) and its output
* inverters M7/M8, M9/M10; B. Dokic, "CMOS Schmitt triggers", IEE Proc. G, 1984.
*
* Ports: IN (timing node CT), OUT (to osavia_drv inverter 1), VDDI (gated supply), VSS.
* Core node N (inverted IN) carries the feedback: M3 and M6 gates sit on N, and N drives only the
* small inverter M7/M8 -> P -> M9/M10 -> OUT, so the regenerating node sees about 9 fF instead of
* the driver's 17 fF input plus wire plus long feedback gates (about 50 fF in the first cut).
* Upper point VSPH: M1 (input) fights M3 (follower, gate N) at X; N falls once M2 conducts.
* Lower point VSPL: M5 (input) fights M6 (follower, gate N) at Y; N rises once M4 conducts.
*
* Why the first cut was slow (200/330 ns at 60 mV/us tt, 490/880 ns ss_cold): the fold of each
* switching point is passed slowly (delay ~ slew^-1/3 (C/gm)^2/3), and gm there is that of the
* current at which the switch (M2 or M4) first beats the opposite side, a few nA with long devices.
* Second cut: (1) output inverters take the load off N; (2) lengths /4 (tau ~ L^2); (3) M1..M3
* low-threshold NMOS: at VSPL the M1-M2 stack still conducts (Vgs 0.6 V against VTHN 0.43 V), so
* the down-edge fold happens at a useful current (ss_cold loop excess 3.2% -> 1.8%, 10 kOhm).
* The cost is current: the M1-M3 and M5-M6 through-currents flow while IN is inside the window.
*
* Device thresholds, sqrt(Id) extrapolation in saturation at |VGS| = 0.9..1.1 V, W = 1 um, L = 4 um,
* tt, 27 C (benches/vth.sp: signoff sim signoff/osavia.toml vth --corner tt):
*   nfet_01v8       VTHN   = 0.525 V (0.680 V at VSB = 0.7 V), KPn = 184 uA/V^2
*   nfet_01v8_lvt   VTHN   = 0.425 V   (M1, M2, M3)
*   pfet_01v8_lvt   |VTHP| = 0.491 V, KPp = 60 uA/V^2   (M4, M5, M6)
*   pfet_01v8       |VTHP| = 0.839 V   (M8, M10 only)
* Ratio equations (1); the body effect of M3 against M2 (and of M6 against M4) cancels to first order:
*   (W1/L1)/(W3/L3) = ((VDD-VSPH)/(VSPH-VTHN))^2 = (0.6/0.775)^2 = 0.60  (used: 0.35/0.583 = 0.60)
*   (W5/L5)/(W6/L6) = (VSPL/(VDD-VSPL-|VTHP|))^2 = (0.6/0.709)^2 = 0.72  (used 0.49, trimmed in the
*   first cut for VSPL = 0.59 V at tt; short M4/M6 have a lower |VTHP| than the L = 4 um table)
* Measured on the schematic (signoff sim signoff/osavia.toml BENCH --corner C):
*   trig, static points:  tt 1.199/0.593 V; ss_cold 1.132/0.531 V; ff_hot 1.229/0.662 V
*   trig, IN at static point to OUT at 50%, up/down, 60 mV/us: tt 34/29 ns, ss_cold 107/61 ns,
*     ff_hot 21/28 ns (first cut: tt 200/330 ns, ss_cold 490/880 ns); 3 mV/us: tt 159/133 ns
*   trigloop, mean current: tt 7.1 uA, ss_cold 4.1 uA, ff_hot 10.8 uA (first cut 1.7/-/2.7 uA)
*   ratio.err_pct 10k/200k (signoff run signoff/osavia.toml, converged step): tt +0.86/-0.06 %,
*     ss_cold +1.79/-0.18 %, ff_hot +0.72/-0.06 %
*   jitter (noise at N over gain at N): tt 0.141 %, ss_cold 0.163 %, ff_hot 0.152 % (limit 0.05 %):
*     kT/C of the small node N; 20 fF more on N gives 0.074 % at tt but ratio_10k +3.27 % at
*     ss_cold: speed and this noise estimate trade through C_N.
*
* Junction geometry (single finger, contact-to-gate 0.29 um): ad = as = 0.29*W um^2,
* pd = ps = 2*(W + 0.29) um.
.subckt osavia_trig IN OUT VDDI VSS
* --- upper point (NMOS side, low threshold) ---
* M1: input NMOS to VSS; W/L = 0.35: L 1.2 (not minimum) bounds the M1-M3 through-current
XM1 X   IN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.2  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M2: switch X -> N; W/L 1.2 >= M1's 0.35 (Dokic's condition); short, for gm at the fold
XM2 N   IN  X    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M3: feedback follower VDDI -> X, gate N; W/L 0.583 = M1's / 0.60 (equation (1) with lvt VTHN);
*     minimum width, 0.3 um^2 of gate on N
XM3 VDDI N  X    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.72 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- lower point (PMOS side, low threshold for VSPL headroom and supply coefficient, R9) ---
* M5: input PMOS from VDDI; W/L = 0.59, ratio 0.49 to M6 (first cut's trimmed ratio)
XM5 Y   IN  VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.71 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M4: switch Y -> N; W/L 1.2 >= M5's 0.59; minimum length of the lvt PMOS (0.35 um)
XM4 N   IN  Y    VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M6: feedback follower Y -> VSS, gate N; minimum size (0.15 um^2 of gate on N)
XM6 VSS N   Y    VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- output inverters (the paper's M7/M8 and M9/M10) ---
* M7/M8: inverter 1, minimum size at L 0.15: about 1.6 fF of gate on N; PMOS 2x for a mid-rail
*        threshold; N swings rail to rail within a few ns once the core regenerates (little crowbar)
XM7 P   N   VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 P   N   VDDI VDDI sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* M9/M10: inverter 2 drives OUT (osavia_drv inverter 1, 17 fF, plus wire) with edges under 1 ns;
*         PMOS 2.5x the NMOS for symmetric edges
XM9 OUT P   VSS  VSS  sky130_fd_pr__nfet_01v8     W=1.0  L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 OUT P  VDDI VDDI sky130_fd_pr__pfet_01v8     W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* --- estimated wire loads until drawn (compact cell, a few um of metal 1 each) ---
Cw_n   N   VSS 2f
Cw_p   P   VSS 2f
Cw_x   X   VSS 2f
Cw_y   Y   VSS 2f
Cw_out OUT VSS 3f
.ends osavia_trig
