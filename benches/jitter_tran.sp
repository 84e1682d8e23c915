* jitter_tran: seeded transient check of the jitter estimate, osavia_trig alone at 200 kOhm slews
* A white current of the held .noise density is injected at N through 100 crossings a threshold; the
* flicker part of the .noise figure is added in quadrature, as it moves the threshold quasi-statically.
.include ../circuits/osavia_trig.spice
.param rs=1m c0v=1p nsn=0 p0=0 t1=5u t2=10u tr=1u p3=0 gup=0 gdn=0 ts=1
.param win_high=0 win_low=0 slope_high=0 slope_low=0 hold_time=0.2u window=2u edge=20n

Vdd vdd 0 {vdd}

* input: a precise level, a ramp shape, the crossing windows, and a source resistance that is
* 200 kOhm only while held; each 2 us window jumps to 1 us of slew before its fold, holds there
* for hold_time, then ramps through it
Vlev sdc 0 DC 0 AC 1
Vshape sw sdc PWL(0 {p0} {t1} 0 {t2} 0 {t2+tr} {p3})
Vwin s sw PWL(0 {win_high} {hold_time} {win_high} {window-edge} {win_high+slope_high*(window-edge-hold_time)} {window} {win_low} {window+hold_time} {win_low} {2*window-edge} {win_low-slope_low*(window-edge-hold_time)} {2*window} {win_high}) r=0
Rs s in {rs}
C0 in 0 {c0v}
Xn in out vdd 0 osavia_trig
Cout out 0 30f

* osavia_trig wire loads, estimated until drawn
Cwn xn.n 0 3f
Cwx xn.x 0 4f
Cwy xn.y 0 3f
Cwp xn.p 0 2f
Cwo out 0 3f

* white noise current at N: unit Gaussian samples held for ts, scaled to each threshold's density;
* ts stays long (no sample breakpoints) until the noise transient
Vnu nu 0 DC 0 trrandom(2 {ts} 0 1 0)
Vgain gsel 0 PWL(0 {gup} {window-edge} {gup} {window} {gdn} {2*window-edge} {gdn} {2*window} {gup}) r=0
Bn 0 xn.n I = v(nu)*v(gsel)
* unit test current at N for |Z_N|
Iz 0 xn.n DC 0 AC 0

* fixed seed; signoff's own seed line comes first and ngspice keeps the first, so the two must agree
.option seed=1
.options itl1=1000
.nodeset v(xn.n)={nsn}

.csparam vsup={vdd}
.control
let tsc = 1n
let ncross = 100
let rc = 200k*1n
let vh = 0.5*vsup
set vhs = "$&vh"
let slew_nom = vsup/(3*rc)

* each ramp: from its rail to the level lev by t1, settled until t2, then tr at the slope sl
* coarse folds at about the loop's slew
let lev = 0.55*vsup
let sl = slew_nom
let trr = 0.25*vsup/slew_nom
let pp0 = -lev
let pp3 = sl*trr
alterparam p0 = $&pp0
alterparam nsn = $&vsup
alterparam tr = $&trr
alterparam p3 = $&pp3
reset
alter vlev dc = lev
let tst = 10u + trr
tran 2n $&tst 0 0.1u
meas tran tc_up when v(out)=$vhs fall=1
set p = "$curplot"
setplot const
let vc_up = lev + sl*({$p}.tc_up - 10u)

let lev = 0.45*vsup
let pp0 = vsup - lev
let pp3 = -sl*trr
alterparam p0 = $&pp0
alterparam nsn = 0
alterparam p3 = $&pp3
reset
alter vlev dc = lev
tran 2n $&tst 0 0.1u
meas tran tc_dn when v(out)=$vhs rise=1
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
alterparam nsn = $&vsup
alterparam tr = $&trr
alterparam p3 = $&pp3
reset
alter vlev dc = lev
let tst = 10u + trr
tran 10n $&tst 0 0.2u
meas tran tf_up when v(out)=$vhs fall=1
set p = "$curplot"
setplot const
let vsph_fold_v = lev + sl*({$p}.tf_up - 10u)

