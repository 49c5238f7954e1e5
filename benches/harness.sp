* Chip harness shared by the channel benches (not a cell of the macro).
* The chip through its bond wires, the bench plate, the 10 uA reference from its own source, the
* 2 MHz link clock, the field chopped by the bench's own clock advanced by tlead (never from ph,
* design review D1), pd, the code pins and the output load of 10 pF and 100 kOhm a leg.
* bvdd and bvddl are the board's rails, so the bench's source currents are the chip's.
* vos: plate offset at 2 mA; bfs: field amplitude (1.25 mT is full scale); tclk: the clock's first
* rising edge (the release phase); tpd: pd's release; nclk and tgap: the link stops after nclk
* periods for tgap (0: never); nfon: the field starts after nfon periods (0: from the start).
* code changes to code2 at tcode and to code3 at tcode3 (negative: no change).
* harness_core takes the core alone (cells/nashrx_core.sp), the sequencer's outputs from sources
* at its timing: en and su high from the start, hold and short released nrel periods after the
* first clock edge, ph from the next period on, the code static. tseq is the delay from the start
* of clk's edge to the sequencer's outputs in the chip decks (2.7 ns at typ: bridges and RTL).
* The field is +bfs while clk is low and -bfs while it is high (ph high crosses the demodulator),
* so that a positive field gives a positive output.
* t_lead: the lead of the field over the demodulation clock that maximises the code-7 output at
* typ (design review D5), found by the 1 ns sweep of the fullscale bench and used unchanged at
* every corner and in the model.
.param t_lead = 7n
* bits of a PGA code
.func b2(c) {floor(c/4)}
.func b1(c) {floor(c/2) - 2*floor(c/4)}
.func b0(c) {c - 2*floor(c/2)}

* trtol back to its default of 7 (XSPICE cuts it to 1); chgtol 1e-12 C, because the default
* 1e-14 C crowds the time steps on the logic's femtofarad nodes. At reltol 2e-4 and chgtol
* 3e-12 C 3 of 27 chip transients stopped 7.5-8.5 ns after a falling clock edge. ngspice's own
* solver, not KLU: KLU failed the power-down operating point of three of four mismatch samples
* at fast_cold.
* rshunt: 1 pS from every node to ground, about a junction's leakage at room temperature. Without
* it 3 of 30 typ samples found their power-down operating point only by the transient fallback
.option method=gear xtrtol=7 reltol=1e-4 chgtol=1e-12 rshunt=1e12
* the chip with its sequencer
.subckt harness bvdd bvddl outp outn rdy fld vos=0 bfs=1.25m tlead={t_lead} tclk=200n tpd=2u code=7
+ nclk=0 tgap=0 nfon=0 code2=-1 tcode=1 code3=-1 tcode3=2
xb bvdd bvddl cvdd cvss cvddl hp_ip hp_in hp_sp hp_sn iref clk pd c2 c1 c0 outp outn fld bench
+ vos={vos} bfs={bfs} tlead={tlead} tclk={tclk} tpd={tpd} code={code} nclk={nclk} tgap={tgap}
+ nfon={nfon} code2={code2} tcode={tcode} code3={code3} tcode3={tcode3}
xchip cvdd cvss cvddl hp_ip hp_in hp_sp hp_sn iref clk pd c2 c1 c0 rdy outp outn nashrx
.ends harness

