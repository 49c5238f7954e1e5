* hpf: passive 500 kHz high-pass between preamp and PGA
.subckt hpf inp inn outp outn vcm
* the rppd bodies sit on vcm: the cell has no vss port
XCa inp outp cap_cmim w=36.5u l=36.5u        ; 2.0 pF: 18x the PGA's input at code 7 (111 fF)
XCb inn outn cap_cmim w=36.5u l=36.5u
XRa outp vcm vcm rppd w=0.5u l=311.2u        ; 160 kOhm: 500 kHz with 2 pF, 16x a 10 kOhm preamp leg
XRb outn vcm vcm rppd w=0.5u l=311.2u
.ends hpf
