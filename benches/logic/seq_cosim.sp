Osavia logic bench: osavia_seq in Icarus around the model of osavia_afe, one case
* A template: scripts/logic_cosim.py fills each @...@ field from tests/cases/logic.toml

.param vdd=@VDD@ rstem=@RSTEM@ rref=@RREF@ c0=@C0@

* supply through the board's 1 Ohm
Vsup vsup 0 {vdd}
Rsup vsup vdda 1

* the macro as its model
.model afe osavia_afe vsph=@VSPH@ vspl=@VSPL@ @MODEL@
Nafe vdda 0 en_a sel_a ct stem ref osc afe

* off chip
C0 ct 0 {c0}
Rref ref ct {rref}
Rstem stem ct {rstem}
Cpad_stem stem 0 5p
Cpad_ref ref 0 5p
Cpad_ct ct 0 5p
.ic v(ct)=0

* STEM shorted to VSS from a time the case sets (open otherwise)
Vshort short_c 0 PWL(@SHORT_PWL@)
Sshort stem 0 short_c 0 short_switch
.model short_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* 10 MHz clock, rising edges at 50 ns + k 100 ns
aclk 0 clk clk10m
.model clk10m d_osc cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p

* reset, start and OSC into the logic
Vrst rst_a 0 PWL(@RST_PWL@)
Vstart start_a 0 PWL(@START_PWL@)
ain [rst_a start_a osc] [rst_n start osc_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* the sequencer: inputs [clk rst_n start osc], outputs in declaration order
* d_cosim cannot take a step back: an output that Icarus makes more than its delay before the end of
* ngspice's step cuts the step, and an input event in the part cut off is lost (a whole OSC cycle went
* missing from a 47 kOhm stem window). A delay above the largest step (tmax) never cuts a step.
aseq [clk rst_n start osc_d]
+ [en sel busy done
+  cs19 cs18 cs17 cs16 cs15 cs14 cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0
+  cr19 cr18 cr17 cr16 cr15 cr14 cr13 cr12 cr11 cr10 cr9 cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0
+  err_timeout err_range err_chan] seq
.model seq d_cosim simulation="ivlng" delay=150n sim_args=["@VVP@"]

* EN and SEL to the macro with 1 ns edges
aout [en sel] [en_a sel_a] to_macro
.model to_macro dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.option method=gear
.save v(osc)

.control
pre_osdi osavia_afe.osdi
set filetype=binary
tran 10n @STOP@ 0 @TMAX@
write osc.raw v(osc)
eprvcd rst_n start osc_d en sel busy done
+ cs19 cs18 cs17 cs16 cs15 cs14 cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0
+ cr19 cr18 cr17 cr16 cr15 cr14 cr13 cr12 cr11 cr10 cr9 cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0
+ err_timeout err_range err_chan > logic.vcd
echo "run complete"
.endc
.end
