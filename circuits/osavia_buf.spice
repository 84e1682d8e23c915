* osavia_buf: one inverter from MID (0..VDDI) to OSC on the always-on VDD, for the sequencer.
* With EN=0, MID sits at 0 V and OSC is held high by the PMOS; with EN=1, MID at VDDI (a few mV
* under VDD) turns the PMOS fully off (|Vgs| of a few mV), so OSC is a clean level in every state.
*
* Junction estimate: nf = 1, each source/drain strip 0.29 um long: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
* No internal net: IN and OUT are ports, their wires belong to the level above.

.subckt osavia_buf IN OUT VDD VSS

* NMOS 1/0.15 and PMOS 2/0.15: small input capacitance (about 5 fF) on MID, the driver's internal node,
* and a few ns into one flip-flop D pin. PMOS high-threshold: when MID sits at VDDI a few mV under
* VDD it is off by a wide margin, and it leaks little.
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends osavia_buf
