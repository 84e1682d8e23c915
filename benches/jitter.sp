* jitter: period jitter at 200 kOhm, an estimate from .noise of osavia_afe held before each switching point
* A threshold's sigma is the .noise output at the core node N, integrated from 50 Hz to B = 1/(4 t_d)
* and divided by the gain CT->N at 50 Hz: a slow ramp cannot follow faster noise through the fold.
.include ../circuits/osavia_afe.spice
.param rhold=200k c0=1n nsn=0 nsr=0 p0=0 t1=5u t2=10u tr=1u p3=0

Vdd vdd 0 {vdd}
Vclk clk 0 0

* ramp instance: CT from an ideal source, a precise level plus a settle-and-ramp shape that starts
* at a rail, so that its state at t = 0 is unique
Vlev ctl 0 0
Vshape ctr ctl PWL(0 {p0} {t1} 0 {t2} 0 {t2+tr} {p3})
Xramp vdd 0 vdd vdd ctr stemr refr oscr osavia_afe
Cstemr stemr 0 5p
Crefr refr 0 5p
Xffr clk oscr 0 0 vdd vdd qr sky130_fd_sc_hd__dfxtp_1

* held instance: CT through 200 kOhm and C0 from the hold source
Vhold hs 0 DC 0 AC 1
Rhold hs ct {rhold}
C0 ct 0 {c0}
Cct ct 0 5p
Xdut vdd 0 vdd vdd ct stem ref osc osavia_afe
Cstem stem 0 5p
Cref ref 0 5p
Xff clk osc 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1


* approach-side states: N high below VSPH, N low above VSPL
.options itl1=1000
.nodeset v(xdut.xtrig.n)={nsn}
.nodeset v(xramp.xtrig.n)={nsr}

.csparam vsup={vdd} rc={rhold*c0}
.control
let vh = 0.5*vsup
set vhs = "$&vh"
let slew_nom = vsup/(3*rc)
alterparam nsn = 0
alter vhold dc = vsup

* each ramp: from its rail to the level lev by t1, settled until t2, then tr at the slope sl
* coarse folds at about the loop's slew
let lev = 0.55*vsup
let sl = slew_nom
let trr = 0.25*vsup/slew_nom
let pp0 = -lev
let pp3 = sl*trr
alterparam p0 = $&pp0
alterparam nsr = $&vsup
alterparam tr = $&trr
alterparam p3 = $&pp3
reset
alter vlev dc = lev
let tst = 10u + trr
tran 2n $&tst 0 0.1u
meas tran tc_up when v(xramp.trig)=$vhs fall=1
set p = "$curplot"
setplot const
let vc_up = lev + sl*({$p}.tc_up - 10u)

let lev = 0.45*vsup
let pp0 = vsup - lev
let pp3 = -sl*trr
alterparam p0 = $&pp0
alterparam nsr = 0
alterparam p3 = $&pp3
reset
alter vlev dc = lev
tran 2n $&tst 0 0.1u
meas tran tc_dn when v(xramp.trig)=$vhs rise=1
set p = "$curplot"
setplot const
let vc_dn = lev - sl*({$p}.tc_dn - 10u)

* folds: quasi-static ramps at 0.01 mV/us from 2 mV before the coarse crossing
let sl = 10
let trr = 2.5m/sl
let lev = vc_up - 2m
let pp0 = -lev
let pp3 = sl*trr
alterparam p0 = $&pp0
alterparam nsr = $&vsup
alterparam tr = $&trr
alterparam p3 = $&pp3
reset
alter vlev dc = lev
let tst = 10u + trr
tran 10n $&tst 0 0.2u
meas tran tf_up when v(xramp.trig)=$vhs fall=1
set p = "$curplot"
setplot const
let vsph_fold_v = lev + sl*({$p}.tf_up - 10u)

let lev = vc_dn + 2m
let pp0 = vsup - lev
let pp3 = -sl*trr
alterparam p0 = $&pp0
alterparam nsr = 0
alterparam p3 = $&pp3
reset
alter vlev dc = lev
tran 10n $&tst 0 0.2u
meas tran tf_dn when v(xramp.trig)=$vhs rise=1
set p = "$curplot"
setplot const
let vspl_fold_v = lev - sl*({$p}.tf_dn - 10u)
print vsph_fold_v vspl_fold_v

* passage time t_d at the 200 kOhm loop's own slew, from the fold (2 us into the ramp, at 5 us) to OUT at vdd/2
let slew_up = (vsup - vsph_fold_v)/rc
let slew_dn = vspl_fold_v/rc
let trr = 3u
let tst = 6u
let lev = vsph_fold_v - 2u*slew_up
let pp0 = -lev
let pp3 = slew_up*trr
alterparam p0 = $&pp0
alterparam nsr = $&vsup
alterparam tr = $&trr
alterparam t1 = 1u
alterparam t2 = 3u
alterparam p3 = $&pp3
reset
alter vlev dc = lev
tran 0.1n $&tst 0 0.5n
meas tran tp_up when v(xramp.trig)=$vhs fall=1
set p = "$curplot"
setplot const
let td_up_ns = ({$p}.tp_up - 5u)*1e9

