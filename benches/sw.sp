osavia_sw bench: on-resistance at the rails and off leakage of the unselected gate
* Eight instances of osavia_sw. DRV from an ideal source at 0 V or VDDI; SEL from a source at 0 or
* {vlogic} through 1 kOhm (a logic output). The selected pad carries 100 uA (the loop's current at
* 10 kOhm): pushed in with DRV at 0 (NMOS passing 0 V), drawn out with DRV at VDDI (PMOS passing VDD).
* The unselected pad is held at 0.6 V (set a) or 1.2 V (set b), and its source reads the off leakage.
*   inst  SEL DRV   selected  unselected, leaking device
*   A     1   0     STEM      REF,  NMOS       C     0   0     REF       STEM, NMOS
*   B     1   VDDI  STEM      REF,  PMOS       D     0   VDDI  REF       STEM, PMOS
* Ron is read at ss_cold, leakage at ff_hot; every figure is printed at each corner.
* vlogic: SEL's high level, the sequencer's logic rail (1.71 V at ff_hot is the low-rail case).
.include ../circuits/osavia_sw.spice
.param vlogic={vdd} ipad=100u
.options abstol=1e-15

Vddi vddi 0 {vdd}
Vddb vddb 0 {vdd}
Vdrv0 drv0 0 0
Vdrv1 drv1 0 {vdd}
Vs1 s1src 0 {vlogic}
Rs1 s1src sel1 1k
Vs0 s0src 0 0
Rs0 s0src sel0 1k
Vpa pa 0 0.6
Vpb pb 0 1.2

* set a: unselected pad at 0.6 V
XAa drv0 sel1 stemAa refAa vddi 0 osavia_sw
IAa 0 stemAa {ipad}
VlAa pa refAa 0
* instance Ba has its own VDDI source: with SEL high it reads the select buffer's static current
XBa drv1 sel1 stemBa refBa vddb 0 osavia_sw
IBa stemBa 0 {ipad}
VlBa refBa pa 0
XCa drv0 sel0 stemCa refCa vddi 0 osavia_sw
ICa 0 refCa {ipad}
VlCa pa stemCa 0
XDa drv1 sel0 stemDa refDa vddi 0 osavia_sw
IDa refDa 0 {ipad}
VlDa stemDa pa 0
* set b: unselected pad at 1.2 V
XAb drv0 sel1 stemAb refAb vddi 0 osavia_sw
IAb 0 stemAb {ipad}
VlAb pb refAb 0
XBb drv1 sel1 stemBb refBb vddi 0 osavia_sw
IBb stemBb 0 {ipad}
VlBb refBb pb 0
XCb drv0 sel0 stemCb refCb vddi 0 osavia_sw
ICb 0 refCb {ipad}
VlCb pb stemCb 0
XDb drv1 sel0 stemDb refDb vddi 0 osavia_sw
IDb refDb 0 {ipad}
VlDb stemDb pb 0

* wiring of the drawn macro on SELB and SELI of each copy (extracted, capacitance only)
Cw_selb_aa xaa.selb 0 99f
Cw_seli_aa xaa.seli 0 95f
Cw_selb_ba xba.selb 0 99f
Cw_seli_ba xba.seli 0 95f
Cw_selb_ca xca.selb 0 99f
Cw_seli_ca xca.seli 0 95f
Cw_selb_da xda.selb 0 99f
Cw_seli_da xda.seli 0 95f
Cw_selb_ab xab.selb 0 99f
Cw_seli_ab xab.seli 0 95f
Cw_selb_bb xbb.selb 0 99f
Cw_seli_bb xbb.seli 0 95f
Cw_selb_cb xcb.selb 0 99f
Cw_seli_cb xcb.seli 0 95f
Cw_selb_db xdb.selb 0 99f
Cw_seli_db xdb.seli 0 95f

.csparam vsup={vdd}
.csparam ip={ipad}
.control
* leakage taken after a settled transient, not from the operating point alone
tran 10n 2u
let n = length(time) - 1
* on-resistance: pad-to-DRV drop over the pad current (DRV is ideal)
let ron_stem_n_ohm = v(stemAa)[n]/ip
let ron_stem_p_ohm = (vsup - v(stemBa)[n])/ip
let ron_ref_n_ohm = v(refCa)[n]/ip
let ron_ref_p_ohm = (vsup - v(refDa)[n])/ip
print ron_stem_n_ohm ron_stem_p_ohm ron_ref_n_ohm ron_ref_p_ohm
* off leakage: magnitude of the whole current the unselected pad's source sees (channel plus the
* pad-side junctions). Its channel part flows DRV -> pad in the PMOS case and pad -> DRV in the NMOS
* case; at tt and ss_cold the NMOS pad-side junction (pad -> VSS) can outweigh it and flip the sign.
let leak_ref_n_0v6_na = abs(i(VlAa)[n])*1e9
let leak_ref_n_1v2_na = abs(i(VlAb)[n])*1e9
let leak_ref_p_0v6_na = abs(i(VlBa)[n])*1e9
let leak_ref_p_1v2_na = abs(i(VlBb)[n])*1e9
let leak_stem_n_0v6_na = abs(i(VlCa)[n])*1e9
let leak_stem_n_1v2_na = abs(i(VlCb)[n])*1e9
let leak_stem_p_0v6_na = abs(i(VlDa)[n])*1e9
let leak_stem_p_1v2_na = abs(i(VlDb)[n])*1e9
print leak_ref_n_0v6_na leak_ref_n_1v2_na leak_stem_n_0v6_na leak_stem_n_1v2_na
print leak_ref_p_0v6_na leak_ref_p_1v2_na leak_stem_p_0v6_na leak_stem_p_1v2_na
* static VDDI current of one switch with SEL high (select buffer, wells): shows SEL at the logic rail
let i_vddi_selhi_na = -i(Vddb)[n]*1e9
print i_vddi_selhi_na
* the rows' figures, once for each gate (and each pad voltage): every printed value is judged
let ron_n_ohm = ron_stem_n_ohm
print ron_n_ohm
let ron_n_ohm = ron_ref_n_ohm
print ron_n_ohm
let ron_p_ohm = ron_stem_p_ohm
print ron_p_ohm
let ron_p_ohm = ron_ref_p_ohm
print ron_p_ohm
let leak_n_na = leak_stem_n_0v6_na
print leak_n_na
let leak_n_na = leak_stem_n_1v2_na
print leak_n_na
let leak_n_na = leak_ref_n_0v6_na
print leak_n_na
let leak_n_na = leak_ref_n_1v2_na
print leak_n_na
let leak_p_na = leak_stem_p_0v6_na
print leak_p_na
let leak_p_na = leak_stem_p_1v2_na
print leak_p_na
let leak_p_na = leak_ref_p_0v6_na
print leak_p_na
let leak_p_na = leak_ref_p_1v2_na
print leak_p_na
.endc
.end
