* osavia_trig: Dokic six-transistor CMOS Schmitt trigger (inverting), SKY130, VDDI = 1.71..1.89 V.
* Reference: "Preliminary Steps Towards a Low Power Integrated Circuit for AgriTech: a Relaxation
* Oscillator for Stem Impedance Monitoring" (ISCAS 2025), section II, equation (1); B. Dokic,
* "CMOS Schmitt triggers", IEE Proc. G, 1984.
*
* Ports: IN (timing node CT), OUT (to osavia_drv inverter 1), VDDI (gated supply), VSS.
* Upper switching point VSPH: M1 (input) fights M3 (source follower, gate OUT) at node X; OUT falls
* once M2 conducts. Lower switching point VSPL: M5 (input) fights M6 (follower, gate OUT) at node Y;
* OUT rises once M4 conducts. In the loop IN always sits inside the window, so the M1-M3 (charging
* half) and M5-M6 (discharging half) through-currents flow all the time: long devices keep them to
* about 2 uA mean.
*
* Device thresholds, sqrt(Id) extrapolation in saturation at |VGS| = 0.9..1.1 V, W = 1 um, L = 4 um,
* tt, 27 C (benches/vth.sp: signoff sim signoff/osavia.toml vth --corner tt):
*   nfet_01v8       VTHN   = 0.525 V (0.680 V at VSB = 0.7 V), KPn = 184 uA/V^2
*   nfet_01v8_lvt   VTHN   = 0.425 V
*   pfet_01v8_lvt   |VTHP| = 0.491 V, KPp = 60 uA/V^2
*   pfet_01v8       |VTHP| = 0.839 V  (VSPL = 0.6 V would need (0.6/0.36)^2 = 2.8 and little headroom)
* Ratio equations (1); the body effect of M3 against M2 (and of M6 against M4) cancels to first order:
*   (W1/L1)/(W3/L3) = ((VDD-VSPH)/(VSPH-VTHN))^2 = (0.6/0.675)^2 = 0.79
*   (W5/L5)/(W6/L6) = (VSPL/(VDD-VSPL-|VTHP|))^2 = (0.6/0.709)^2 = 0.72
* First cut at W = 0.5..2 um, L = 4 um met the thresholds (1.206/0.616 V) but the gates of M3 and M6
* (feedback, on OUT) and of M2 (on X) added about 80 fF: all devices went to the minimum width
* 0.42 um, the lengths set the ratios. Trimmed in simulation (benches/trig.sp, trigloop.sp):
* lengths x1.4 to bring the ff_hot mean current under 3 uA, then L3 for VSPH.
*   tt: VSPH 1.181 V, VSPL 0.593 V; ss_cold 1.115/0.541 V; ff_hot 1.228/0.655 V (static points).
*
* Junction geometry (single finger, contact-to-gate 0.29 um): ad = as = 0.29*W um^2,
* pd = ps = 2*(W + 0.29) um.
.subckt osavia_trig IN OUT VDDI VSS
* --- upper point (NMOS side) ---
* M1: input NMOS to VSS; W/L = 0.088 sets about 3.5 uA at VIN = VSPH (tt), VSPH with M3
XM1 X   IN  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4.76 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M2: input NMOS switch X -> OUT; W/L 0.3 >= M1's 0.088 (Dokic's condition); short for little gate
*     charge on X
XM2 OUT IN  X   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M3: feedback NMOS follower VDDI -> X, gate OUT; L3/L1 = 0.88 (equation (1) gives 0.79, trimmed
*     for VSPH = 1.18 V at tt: M2 is shorter than M3, so its threshold is not quite M3's)
XM3 VDDI OUT X  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- lower point (PMOS side, low-threshold for VSPL headroom and a lower supply coefficient, R9) ---
* M5: input PMOS from VDDI; W/L = 0.24 sets about 3.5 uA at VIN = VSPL (tt), VSPL with M6
XM5 Y   IN  VDDI VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1.78 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M4: input PMOS switch Y -> OUT; W/L 0.5 >= M5's 0.24, L as M6 so their thresholds track
XM4 OUT IN  Y   VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.84 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M6: feedback PMOS follower Y -> VSS, gate OUT; L6/L5 = 0.49 (equation (1): 0.72, trimmed for
*     VSPL = 0.59 V at tt)
XM6 VSS OUT Y   VDDI sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.87 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- estimated wire loads until drawn ---
Cw_x   X   VSS 2f
Cw_y   Y   VSS 2f
Cw_out OUT VSS 3f
.ends osavia_trig
