osavia_drv bench: output resistance, delay with the real load, mean supply current at 72 kHz
* Three driver instances, each on its own VDDI source:
*   Xdu: IN at VDDI, OUT high, pushed by -1 mA then +1 mA -> rout_up_ohm (pull-up PMOS)
*   Xdd: IN at VSS,  OUT low,  pushed by -1 mA then +1 mA -> rout_dn_ohm (pull-down NMOS)
*   Xd : IN from the trigger stand-in (3 ns edge through 5 kOhm) at 72 kHz, MID loaded by a stand-in
*        for osavia_buf on VDD, OUT loaded by osavia_sw (STEM selected), 5 pF pads, 10 kOhm from STEM
*        and 100 kOhm from REF to a 1 nF node that swings about 0.9 V as the real CT does.
.include ../circuits/osavia_drv.spice
.include ../circuits/osavia_sw.spice
.param fin=72k rin=5k tedge=3n vlogic={vdd}

* ---- output resistance (IN held at a rail; OUT pushed by a current step)
Vddu vddu 0 {vdd}
Xdu vddu midu outu vddu 0 osavia_drv
Iu 0 outu PWL(0 -1m 1.5u -1m 1.6u 1m)
Vddd vddd 0 {vdd}
Xdd 0 midd outd vddd 0 osavia_drv
Id 0 outd PWL(0 -1m 1.5u -1m 1.6u 1m)

* ---- transient instance
Vddt vddt 0 {vdd}
Vsig sig 0 PULSE(0 {vdd} 0.2u {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Rin sig sigm {rin}
Vinm sigm in 0
Xd in mid out vddt 0 osavia_drv
* wiring of the drawn macro on MID and DRV (extracted, capacitance only)
Cw_mid mid 0 31f
Cw_out out 0 300f
* stand-in for osavia_buf (one inverter on VDD, NMOS 1/0.15 + PMOS 2/0.15) and a flop input on OSC
Vdd vdd 0 {vdd}
XBn osc mid 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBp osc mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cosc osc 0 5f
* the switch pair on its own VDDI source (so Vddt reads the driver alone), STEM selected
Vdds vdds 0 {vdd}
Vsel selsrc 0 {vlogic}
Rsel selsrc sel 1k
Xs out sel stem ref vdds 0 osavia_sw
Cstem stem 0 5p
Rstem stem stemr 10k
Vir stemr ct 0
Cref ref 0 5p
Rref ref ct 100k
C0 ct 0 1n
.ic v(ct)=1.2

.csparam vsup={vdd}
.csparam fsq={fin}
.control
* meas results are intermediate (names that no row uses); the figures are printed below
tran 1n 42u 0 20n
let vh = vsup/2
* output resistance: (V at +1 mA - V at -1 mA) / 2 mA
meas tran vu_m find v(outu) at=1.4u
meas tran vu_p find v(outu) at=2.0u
meas tran vd_m find v(outd) at=1.4u
meas tran vd_p find v(outd) at=2.0u
let rout_up_ohm = (vu_p - vu_m)/2e-3
let rout_dn_ohm = (vd_p - vd_m)/2e-3
* delay IN 50% to OUT 50%, second period (settled)
meas tran tdr trig v(in) val=$&vh rise=2 targ v(out) val=$&vh rise=2
meas tran tdf trig v(in) val=$&vh fall=2 targ v(out) val=$&vh fall=2
let delay_rise_ns = tdr*1e9
let delay_fall_ns = tdf*1e9
* input capacitance: charge into IN over the first rising edge, over the swing
meas tran qin integ i(vinm) from=0.15u to=0.4u
let cin_ff = qin/vsup*1e15
* mean supply current over two whole periods after one settling period
let t1 = 0.2u + 1/fsq - 0.1u
let t2 = t1 + 2/fsq
meas tran iavg avg i(vddt) from=$&t1 to=$&t2
let ipos = (i(vir) + abs(i(vir)))/2
meas tran iload avg ipos from=$&t1 to=$&t2
let i_mean_ua = -iavg*1e6
let i_load_ua = iload*1e6
* the driver's own share (crowbar, pad and switch CV^2f, internal): budget 15 uW with the pad
let p_own_uw = (i_mean_ua - i_load_ua)*vsup
print rout_up_ohm rout_dn_ohm delay_rise_ns delay_fall_ns cin_ff i_mean_ua i_load_ua p_own_uw
* the row's figure, once for each direction: every printed value is judged
let rout_ohm = rout_up_ohm
print rout_ohm
let rout_ohm = rout_dn_ohm
print rout_ohm
.endc
.end
