* Osavia board: the macro as the product board uses it, without the EN and SEL sources
* From the deck: rstem, and drives on en_src and sel_src (logic rail).
.include ../circuits/osavia_afe.spice
.param rref=100k c0=1n vlogic={vdd}
* reltol 1e-5 with the ratio bench's steps (1/3200 of each channel's period, at most 21.65 ns)
* converges each period to 0.01% on the extraction (step-halving runs in doc/design-notes.md).
.options reltol=1e-5

* supply
Vsup  vsup 0 {vdd}
Rsup  vsup vdda_r 1
Vimeas vdda_r vdda 0     $ ammeter: the macro's VDD current alone, its logic drivers are on VLOG
Vlog  vlog 0 {vlogic}

* EN and SEL buffers on the logic rail
Xen_buf  en_src  0 0 vlog vlog en  sky130_fd_sc_hd__buf_2
Xsel_buf sel_src 0 0 vlog vlog sel sky130_fd_sc_hd__buf_2

Xdut vdda 0 en sel ct stem ref osc osavia_afe

* pad clamps on STEM, REF and CT, to the macro's VDD and to VSS
* 50 um2 and 104 um of edge each (two 25 x 1 um stripes): the area of sky130_ef_io__analog_minesd_pad's pair
* The pad's own pair is 11v0 diodes to VDDIO and VSSIO; this 05v5 pair to VDD stands in for it.
* _esd models: the plain models' internal series resistance rounds a reverse current away
Xclamp_stem_n 0 stem sky130_fd_pr__diode_pw2nd_05v5_esd area=50 perim=104
Xclamp_stem_p stem vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=104
Xclamp_ref_n  0 ref  sky130_fd_pr__diode_pw2nd_05v5_esd area=50 perim=104
Xclamp_ref_p  ref vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=104
Xclamp_ct_n   0 ct   sky130_fd_pr__diode_pw2nd_05v5_esd area=50 perim=104
Xclamp_ct_p   ct vdda  sky130_fd_pr__diode_pd2nw_05v5_esd area=50 perim=104

* OSC load, one flip-flop D input
Xosc_ff clk_ff osc 0 0 vlog vlog osc_q sky130_fd_sc_hd__dfxtp_1
Vclk_ff clk_ff 0 0

* off chip: C0 C0G, Rref, the stem, 5 pF of pad and lead each
C0    ct 0 {c0}
Rref  ref ct {rref}
Rstem stem ct {rstem}
Cpad_stem stem 0 5p
Cpad_ref  ref  0 5p
Cpad_ct   ct   0 5p
