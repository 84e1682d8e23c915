* vth: threshold extraction (W = 1 um, L = 4 um; KP = 2*slope^2*L/W) of the trigger's candidate devices (sqrt(Id) extrapolation in saturation, VDS=VGS)
.param L=4 W=1
* NMOS: gate=drain swept from vg; body and source at 0
vg g 0 0
vdn1 g d1 0
XN1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 W={W} L={L} nf=1 ad={0.29*W} as={0.29*W} pd={2*(W+0.29)} ps={2*(W+0.29)}
vdn2 g d2 0
XN2 d2 d2 0 0 sky130_fd_pr__nfet_01v8_lvt W={W} L={L} nf=1 ad={0.29*W} as={0.29*W} pd={2*(W+0.29)} ps={2*(W+0.29)}
* PMOS: source and body at vdd, gate=drain at vdd - vg
vsup vp 0 {vdd}
eg pg 0 vp g 1
vdp1 d3 pg 0
XP1 d3 d3 vp vp sky130_fd_pr__pfet_01v8 W={W} L={L} nf=1 ad={0.29*W} as={0.29*W} pd={2*(W+0.29)} ps={2*(W+0.29)}
vdp2 d4 pg 0
XP2 d4 d4 vp vp sky130_fd_pr__pfet_01v8_lvt W={W} L={L} nf=1 ad={0.29*W} as={0.29*W} pd={2*(W+0.29)} ps={2*(W+0.29)}
vdp3 d5 pg 0
XP3 d5 d5 vp vp sky130_fd_pr__pfet_01v8_hvt W={W} L={L} nf=1 ad={0.29*W} as={0.29*W} pd={2*(W+0.29)} ps={2*(W+0.29)}
* NMOS with body effect: source at 0.7 V (M3's source sits near the M1/M2 node)
vsb sb 0 0.7
eg2 g2 sb g 0 1
vdn3 g2 d6 0
XN3 d6 d6 sb 0 sky130_fd_pr__nfet_01v8 W={W} L={L} nf=1 ad={0.29*W} as={0.29*W} pd={2*(W+0.29)} ps={2*(W+0.29)}
.control
dc vg 0 1.5 5m
let sn1 = sqrt(abs(i(vdn1)))
let sn2 = sqrt(abs(i(vdn2)))
let sp1 = sqrt(abs(i(vdp1)))
let sp2 = sqrt(abs(i(vdp2)))
let sp3 = sqrt(abs(i(vdp3)))
let sn3 = sqrt(abs(i(vdn3)))
meas dc a1 find sn1 at=0.9
meas dc b1 find sn1 at=1.1
meas dc a2 find sn2 at=0.9
meas dc b2 find sn2 at=1.1
meas dc a3 find sp1 at=0.9
meas dc b3 find sp1 at=1.1
meas dc a4 find sp2 at=0.9
meas dc b4 find sp2 at=1.1
meas dc a5 find sp3 at=0.9
meas dc b5 find sp3 at=1.1
meas dc a6 find sn3 at=0.9
meas dc b6 find sn3 at=1.1
let vthn = 0.9 - a1*0.2/(b1-a1)
let vthnlvt = 0.9 - a2*0.2/(b2-a2)
let vthp = 0.9 - a3*0.2/(b3-a3)
let vthplvt = 0.9 - a4*0.2/(b4-a4)
let vthphvt = 0.9 - a5*0.2/(b5-a5)
let vthnbody = 0.9 - a6*0.2/(b6-a6)
let kn = 2*((b1-a1)/0.2)^2
let kplvt = 2*((b4-a4)/0.2)^2
let kp = 2*((b3-a3)/0.2)^2
let vthn_v = vthn
let vthn_lvt_v = vthnlvt
let vthn_vsb0p7_v = vthnbody
let vthp_v = vthp
let vthp_lvt_v = vthplvt
let vthp_hvt_v = vthphvt
let kpn_uav2 = 4*kn*1e6
let kpp_lvt_uav2 = 4*kplvt*1e6
print vthn_v vthn_lvt_v vthn_vsb0p7_v vthp_v vthp_lvt_v vthp_hvt_v kpn_uav2 kpp_lvt_uav2
.endc
.end