let lev = vc_dn + 2m
let pp0 = vsup - lev
let pp3 = -sl*trr
alterparam p0 = $&pp0
alterparam nsn = 0
alterparam p3 = $&pp3
reset
alter vlev dc = lev
tran 10n $&tst 0 0.2u
meas tran tf_dn when v(out)=$vhs rise=1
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
alterparam nsn = $&vsup
alterparam tr = $&trr
alterparam t1 = 1u
alterparam t2 = 3u
alterparam p3 = $&pp3
reset
alter vlev dc = lev
tran 0.1n $&tst 0 0.5n
meas tran tp_up when v(out)=$vhs fall=1
set p = "$curplot"
setplot const
let td_up_ns = ({$p}.tp_up - 5u)*1e9

let lev = vspl_fold_v + 2u*slew_dn
let pp0 = vsup - lev
let pp3 = -slew_dn*trr
alterparam p0 = $&pp0
alterparam nsn = 0
alterparam p3 = $&pp3
reset
alter vlev dc = lev
tran 0.1n $&tst 0 0.5n
meas tran tp_dn when v(out)=$vhs rise=1
set p = "$curplot"
setplot const
let td_dn_ns = ({$p}.tp_dn - 5u)*1e9
let band_up_mhz = 1/(4*td_up_ns*1e-9)*1e-6
let band_dn_mhz = 1/(4*td_dn_ns*1e-9)*1e-6
let slew_up_mv_us = slew_up*1e-3
let slew_dn_mv_us = slew_dn*1e-3
print slew_up_mv_us slew_dn_mv_us td_up_ns td_dn_ns band_up_mhz band_dn_mhz

* held: .noise figure, gain, white density at N and its share of the band
alterparam rs = 200k
alterparam c0v = 1n
alterparam p0 = 0
alterparam p3 = 0
foreach sgn 1 -1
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
  let target = fold - sgn*0.05m
  alterparam nsn = $&ns
  reset
  alter vlev dc = target
  op
  let hold_mv = sgn*(fold - v(in))*1e3
  let n_v = v(xn.n)
  set p = "$curplot"
  setplot const
  let hold_mv = {$p}.hold_mv
  let n_v = {$p}.n_v
  if hold_mv le 0
    echo "Error: $side hold is not before the fold"
  end
  if hold_mv gt 0.1
    echo "Error: $side hold is further than 0.1 mV from the fold"
  end
  if sgn*(n_v - vh) lt 0
    echo "Error: $side hold has N on the wrong side"
  end
  ac lin 1 50 50
  let g = real(v(xn.n)/v(in))
  set p = "$curplot"
  setplot const
  let g = {$p}.g
  if g ge 0
    echo "Error: $side hold is not on the stable branch (gain IN->N $&g)"
  end
  * the sweep ends on its last point at or below fstop, so start it where a point falls on B
  let nstep = floor(50*ln(fstop/50)/ln(10))
  let fstart = fstop/10^(nstep/50)
  let fend = fstop*1.00001
  noise v(xn.n) vlev dec 50 $&fstart $&fend
  let sig_mv = onoise_total/abs(const.g)*1e3
  set p = "$curplot"
  setplot const
  let sig_mv = {$p}.sig_mv

  * same grid for both: whole decades from 50 Hz
  noise v(xn.n) vlev dec 20 50 50meg
  setplot previous
  let sv = onoise_spectrum^2
  set pn = "$curplot"
  alter vlev ac = 0
  alter iz ac = 1
  ac dec 20 50 50meg
  let z2 = mag(v(xn.n))^2
  let si = {$pn}.sv/z2
  let siw = vecmin(si)
  set p = "$curplot"
  setplot const
  let siw = {$p}.siw

  * |Z_N|^2 integrated from 50 Hz to B, trapezoids on the ac grid
  ac dec 50 50 $&fstop
  let z2 = mag(v(xn.n))^2
  let fr = real(frequency)
  let nz = length(z2)
  let zint = mean((z2[1,nz-1] + z2[0,nz-2])/2*(fr[1,nz-1] - fr[0,nz-2]))*(nz - 1)
  set p = "$curplot"
  setplot const
  let sig_white_mv = sqrt(siw*{$p}.zint)/abs(g)*1e3
  let sig_flicker_mv = 0
  if sig_mv gt sig_white_mv
    let sig_flicker_mv = sqrt(sig_mv^2 - sig_white_mv^2)
  end
  let sigma_noise_{$side}_mv = sig_mv
  let sigma_noise_white_{$side}_mv = sig_white_mv
  let sigma_flicker_{$side}_mv = sig_flicker_mv
  let density_{$side}_a2hz = siw
  let gain_{$side}_vv = abs(g)
  let hold_{$side}_mv = hold_mv
