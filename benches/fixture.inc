* Osavia bench fixture: the board with EN and SEL from PWL sources (1 ns edges)
* Each deck sets the schedule ten (EN rises), tsel (SEL falls) and toff (EN falls).
.include board.inc

Ven   en_src  0 PWL(0 0 {ten} 0 {ten+1n} {vlogic} {toff} {vlogic} {toff+1n} 0)
Vsel  sel_src 0 PWL(0 {vlogic} {tsel} {vlogic} {tsel+1n} 0)
