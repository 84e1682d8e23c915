* jitter: period jitter of the relaxation loop at 200 kOhm from osavia_trig's input-referred noise
* THIS IS AN ESTIMATE FROM .noise (small-signal, at a held operating point), not a transient noise
* run: the method of architecture.md, "Jitter method" (design review R3).
* 1. X1: quasi-static transient ramps (0.03 mV/us through the windows 0.5..0.8 vdd up and
*    0.5..0.2 vdd down, 1 kOhm source) give VSPH and VSPL (IN when OUT crosses vdd/2).
* 2. XH, XL: each input held through 200 kOhm with C0 = 1 nF on IN (as in the loop), 5 mV before
*    its threshold: XH at VSPH - 5 mV approached from below (.nodeset OUT high), XL at VSPL + 5 mV
*    approached from above (.nodeset OUT low). OUT loaded with 30 fF (driver inverter 1 and wire).
* 3. .noise of each trigger's core node N (the regenerating node whose crossing decides the switch;
*    OUT follows N through the two output inverters, which sit at a rail while N is held, so their
*    gain there is near zero and their own noise moves no crossing), 50 Hz .. 1 GHz;
*    sigma = integrated noise at N / low-frequency gain |v(N)/v(in)| at 50 Hz (from .ac).
*    The run fails (line "Error:") if a held state (read at OUT) is wrong.
* 4. A threshold error dv moves the period by R C0 dv (1/(VDD-V) + 1/V); R cancels:
*    period_jitter_pct = 100*sqrt((sH*(1/(VDD-VSPH)+1/VSPH))^2 + (sL*(1/(VDD-VSPL)+1/VSPL))^2)
*                        / (ln((VDD-VSPL)/(VDD-VSPH)) + ln(VSPH/VSPL))
.include ../circuits/osavia_trig.spice
.param tw = {0.3*vdd/30}

Vdd vdd 0 {vdd}

V1 s1 0 PWL(0 0 10u {0.5*vdd} {10u+tw} {0.8*vdd} {20u+tw} {vdd} {30u+tw} {vdd} {40u+tw} {0.5*vdd} {40u+2*tw} {0.2*vdd} {50u+2*tw} 0)
R1 s1 in1 1k
X1 in1 out1 vdd 0 osavia_trig
C1 out1 0 30f

VH sh 0 DC {2*vdd/3-5m} AC 1
RH sh inh 200k
CH inh 0 1n
XH inh outh vdd 0 osavia_trig
CLH outh 0 30f

VL sl 0 DC {vdd/3+5m} AC 1
RL sl inl 200k
CL inl 0 1n
XL inl outl vdd 0 osavia_trig
CLL outl 0 30f

* approach-side states; internal nodes too, so that Newton starts on the branch: XH (OUT high, core
* node N high, P low) has X near VIN - VTHN (about 0.7 V) and Y at VDDI; XL (OUT low, N low, P high)
* has X at 0 and Y near VIN + |VTHP|.
* Newton needs more than the default 100 iterations here; without them the op falls back to
* gmin/source stepping, which drops the nodesets and lands on the far branch.
.options itl1=1000
.nodeset v(outh)={vdd} v(xh.n)={vdd} v(xh.p)=0 v(xh.x)=0.7 v(xh.y)={vdd}
.nodeset v(outl)=0 v(xl.n)=0 v(xl.p)={vdd} v(xl.x)=0 v(xl.y)={vdd/3+0.55}

.csparam vsup={vdd}
.csparam tend={60u+2*tw}
.control
let vh = 0.5*vsup
set vsups = "$&vsup"
set vhs = "$&vh"
save v(in1) v(out1)
tran 10n $&tend 0 1u
meas tran vsph find v(in1) when v(out1)=$vhs fall=1
meas tran vspl find v(in1) when v(out1)=$vhs rise=1
let vsph_v = vsph
let vspl_v = vspl
print vsph_v vspl_v
set vsphs = "$&vsph_v"
set vspls = "$&vspl_v"
let holdh = vsph - 5m
let holdl = vspl + 5m
alter vh dc = holdh
alter vl dc = holdl
save all
op
let vout_held_h_v = v(outh)
let vout_held_l_v = v(outl)
let vin_held_h_v = v(inh)
let vin_held_l_v = v(inl)
print vout_held_h_v vout_held_l_v
if vout_held_h_v lt vh
  echo "Error: XH held below VSPH is not in the OUT-high state"
end
if vout_held_l_v gt vh
  echo "Error: XL held above VSPL is not in the OUT-low state"
end
ac lin 1 50 50
let gh = mag(v(xh.n)/v(inh))
let gl = mag(v(xl.n)/v(inl))
let gain_h_vv = gh
let gain_l_vv = gl
print gain_h_vv gain_l_vv
set ghs = "$&gain_h_vv"
set gls = "$&gain_l_vv"
noise v(xh.n) vh dec 20 50 1g
setplot noise2
set onhs = "$&onoise_total"
noise v(xl.n) vl dec 20 50 1g
setplot noise4
set onls = "$&onoise_total"
setplot const
let sig_h = $onhs / $ghs
let sig_l = $onls / $gls
let sigma_h_mv = sig_h*1e3
let sigma_l_mv = sig_l*1e3
print sigma_h_mv sigma_l_mv
let vsu = $vsups
let vph = $vsphs
let vpl = $vspls
let kh = sig_h*(1/(vsu - vph) + 1/vph)
let kl = sig_l*(1/(vsu - vpl) + 1/vpl)
let tn = ln((vsu - vpl)/(vsu - vph)) + ln(vph/vpl)
let pj = 100*sqrt(kh^2 + kl^2)/tn
echo "period_jitter_pct = $&pj"
.endc
.end