end
print hold_up_mv hold_dn_mv gain_up_vv gain_dn_vv density_up_a2hz density_dn_a2hz
print sigma_noise_up_mv sigma_noise_dn_mv sigma_noise_white_up_mv sigma_noise_white_dn_mv
print sigma_flicker_up_mv sigma_flicker_dn_mv

* transient: 100 up and 100 down crossings; each fold is passed tpre after the hold ends
let tpre = 1u
let gupv = sqrt(density_up_a2hz/(2*tsc))
let gdnv = sqrt(density_dn_a2hz/(2*tsc))
let win_high_v = vsph_fold_v - tpre*slew_up
let win_low_v = vspl_fold_v + tpre*slew_dn
alterparam rs = 1m
alterparam c0v = 1p
alterparam nsn = $&vsup
alterparam ts = $&tsc
alterparam gup = $&gupv
alterparam gdn = $&gdnv
alterparam win_high = $&win_high_v
alterparam win_low = $&win_low_v
alterparam slope_high = $&slew_up
alterparam slope_low = $&slew_dn
reset
alter vlev dc = 0
alter vlev ac = 0
save v(out)
if $rndseed ne 1
  echo "Error: the run's seed is $rndseed, not the deck's"
end
let tst = ncross*4u
tran 1n $&tst 0 1n
let b = v(out) gt vh
let nb = length(b)
let db = b[1,nb-1] - b[0,nb-2]
let nsw = mean(abs(db))*length(db)
set p = "$curplot"
setplot const
let transitions = {$p}.nsw
let tup = vector(ncross)
let tdn = vector(ncross)
let k = 0
while k lt ncross
  let kk = k + 1
  setplot $p
  meas tran tx when v(out)=$vhs fall=$&kk
  meas tran ty when v(out)=$vhs rise=$&kk
  setplot const
  let tup[k] = ({$p}.tx - k*4u - 0.2u - tpre)*1e9
  let tdn[k] = ({$p}.ty - k*4u - 2.2u - tpre)*1e9
  let k = k + 1
end
let mean_up_ns = mean(tup)
let mean_dn_ns = mean(tdn)
let spread_up_ns = sqrt(mean((tup - mean_up_ns)^2)*ncross/(ncross - 1))
let spread_dn_ns = sqrt(mean((tdn - mean_dn_ns)^2)*ncross/(ncross - 1))
let crossings = ncross
print transitions crossings mean_up_ns mean_dn_ns spread_up_ns spread_dn_ns
if transitions ne 2*ncross
  echo "Error: OUT made $&transitions transitions, not one a window"
end

* sigma per threshold and period jitter, transient against .noise
let sigma_white_up_mv = slew_up*spread_up_ns*1e-9*1e3
let sigma_white_dn_mv = slew_dn*spread_dn_ns*1e-9*1e3
let sigma_tran_up_mv = sqrt(sigma_white_up_mv^2 + sigma_flicker_up_mv^2)
let sigma_tran_dn_mv = sqrt(sigma_white_dn_mv^2 + sigma_flicker_dn_mv^2)
let white_ratio_up = sigma_white_up_mv/sigma_noise_white_up_mv
let white_ratio_dn = sigma_white_dn_mv/sigma_noise_white_dn_mv
print sigma_white_up_mv sigma_white_dn_mv white_ratio_up white_ratio_dn
print sigma_tran_up_mv sigma_tran_dn_mv sigma_noise_up_mv sigma_noise_dn_mv
let vph = vsph_fold_v
let vpl = vspl_fold_v
let weight_high = 1/(vsup - vph) + 1/vph
let weight_low = 1/(vsup - vpl) + 1/vpl
let period_norm = ln((vsup - vpl)/(vsup - vph)) + ln(vph/vpl)
let period_jitter_tran_pct = 0.1*sqrt((sigma_tran_up_mv*weight_high)^2 + (sigma_tran_dn_mv*weight_low)^2)/period_norm
let period_jitter_noise_pct = 0.1*sqrt((sigma_noise_up_mv*weight_high)^2 + (sigma_noise_dn_mv*weight_low)^2)/period_norm
let tran_over_noise = period_jitter_tran_pct/period_jitter_noise_pct
print period_jitter_noise_pct period_jitter_tran_pct tran_over_noise
.endc
.end