* the core, the sequencer's outputs from sources
.subckt harness_core bvdd bvddl outp outn fld vos=0 bfs=1.25m tlead={t_lead} tclk=200n code=7
+ nfon=0 nrel=1 tseq=2.7n
xb bvdd bvddl cvdd cvss cvddl hp_ip hp_in hp_sp hp_sn iref clk pd c2 c1 c0 outp outn fld bench
+ vos={vos} bfs={bfs} tlead={tlead} tclk={tclk} tpd=1 code={code} nfon={nfon}
xchip cvdd cvss cvddl hp_ip hp_in hp_sp hp_sn iref outp outn
+ ph_d ck_d en_d hold_n_d short_n_d g2_d g1_d g0_d su3_d su2_d su1_d stopped_l nashrx_core
* 10 ps edges, as the sequencer's bridge makes them
ven_d en_d 0 {vddl}
vsu1_d su1_d 0 {vddl}
vsu2_d su2_d 0 {vddl}
vsu3_d su3_d 0 {vddl}
vg2_d g2_d 0 {vddl*b2(code)}
vg1_d g1_d 0 {vddl*b1(code)}
vg0_d g0_d 0 {vddl*b0(code)}
vho_d hold_n_d 0 pwl(0 0 {tclk+tseq+nrel*500n} 0 {tclk+tseq+nrel*500n+10p} {vddl})
vsh_d short_n_d 0 pwl(0 0 {tclk+tseq+nrel*500n} 0 {tclk+tseq+nrel*500n+10p} {vddl})
vck_d ck_d 0 pulse(0 {vddl} {tclk+tseq} 10p 10p {250n-10p} 500n)
vph_d ph_d 0 pulse(0 {vddl} {tclk+tseq+(nrel+1)*500n} 10p 10p {250n-10p} 500n)
.ends harness_core

* bond wires, plate, reference, clock, field, pd, code and the output load
.subckt bench bvdd bvddl cvdd cvss cvddl hp_ip hp_in hp_sp hp_sn iref clk pd c2 c1 c0 outp outn fld
+ vos=0 bfs=1.25m tlead=7n tclk=200n tpd=2u code=7 nclk=0 tgap=0 nfon=0 code2=-1 tcode=1
+ code3=-1 tcode3=2
.param codeb = {code2 < 0 ? code : code2}
.param codec = {code3 < 0 ? codeb : code3}
xbw bvdd bvddl cvdd cvss cvddl bondwires
xplate hp_ip hp_in hp_sp hp_sn fld plate vos={vos}
* reference current: its own source, returned to the chip's ground pad
iiref cvss iref 10u
* link clock, 2 MHz, 50% duty, 1 ns edges, vddl swing; the field: the same clock, tlead earlier
* (no source edges at all when there is no field)
.if (tgap == 0)
vclk clk cvss pulse(0 {vddl} {tclk} 1n 1n 249n 500n)
.if (bfs == 0)
vfld fld 0 0
.elseif (nfon == 0)
vfld fld 0 pulse({bfs} {-bfs} {tclk-tlead} 1n 1n 249n 500n)
.else
* off until the clock-low phase that ends nfon periods after the first edge: the second source
* cancels the first's initial +bfs until then
vfld fld fldo pulse({bfs} {-bfs} {tclk-tlead+nfon*500n} 1n 1n 249n 500n)
vfldo fldo 0 pulse({-bfs} 0 {tclk-tlead+nfon*500n-250n} 1n 1n 1)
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
vc2 c2 cvss pwl(0 {vddl*b2(code)} {tcode} {vddl*b2(code)} {tcode+1n} {vddl*b2(codeb)}
+ {tcode3} {vddl*b2(codeb)} {tcode3+1n} {vddl*b2(codec)})
vc1 c1 cvss pwl(0 {vddl*b1(code)} {tcode} {vddl*b1(code)} {tcode+1n} {vddl*b1(codeb)}
+ {tcode3} {vddl*b1(codeb)} {tcode3+1n} {vddl*b1(codec)})
vc0 c0 cvss pwl(0 {vddl*b0(code)} {tcode} {vddl*b0(code)} {tcode+1n} {vddl*b0(codeb)}
+ {tcode3} {vddl*b0(codeb)} {tcode3+1n} {vddl*b0(codec)})
* output load, to the board's ground
clp outp 0 10p
rlp outp 0 100k
cln outn 0 10p
rln outn 0 100k
.ends bench
