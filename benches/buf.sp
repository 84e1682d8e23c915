* osavia_buf bench: OSC levels and delay into one flip-flop D pin, and supply current when disabled
* Copy 1 (running): MID is driven by a kit inv_1 on VDDI = VDD - vdrop (the drive path's first
* inverter stands behind MID), from a PWL with 1 ns edges. OSC loads one dfxtp_1 D pin on the same
* VDD plus an estimated wire to the sequencer.
* Copy 2 (disabled, EN=0): MID held at 0 V; current from the buffer's own VDD.
.include ../circuits/osavia_buf.spice

.param vdrop=5m
.param cwire=20f

Vddi vddi 0 {vdd-vdrop}
* inv_1 input: low (MID high, OSC low) until 2 us, high (MID low, OSC high) 2..4 us, low again
Vin in 0 PWL(0 0 2u 0 2.001u {vdd-vdrop} 4u {vdd-vdrop} 4.001u 0)
Xi in 0 0 vddi vddi mid1 sky130_fd_sc_hd__inv_1

Vdd1 vdd1 0 {vdd}
X1 mid1 osc1 vdd1 0 osavia_buf
* load: one kit flip-flop D pin (clock held low) on the same VDD, and the wire (estimate, about 100 um)
Vff1 vff1 0 {vdd}
Xf1 0 osc1 0 0 vff1 vff1 q1 sky130_fd_sc_hd__dfxtp_1
Cw1 osc1 0 {cwire}

Vdd2 vdd2 0 {vdd}
Vmid2 mid2 0 0
X2 mid2 osc2 vdd2 0 osavia_buf
Vff2 vff2 0 {vdd}
Xf2 0 osc2 0 0 vff2 vff2 q2 sky130_fd_sc_hd__dfxtp_1
Cw2 osc2 0 {cwire}

.save v(mid1) v(osc1) v(osc2) i(vdd2)

.csparam vsup={vdd}
.csparam vdi={vdd-vdrop}
.control
tran 0.1n 6u 0 1n
let vm50 = vdi/2
let vo50 = vsup/2
meas tran vlo_v avg v(osc1) from=1.5u to=2u
meas tran vhi_v avg v(osc1) from=3.5u to=4u
meas tran tr_s trig v(mid1) val=vm50 fall=1 targ v(osc1) val=vo50 rise=1
meas tran tf_s trig v(mid1) val=vm50 rise=1 targ v(osc1) val=vo50 fall=1
meas tran vdis_v avg v(osc2) from=4u to=6u
meas tran i2_a avg i(vdd2) from=4u to=6u
let osc_low_v = vlo_v
let osc_high_v = vhi_v
let osc_dis_v = vdis_v
let tpd_rise_ns = tr_s*1e9
let tpd_fall_ns = tf_s*1e9
let idd_dis_na = -i2_a*1e9
print osc_low_v
print osc_high_v
print osc_dis_v
print tpd_rise_ns
print tpd_fall_ns
print idd_dis_na
.endc
.end
