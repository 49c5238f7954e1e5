* Chip harness shared by the channel benches (not a cell of the macro).
* The chip through its bond wires (benches/bondwires.sp), the bench plate (benches/plate.sp) at its
* plate pins, the 10 uA reference from its own source (not from vdd), the 2 MHz link clock, the
* chopped field made from the bench's own clock advanced by tlead (never from ph, design review
* D1), pd, the code pins and the output load of 10 pF and 100 kOhm a leg.
* ports: bvdd bvddl (board rails: the bench's sources sit there, so i(source) is the chip's
*        current), outp outn rdy (the chip's), fld (the field in T, for plots)
* params: vos  plate offset at 2 mA (V);  bfs  field amplitude (T), 1.25 mT is full scale;
*         tlead  lead of the field's chopping over the chip's clock (s);
*         tclk  delay of the clock's first rising edge (s): the release phase;
*         tpd  release of pd (s);  code  PGA code 0..7
*         nclk, tgap  the link stops after nclk clock periods for tgap (s), then runs again
*         (tgap = 0: it never stops); the field's chopping stops with it
* The field is +bfs while clk is low and -bfs while it is high (ph high crosses the demodulator),
* so that a positive field gives a positive output.
* t_lead: the lead of the field over the demodulation clock that maximises the code-7 output at
* typ (design review D5), found by the 1 ns sweep of the fullscale bench and used unchanged at
* every corner and in the model.
.param t_lead = 7n

* trtol back to its default of 7 (XSPICE cuts it to 1); chgtol 1e-12 C, because the default
* 1e-14 C crowds the time steps on the logic's femtofarad nodes. ngspice's own solver, not KLU:
* KLU failed the power-down operating point of three of four mismatch samples at fast_cold.
* rshunt: 1 pS from every node to ground, about a junction's leakage at room temperature. Without
* it 3 of 30 typ samples found their power-down operating point only by the transient fallback
.option method=gear xtrtol=7 reltol=1e-4 chgtol=1e-12 rshunt=1e12
.subckt harness bvdd bvddl outp outn rdy fld vos=0 bfs=1.25m tlead={t_lead} tclk=200n tpd=2u code=7
+ nclk=0 tgap=0
xbw bvdd bvddl cvdd cvss cvddl bondwires
xchip cvdd cvss cvddl hp_ip hp_in hp_sp hp_sn iref clk pd c2 c1 c0 rdy outp outn nashrx
xplate hp_ip hp_in hp_sp hp_sn fld plate vos={vos}
* reference current: its own source, returned to the chip's ground pad
iiref cvss iref 10u
* link clock, 2 MHz, 50% duty, 1 ns edges, vddl swing; the field: the same clock, tlead earlier
* (no source edges at all when there is no field)
.if (tgap == 0)
vclk clk cvss pulse(0 {vddl} {tclk} 1n 1n 249n 500n)
.if (bfs == 0)
vfld fld 0 0
.else
vfld fld 0 pulse({bfs} {-bfs} {tclk-tlead} 1n 1n 249n 500n)
.endif
.else
* a stopped link: nclk periods, the gap, then the clock again in series; the field stays at
* +bfs through the gap
vclk clk clkr pulse(0 {vddl} {tclk} 1n 1n 249n 500n {nclk})
vclkr clkr cvss pulse(0 {vddl} {tclk+nclk*500n+tgap} 1n 1n 249n 500n)
vfld fld fldr pulse({bfs} {-bfs} {tclk-tlead} 1n 1n 249n 500n {nclk})
vfldr fldr 0 pulse(0 {-2*bfs} {tclk-tlead+nclk*500n+tgap} 1n 1n 249n 500n)
.endif
* pd: high from the start. Icarus sees no rising edge of pd at time 0, so the sequencer's flops
* stayed unknown until clocked (ck unknown, its level shifter's input at half vddl); a 2 ns low
* pulse at 2 ns, with no clock edge inside it, gives the asynchronous clear its edge
vpd pd cvss pwl(0 {vddl} 2n {vddl} 2.2n 0 4n 0 4.2n {vddl} {tpd} {vddl} {tpd+2n} 0)
vc2 c2 cvss {vddl*floor(code/4)}
vc1 c1 cvss {vddl*(floor(code/2)-2*floor(code/4))}
vc0 c0 cvss {vddl*(code-2*floor(code/2))}
* output load, to the board's ground
clp outp 0 10p
rlp outp 0 100k
cln outn 0 10p
rln outn 0 100k
.ends harness
