* Osavia bench fixture: the macro as the product board uses it. Included by the system decks.
* Hand-written. Each deck sets, before including this file:
*   rstem (ohm), and the EN and SEL schedules ten (EN rises), tsel (SEL falls), toff (EN falls).
* - VDD from {vdd} through 1 Ohm (the supply path); the macro's current is read by a 0 V ammeter.
* - EN and SEL from PWL sources with 1 ns edges through kit standard cells (sky130_fd_sc_hd__buf_2)
*   on the sequencer's logic rail VLOG ({vlogic}, the corner's supply unless a case lowers it).
* - OSC loaded by a kit flip-flop's D input (sky130_fd_sc_hd__dfxtp_1, clock held low) on VLOG.
* - Off chip: C0 = 1 nF C0G on CT, Rref = 100 kOhm REF to CT, the stem as a resistor STEM to CT,
*   and 5 pF of pad and lead on each of STEM, REF and CT.
.include ../circuits/osavia_afe.spice
.param rref=100k c0=1n vlogic={vdd}
.options reltol=1e-5
* reltol 1e-5 with the ratio bench's steps (1/3200 of each channel's period, at most 21.65 ns) converges
* each period to 0.01% on the extraction (R6: step-halving runs in doc/design-notes.md).

Vsup  vsup 0 {vdd}
Rsup  vsup vdda_r 1
Vimeas vdda_r vdda 0     $ 0 V ammeter: the macro's VDD current alone (its logic drivers are on VLOG)
Vlog  vlog 0 {vlogic}

* EN and SEL: sequencer-side PWL sources (1 ns edges) through kit buffers on the logic rail
Ven   en_src  0 PWL(0 0 {ten} 0 {ten+1n} {vlogic} {toff} {vlogic} {toff+1n} 0)
Vsel  sel_src 0 PWL(0 {vlogic} {tsel} {vlogic} {tsel+1n} 0)
Xen_buf  en_src  0 0 vlog vlog en  sky130_fd_sc_hd__buf_2
Xsel_buf sel_src 0 0 vlog vlog sel sky130_fd_sc_hd__buf_2

Xdut vdda 0 en sel ct stem ref osc osavia_afe

* OSC's load: one flip-flop D input on the logic rail
Xosc_ff clk_ff osc 0 0 vlog vlog osc_q sky130_fd_sc_hd__dfxtp_1
Vclk_ff clk_ff 0 0

* off chip
C0    ct 0 {c0}
Rref  ref ct {rref}
Rstem stem ct {rstem}
Cpad_stem stem 0 5p
Cpad_ref  ref  0 5p
Cpad_ct   ct   0 5p
