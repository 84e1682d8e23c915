* osavia_hdr bench: one copy of the block a figure, in one transient
.include ../circuits/osavia_hdr.spice

* logic rail at its low end: the EN inverter's worst case, its high input under VDD
.param vlog=1.71
.param iload=1m
.param c0=1n

Vlog vlog 0 {vlog}
Vin_hi inhi 0 {vlog}
Vin_lo inlo 0 0
* wake: EN rises at 2 us; discharge: EN falls at 2 us
Vin_up inup 0 PWL(0 0 2u 0 2.001u {vlog})
Vin_dn indn 0 PWL(0 {vlog} 2u {vlog} 2.001u 0)

* 1: ron_ohm. EN=1, 1 mA drawn from VDDI (about the loop's peak supply current), VDD-VDDI per mA.
Xb1 inhi 0 0 vlog vlog en1 sky130_fd_sc_hd__buf_2
Vdd1 vdd1 0 {vdd}
X1 en1 vdd1 vddi1 ct1 0 osavia_hdr
I1 vddi1 0 {iload}
C1 ct1 0 {c0}

* 2: leak_na. EN=0, VDDI held at 0 V: the full supply across the header; current from VDD.
Xb2 inlo 0 0 vlog vlog en2 sky130_fd_sc_hd__buf_2
Vdd2 vdd2 0 {vdd}
X2 en2 vdd2 vddi2 ct2 0 osavia_hdr
Vvddi2 vddi2 0 0
C2 ct2 0 {c0}

* 3: tau_dis_us. EN falls at 2 us; C0 = 1 nF at CT starts at 1.2 V; time from EN at 50% to CT at 1.2/e.
*    VDDI carries the other blocks' load (20 pF, 10 kOhm).
Xb3 indn 0 0 vlog vlog en3 sky130_fd_sc_hd__buf_2
Vdd3 vdd3 0 {vdd}
X3 en3 vdd3 vddi3 ct3 0 osavia_hdr
C3 ct3 0 {c0}
Cl3 vddi3 0 20p
Rl3 vddi3 0 10k
.ic v(ct3)=1.2

* 4: dis_leak_na. EN=1, CT held at 1.2 V; current into CT.
Xb4 inhi 0 0 vlog vlog en4 sky130_fd_sc_hd__buf_2
Vdd4 vdd4 0 {vdd}
X4 en4 vdd4 vddi4 ct4 0 osavia_hdr
Vct4 ct4 0 1.2
Cl4 vddi4 0 20p
Rl4 vddi4 0 10k

* 5: wake_us. EN rises at 2 us; VDDI loaded by 20 pF and 10 kOhm and by the macro's MOS capacitor
*    (16 fingers of 80/10, as in osavia_afe); EN at 50% to VDDI at 95% of VDD.
*    wake_peak_ma: the inrush, peak current from VDD while VDDI charges.
Xb5 inup 0 0 vlog vlog en5 sky130_fd_sc_hd__buf_2
Vdd5 vdd5 0 {vdd}
X5 en5 vdd5 vddi5 ct5 0 osavia_hdr
Cl5 vddi5 0 20p
Rl5 vddi5 0 10k
XC5a 0 vddi5 0 0 sky130_fd_pr__nfet_01v8 W=640 L=10 nf=8 ad=92.8 as=185.6 pd=642.32 ps=1284.64
XC5b 0 vddi5 0 0 sky130_fd_pr__nfet_01v8 W=640 L=10 nf=8 ad=92.8 as=185.6 pd=642.32 ps=1284.64
C5 ct5 0 {c0}

* 6: en_on_na. EN=1 at the logic rail's low end, VDDI unloaded: the EN inverter's current from VDD
*    while enabled (its PMOS sees VDD-VLOG of gate drive), with the header's own junction leakage.
Xb6 inhi 0 0 vlog vlog en6 sky130_fd_sc_hd__buf_2
Vdd6 vdd6 0 {vdd}
X6 en6 vdd6 vddi6 ct6 0 osavia_hdr
C6 ct6 0 {c0}

* 7: float_vddi_mv, float_en_mv. EN released after a reading: EN falls at 2 us, then its buffer's
*    rail falls to 0 V, so the buffer's output floats; 1 uA of board leakage (1.8 MOhm from VDD) pulls
*    EN up. VDDI loaded as in 3. Highest VDDI and EN from the rail's fall to the end.
Vlog7 vlog7 0 PWL(0 {vlog} 3u {vlog} 4u 0)
Xb7 indn 0 0 vlog7 vlog7 en7 sky130_fd_sc_hd__buf_2
Vdd7 vdd7 0 {vdd}
X7 en7 vdd7 vddi7 ct7 0 osavia_hdr
Rleak7 vdd7 en7 1.8meg
C7 ct7 0 {c0}
Cl7 vddi7 0 20p
Rl7 vddi7 0 10k

* 8: the same figures with the EN pin released at 0 V and no driver at all: 2 pF of pin and trace
*    and the same leakage.
Vdd8 vdd8 0 {vdd}
X8 en8 vdd8 vddi8 ct8 0 osavia_hdr
Rleak8 vdd8 en8 1.8meg
Cen8 en8 0 2p
C8 ct8 0 {c0}
Cl8 vddi8 0 20p
Rl8 vddi8 0 10k
.ic v(en8)=0

* 9: keeper_pa, keeper_peak_ua. EN from an ideal source, a 1 us ramp at 2 us up to the logic rail's low
*    end: the current that EN draws once high (the keeper off), and its peak while the keeper holds.
Ven9 en9 0 PWL(0 0 2u 0 3u {vlog})
Vdd9 vdd9 0 {vdd}
X9 en9 vdd9 vddi9 ct9 0 osavia_hdr
C9 ct9 0 {c0}
Cl9 vddi9 0 20p
Rl9 vddi9 0 10k

* wiring of the drawn macro on ENB and VDDI of each copy (extracted, capacitance only)
Cw_enb1 x1.enb 0 57f
Cw_vddi1 vddi1 0 1.14p
Cw_enb2 x2.enb 0 57f
Cw_vddi2 vddi2 0 1.14p
Cw_enb3 x3.enb 0 57f
Cw_vddi3 vddi3 0 1.14p
Cw_enb4 x4.enb 0 57f
Cw_vddi4 vddi4 0 1.14p
Cw_enb5 x5.enb 0 57f
Cw_vddi5 vddi5 0 1.14p
Cw_enb6 x6.enb 0 57f
Cw_vddi6 vddi6 0 1.14p
Cw_enb7 x7.enb 0 57f
Cw_vddi7 vddi7 0 1.14p
Cw_enb8 x8.enb 0 57f
Cw_vddi8 vddi8 0 1.14p
Cw_enb9 x9.enb 0 57f
Cw_vddi9 vddi9 0 1.14p

.save v(en1) v(vdd1) v(vddi1) i(vdd2) v(en3) v(ct3) i(vct4) v(en5) v(vddi5) i(vdd5) i(vdd6)
+ v(en7) v(vddi7) v(en8) v(vddi8) i(ven9)

.csparam vsup={vdd}
.csparam vl={vlog}
.csparam il={iload}
.control
tran 2n 12u 0 5n
let dv1 = v(vdd1) - v(vddi1)
meas tran dv1_v avg dv1 from=10u to=12u
meas tran i2_a avg i(vdd2) from=10u to=12u
let v50 = vl/2
let vdis = 1.2*exp(-1)
let v95 = 0.95*vsup
meas tran tdis_s trig v(en3) val=v50 fall=1 targ v(ct3) val=vdis fall=1
meas tran i4_a avg i(vct4) from=10u to=12u
meas tran twake_s trig v(en5) val=v50 rise=1 targ v(vddi5) val=v95 rise=1
meas tran i6_a avg i(vdd6) from=10u to=12u
meas tran i5pk_a min i(vdd5) from=1.9u to=3u
meas tran vddi7_v max v(vddi7) from=5u to=12u
meas tran en7_v max v(en7) from=5u to=12u
meas tran vddi8_v max v(vddi8) from=0 to=12u
meas tran en8_v max v(en8) from=0 to=12u
meas tran i9_a avg i(ven9) from=10u to=12u
meas tran i9pk_a min i(ven9) from=1.9u to=4u
let ron_ohm = dv1_v/il
let leak_na = -i2_a*1e9
let tau_dis_us = tdis_s*1e6
let dis_leak_na = -i4_a*1e9
let wake_us = twake_s*1e6
let en_on_na = -i6_a*1e9
let wake_peak_ma = -i5pk_a*1e3
let float_vddi_mv = max(vddi7_v, vddi8_v)*1e3
let float_en_mv = max(en7_v, en8_v)*1e3
let keeper_pa = -i9_a*1e12
let keeper_peak_ua = -i9pk_a*1e6
print ron_ohm
print leak_na
print tau_dis_us
print dis_leak_na
print wake_us
print en_on_na
print wake_peak_ma
print float_vddi_mv
print float_en_mv
print keeper_pa
print keeper_peak_ua
.endc
.end
