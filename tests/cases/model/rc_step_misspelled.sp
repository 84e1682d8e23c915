Known RC step with a misspelled diode parameter (nn): tau = 1 us
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
D1 out 0 dmod
.model dmod d is=1e-15 nn=1.1
.control
tran 10n 5u
meas tran t_half when v(out)=0.5 rise=1
let t_half_us = t_half*1e6
print t_half_us
let tau_us = 1
print tau_us
.endc
.end
