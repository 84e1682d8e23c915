Osavia VDDI dip at the first rising DRV edge after start-up, 10 kOhm stem
* The first rising DRV edge charges the 5 pF STEM pad through the header; the VDDI decoupling
* capacitor of the drawn macro supplies that charge.
.param rstem=10k
.param ten=1u tsel=1 toff=1
.include fixture.inc
.save v(xdut.vddi) v(xdut.drv)
.csparam vhalf={vdd/2}
.control
tran 2n 22u 0 5n
let vh = vhalf
meas tran t_edge when v(xdut.drv)=vh rise=2
let t_pre = t_edge - 20n
let t_post = t_edge + 300n
meas tran v_pre find v(xdut.vddi) at=t_pre
meas tran v_min min v(xdut.vddi) from=t_pre to=t_post
let vddi_dip_mv = (v_pre - v_min)*1000
print vddi_dip_mv
.endc
.end
