Osavia start-up: first oscillation edge after enable, stem 200 kOhm
* EN rises at 2 us with SEL=1 and CT discharged (EN was low since power-up). The first edge is the
* first falling DRV: CT has charged from 0 V through the stem to VSPH. Budget: R*C0*ln(VDD/(VDD-VSPH))
* <= 322 us at VSPH <= 0.8 VDD, plus wake-up. first_edge_us = EN at 50% to DRV falling through VDD/2.
.param rstem=200k
.param ten=2u tsel=1 toff=1 tstop={ten+2.5*rstem*1n}
.include fixture.inc
.csparam tstop_c={tstop} vsup_c={vdd} vlog_c={vlogic}
.save v(en) v(xdut.drv) v(ct) v(osc)
.control
let enhalf = vlog_c/2
let drvhalf = vsup_c/2
tran 20n $&tstop_c 0 200n
meas tran t_first trig v(en) val=$&enhalf rise=1 targ v(xdut.drv) val=$&drvhalf fall=1
let first_edge_us = t_first*1e6
print first_edge_us
* the waveform for the datasheet's start-up plot (scripts/datasheet_plots.py), in this run's folder
wrdata startup_wave.txt v(en) v(ct) v(xdut.drv) v(osc)
.endc
.end
