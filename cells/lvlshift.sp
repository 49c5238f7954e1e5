* lvlshift: vddl logic to vdd logic, non-inverting; out = 0, outb = 1 while vddl is absent
.subckt lvlshift vddl vdd vss in out outb

* vddl inverters; the first is the sequencer's whole load
XMi1n inb in  vss  vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum load on the sequencer
XMi1p inb in  vddl vddl sg13_lv_pmos w=1u   l=0.13u   $ 2x for hole mobility
XMi2n ind inb vss  vss  sg13_lv_nmos w=1u   l=0.13u   $ drives XMna's 10u gate
XMi2p ind inb vddl vddl sg13_lv_pmos w=1u   l=0.13u   $ as wide as its NMOS: delays out's rise toward its fall

* latch pull-downs: 1.08 V of gate drive at ss -40 C gives 33 uA/um, so 10u sinks about 2.5x what
* the long-L PMOS sources with 3.6 V of gate drive
XMna a ind vss vss sg13_hv_nmos w=10u l=0.45u
XMnb b inb vss vss sg13_hv_nmos w=10u l=0.45u

* cross-coupled PMOS: long L to lose to the pull-downs, and no longer, as a's rise sets out's fall
XMpa a b vdd vdd sg13_hv_pmos w=1u l=0.8u
XMpb b a vdd vdd sg13_hv_pmos w=1u l=0.8u

* At -40 C the PMOS leak only a few nA while vdd ramps, so the latch follows its capacitances:
* Ca ties a to vdd so that a rises ahead of b with vddl absent
XCa a vdd cap_cmim w=1.8u l=1.8u                  $ 5 fF; 2.2 fF still sets the default

* vddl-absent default: XMkb pulls b low once a is high, through XMsb, which conducts only while
* b is above vddl by a PMOS threshold. With vddl up XMsb is off while b is low, so the latch
* flips with no fight from XMkb; with vddl at 0 it takes b down to a PMOS threshold. XMsb's
* body is vdd: with its well on b, its drain junction to m opened each time b fell
XMkb m  a    vss vss sg13_hv_nmos w=2u   l=0.45u   $ strong: beats XMpb while vdd ramps
XMsb m  vddl b   vdd sg13_hv_pmos w=2u   l=0.45u   $ as wide as XMkb
XMkw b  a    vss vss sg13_hv_nmos w=0.3u l=2u      $ weak keeper: takes b the rest of the way to 0

* output inverters: a phase inverter or the enables of four blocks, and their route. The NMOS
* is near the PMOS in width, so the threshold sits low and out falls early on a's slow rise
XMoan out  a vss vss sg13_hv_nmos w=2u   l=0.45u
XMoap out  a vdd vdd sg13_hv_pmos w=2.5u l=0.4u    $ keep: a slower en edge stalled the chip's wake at slow_cold
XMobn outb b vss vss sg13_hv_nmos w=2u   l=0.45u
XMobp outb b vdd vdd sg13_hv_pmos w=2.5u l=0.4u

* wire loads
Cw_in   in   vss 2f      $ wire load, 20 um inside the cell
Cw_inb  inb  vss 1.5f    $ wire load, 15 um
Cw_ind  ind  vss 1f      $ wire load, 10 um
Cw_a    a    vss 2f      $ wire load, 20 um
Cw_b    b    vss 2f      $ wire load, 20 um
Cw_m    m    vss 0.5f    $ wire load, 5 um
Cw_out  out  vss 1f      $ wire load, 10 um to the cell's edge
Cw_outb outb vss 1f      $ wire load, 10 um to the cell's edge
.ends lvlshift
