* lvlshift: vddl (1.08-1.32 V) logic to vdd (3.0-3.6 V) logic, non-inverting.
* Cross-coupled sg13_hv PMOS latch with NMOS pull-downs driven from in (through two
* vddl inverters) and from its vddl inverse (one inverter): both pull-downs see the same
* gate edge shape, so out's rise and fall paths differ only by one lv inverter against the
* latch flip. out = NOT a, outb = NOT b through hv inverters sized for 0.2 pF.
* D7: with vddl absent both pull-downs are off. While vdd ramps, the wider XMpa lifts a
* ahead of b, and MKb, an NMOS from b to vss with its gate on a, then pulls b down:
* the latch settles at a = 1, b = 0, i.e. out = 0, outb = 1. MKb is off whenever b is high
* and has nothing to sink whenever b is low: no static current in either state.
.subckt lvlshift vddl vdd vss in out outb
* vddl side: in -> inb -> ind (sg13_lv, minimum length, small load on the sequencer output)
XMi1n inb in  vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi1p inb in  vddl vddl sg13_lv_pmos w=1.0u l=0.13u
XMi2n ind inb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi2p ind inb vddl vddl sg13_lv_pmos w=1.0u l=0.13u
* latch pull-downs: wide so that 1.08 V of gate drive at ss -40 C overpowers the PMOS
XMna a ind vss vss sg13_hv_nmos w=4u l=0.45u
XMnb b inb vss vss sg13_hv_nmos w=4u l=0.45u
* cross-coupled PMOS: weak (long L) so that the pull-downs win at 1.08 V drive; XMpa twice
* as wide so that a, which carries more gate load, still rises first while vdd ramps
* with vddl absent (D7)
XMpa a b vdd vdd sg13_hv_pmos w=1u l=0.8u
XMpb b a vdd vdd sg13_hv_pmos w=0.5u l=0.8u
* D7 default: pull-down on b gated by a (no static current in either state). Strong, not
* weak: with vddl = 0 at -40 C, inb and ind float and couple up to ~0.3 V through the
* pull-downs' Cgd, holding a near 1.4 V; a weak device then lost to XMpb and the latch sat
* half-way with ~95 uA through it
XMkb b a vss vss sg13_hv_nmos w=2u l=0.45u
* output inverters, about 0.2 pF each; PMOS 2.5x NMOS for equal rise and fall
XMoan out  a vss vss sg13_hv_nmos w=1u l=0.45u
XMoap out  a vdd vdd sg13_hv_pmos w=2.5u l=0.4u
XMobn outb b vss vss sg13_hv_nmos w=1u l=0.45u
XMobp outb b vdd vdd sg13_hv_pmos w=2.5u l=0.4u
.ends lvlshift
