Ligduo model, DC transfer with the trim pins high
vvcc    vcc    0      3.3
vdrive  inp    vcc    0
edriven inn    vcc    vcc    inp    1

vsign   tsign  0      1.2
vbit4   t4     0      1.2
vbit3   t3     0      1.2
vbit2   t2     0      1.2
vbit1   t1     0      1.2
vbit0   t0     0      1.2

nmodel  vcc 0 inp inn outp outn tsign t4 t3 t2 t1 t0  ligduo_fit
rload   outp   outn   100

.include model_card.inc
.end
