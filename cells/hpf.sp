* hpf: passive 500 kHz high-pass between the preamp and the pga, one leg per side.
* Series cap_cmim, rppd to vcm (the pga's input CM). D4: C >= 15x the pga input
* capacitance, R >= 10x the preamp output resistance.
* The rppd substrate terminal goes to vcm: the cell has no vss port (port list is the contract's).
.subckt hpf inp inn outp outn vcm
XCa inp outp cap_cmim w=36.5u l=36.5u        $ 2.0 pF: 18x the pga input (111 fF a leg at code 7)
XCb inn outn cap_cmim w=36.5u l=36.5u
XRa outp vcm vcm rppd w=0.5u l=311.2u        $ 160 kOhm: 500 kHz with 2 pF; 16x a 10 kOhm-a-leg preamp
XRb outn vcm vcm rppd w=0.5u l=311.2u
.ends hpf