let lev = vspl_fold_v + 2u*slew_dn
let pp0 = vsup - lev
let pp3 = -slew_dn*trr
alterparam p0 = $&pp0
alterparam nsr = 0
alterparam p3 = $&pp3
reset
alter vlev dc = lev
tran 0.1n $&tst 0 0.5n
meas tran tp_dn when v(xramp.trig)=$vhs rise=1
set p = "$curplot"
setplot const
let td_dn_ns = ({$p}.tp_dn - 5u)*1e9
let band_up_mhz = 1/(4*td_up_ns*1e-9)*1e-6
let band_dn_mhz = 1/(4*td_dn_ns*1e-9)*1e-6
let slew_up_mv_us = slew_up*1e-3
let slew_dn_mv_us = slew_dn*1e-3
print slew_up_mv_us slew_dn_mv_us td_up_ns td_dn_ns band_up_mhz band_dn_mhz

* held noise at each threshold: 0.05 mV before the fold and integrated to B, then the first
* method's 5 mV and 1 GHz, printed for comparison only; the hold is corrected once for the
* leakage through 200 kOhm, and a wrong state or a hold past the fold fails the run
foreach sgn 1 -1
  foreach dh 0.05m 5m
    let sgn = $sgn
    if sgn gt 0
      set side = up
      let fold = vsph_fold_v
      let ns = vsup
      let fstop = band_up_mhz*1e6
    else
      set side = dn
      let fold = vspl_fold_v
      let ns = 0
      let fstop = band_dn_mhz*1e6
    end
    if $dh eq 5m
      let fstop = 1e9
    end
    let target = fold - sgn*$dh
    alterparam nsn = $&ns
    reset
    alter vlev dc = lev
    alter vhold dc = target
    op
    let hs_v = target - (v(ct) - target)
    set p = "$curplot"
    setplot const
    let hs_v = {$p}.hs_v
    alter vhold dc = hs_v
    op
    let hold_mv = sgn*(fold - v(ct))*1e3
    let n_v = v(xdut.xtrig.n)
    let osc_v = v(osc)
    set p = "$curplot"
    setplot const
    let hold_mv = {$p}.hold_mv
    let n_v = {$p}.n_v
    let osc_v = {$p}.osc_v
    if hold_mv le 0
      echo "Error: $side hold at $dh is not before the fold"
    end
    if hold_mv gt 1e3*$dh + 0.05
      echo "Error: $side hold at $dh is further than asked from the fold"
    end
    if sgn*(n_v - vh) lt 0
      echo "Error: $side hold at $dh has N on the wrong side"
    end
    if sgn*(osc_v - vh) lt 0
      echo "Error: $side hold at $dh has OSC on the wrong side"
    end
    ac lin 1 50 50
    let g = real(v(xdut.xtrig.n)/v(ct))
    set p = "$curplot"
    setplot const
    let g = {$p}.g
    if g ge 0
      echo "Error: $side hold at $dh is not on the stable branch (gain CT->N $&g)"
    end
    * the sweep ends on its last point at or below fstop, so start it where a point falls on B
    let nstep = floor(50*ln(fstop/50)/ln(10))
    let fstart = fstop/10^(nstep/50)
    let fend = fstop*1.00001
    noise v(xdut.xtrig.n) vhold dec 50 $&fstart $&fend
    let sig_mv = onoise_total/abs(const.g)*1e3
    set p = "$curplot"
    setplot const
    let sig_mv = {$p}.sig_mv
    if $dh eq 5m
      let hold_5mv_{$side}_mv = hold_mv
      let gain_5mv_{$side}_vv = abs(g)
      let sigma_5mv_{$side}_mv = sig_mv
    else
      let hold_{$side}_mv = hold_mv
      let gain_{$side}_vv = abs(g)
      let sigma_{$side}_mv = sig_mv
    end
  end
end
print hold_up_mv hold_dn_mv gain_up_vv gain_dn_vv sigma_up_mv sigma_dn_mv
print hold_5mv_up_mv hold_5mv_dn_mv gain_5mv_up_vv gain_5mv_dn_vv sigma_5mv_up_mv sigma_5mv_dn_mv

* period jitter: a threshold error dv moves the period by R C0 dv (1/(VDD-V) + 1/V)
let vph = vsph_fold_v
let vpl = vspl_fold_v
let weight_high = 1/(vsup - vph) + 1/vph
let weight_low = 1/(vsup - vpl) + 1/vpl
let period_norm = ln((vsup - vpl)/(vsup - vph)) + ln(vph/vpl)
let period_jitter_pct = 0.1*sqrt((sigma_up_mv*weight_high)^2 + (sigma_dn_mv*weight_low)^2)/period_norm
let period_jitter_5mv_pct = 0.1*sqrt((sigma_5mv_up_mv*weight_high)^2 + (sigma_5mv_dn_mv*weight_low)^2)/period_norm
print period_jitter_5mv_pct
print period_jitter_pct
.endc
.end
