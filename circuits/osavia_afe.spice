* osavia_afe: the analog top of Osavia. Hand-written.
* Wires the five leaves of the relaxation loop:
*   CT -> osavia_trig -> TRIG -> osavia_drv (MID, DRV) -> osavia_sw -> STEM or REF pad
*   and back to CT off chip through the stem or Rref; C0 (1 nF, off chip) on CT.
* osavia_hdr gates VDD onto VDDI (trig, drv, sw) and discharges CT while EN=0;
* osavia_buf turns MID into OSC on the always-on VDD, so OSC is a clean level with EN=0.
* Loop polarity: trig inverts, drv inverts twice: one net inversion, so the loop
* oscillates from reset with no start-up circuit. OSC is in phase with DRV.
* Top-level wire loads are estimates until the macro is drawn (the leaves carry their own).
.subckt osavia_afe VDD VSS EN SEL CT STEM REF OSC
Xhdr  EN VDD VDDI CT VSS        osavia_hdr
Xtrig CT TRIG VDDI VSS          osavia_trig
Xdrv  TRIG MID DRV VDDI VSS     osavia_drv
Xsw   DRV SEL STEM REF VDDI VSS osavia_sw
Xbuf  MID OSC VDD VSS           osavia_buf
* estimated wire loads until drawn
Cw_trig TRIG VSS 5f    $ trig output to driver input, about 20 um of metal 1
Cw_mid  MID  VSS 8f    $ driver's middle node to inverter 2 and to the buffer, about 40 um
Cw_drv  DRV  VSS 40f   $ wide drive strap from driver to the switch pair, about 60 um at 4 um width
Cw_vddi VDDI VSS 60f   $ gated rail under the trigger, driver and switch, about 150 um
Cw_ct   CT   VSS 30f   $ CT route from its pad to the trigger input and the discharge switch
Cw_stem STEM VSS 30f   $ STEM route to its pad (matched with REF)
Cw_ref  REF  VSS 30f   $ REF route to its pad (matched with STEM)
Cw_osc  OSC  VSS 10f   $ OSC route to the macro edge
.ends osavia_afe
