* osavia_drv: two-inverter tapered electrode driver, IN -> inverter 1 -> MID -> inverter 2 -> OUT.
* Ports: IN (trigger output), MID (inverter 1 output, also feeds osavia_buf), OUT (DRV, to osavia_sw),
* VDDI (gated supply), VSS.
* Budgets (architecture.md): output resistance <= 35 Ohm up and down at ss_cold; own delay about 6 ns
* from a weak (5 kOhm, 3 ns) input into the switch, a 5 pF pad and 10 kOhm; input load about 30 fF;
* carries 25 mA of a shorted stem (review R7); crowbar plus pad CV^2f within 15 uW at 72 kHz.
* Sizing basis (single-device runs, ss models at -20 C, |Vgs| = 1.8 V, linear region; benches/drv.sp
* at 1.71 V decides): nfet_01v8 L=0.15 about 770 Ohm*um, pfet_01v8 L=0.15 about 3850 Ohm*um;
* the NMOS gains about 28% by 70 C, the PMOS about 2%.
* Junctions, Wf = W/nf, 0.29 um diffusion per strip, drain on the ceil(nf/2) inner strips:
*   ad = ceil(nf/2)*Wf*0.29, as = (floor(nf/2)+1)*Wf*0.29,
*   pd = ceil(nf/2)*2*(Wf+0.29), ps = (floor(nf/2)+1)*2*(Wf+0.29).
.subckt osavia_drv IN MID OUT VDDI VSS
* Inverter 1: small, so the trigger (a few-kOhm source) sees little load (16..18 fF, charge over swing,
* benches/drv.sp); it still drives inverter 2's 190 um of gate (about 0.3 pF) in well under 1 ns,
* which keeps inverter 2's crowbar short.
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS 2.5x the NMOS width: about equal pull-up and pull-down so MID's edges are symmetric.
XP1 MID IN VDDI VDDI sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Inverter 2: output resistance. NMOS 40 um, 8 fingers of 5 um: 19 Ohm at ss_cold, 24 Ohm at the
* ss/1.71 V/70 C crossing (NMOS Ron rises with temperature; 30 um gave 25.5 and 32.7 Ohm).
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* PMOS 150 um, 30 fingers of 5 um: 26 Ohm at ss_cold and at the slow-hot crossing. Taper about 13:1.
XP2 OUT MID VDDI VDDI sky130_fd_pr__pfet_01v8 W=150 L=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
* Estimated wire loads until drawn.
Cw_mid MID VSS 15f
* OUT: the wide (25 mA) route from inverter 2 to the switch pair, estimated wire load until drawn.
Cw_out OUT VSS 40f
.ends osavia_drv
