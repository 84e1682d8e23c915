* osavia_hdr: PMOS power-gating header VDD -> VDDI, EN inverter on VDD, CT discharge NMOS.
* EN=1: ENB low, header on, discharge off. EN=0: ENB at VDD, header off, CT pulled to VSS.
*
* Junction estimate (every MOS): finger width Wf = W/nf, each source/drain strip 0.29 um long.
*   nf = 1:    ad = as = 0.29*W,  pd = ps = 2*(W + 0.29)
*   nf even:   drain strips nf/2, source strips nf/2+1 (the outer two are sources):
*              ad = (nf/2)*0.29*Wf,   pd = (nf/2)*2*(Wf+0.29)
*              as = (nf/2+1)*0.29*Wf, ps = (nf/2+1)*2*(Wf+0.29)
* Wire loads are estimates until the block is drawn.

.subckt osavia_hdr EN VDD VDDI CT VSS

* EN inverter on the always-on VDD. EN's high level is the sequencer's rail (down to 1.71 V while VDD
* is 1.89 V), so its PMOS sees only -0.18 V of gate drive then: high-threshold and long (L = 1 um) to
* keep that off-state current small and ENB firmly low; at power-down it lifts ENB (about 2.5 pF of
* header gate) in some tens of ns.
* NMOS 0.42/6: deliberately weak, a soft start. It lowers ENB over a few hundred ns, so the header ramps
* VDDI instead of slamming 20 pF onto VDD: inrush peak 1.3 mA at tt (the first cut, 1/0.5, drew 8 mA for
* 10 ns; 0.42/2 drew 2.5 mA). Wake-up (about 0.15 us at tt) stays far inside its 10 us budget. The long L
* also keeps its leakage while EN=0 (VDD across) low.
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Header: review R1. High-threshold PMOS at L = 0.5 um (short-channel leakage falls steeply above
* 0.35 um) and W = 500 um to hold <= 30 Ohm at ss_cold with 1.71 V of gate drive; 100 fingers of 5 um.
* Measured: 23.9 Ohm at ss_cold (26.7 at ss, 1.71 V, 70 C); 0.05 nA off at ff_hot with 1.89 V across.
* Drain (fewer strips) on VDDI, which sits at 0 V when disabled: the reverse-biased junction is the
* smaller one.  Wf = 5: ad = 50*1.45 = 72.5, pd = 50*10.58 = 529; as = 51*1.45 = 73.95, ps = 51*10.58 = 539.58
XMH VDDI ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=500 L=0.5 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58

* CT discharge: on while EN=0 (gate ENB = VDD). Tau with C0 = 1 nF <= 2 us at ss_cold, i.e. Ron <= 2 kOhm
* there; the 1/e point from 1.2 V starts in saturation, so the first cut at 2/0.5 (2.0 us at tt, at the limit)
* was widened threefold: 6/0.5, 2 fingers of 3 um. L = 0.5 um (not minimum) for the <= 2 nA leakage
* with 1.2 V across at ff_hot while EN=1. Drain (one strip, the smaller junction) on CT.
* Wf = 3: ad = 0.87, pd = 6.58; as = 1.74, ps = 13.16
XMD CT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Estimated wire loads until drawn: ENB runs along the 100-finger header gate (about 150 um of
* metal 1); VDDI is the gated rail to trig, drv and sw (wide metal, about 300 um).
Cw_enb ENB VSS 20f
Cw_vddi VDDI VSS 60f

.ends osavia_hdr
