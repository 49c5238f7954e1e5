* lvldown: vdd logic to vddl logic, non-inverting (the clock watch's stopped)
.subckt lvldown vddl vss in out

* hv inverter on vddl: its gates take the full vdd swing
XMP1 outb in vddl vddl sg13_hv_pmos w=1u   l=0.45u   $ 2x for hole mobility; 1.08 V of drive is enough for a slow level
XMN1 outb in vss  vss  sg13_hv_nmos w=0.5u l=0.45u   $ minimum hv

* lv inverter restores a sharp vddl edge
XMP2 out outb vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMN2 out outb vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* wire loads
Cw_in   in   vss 2f      $ wire load, 20 um inside the cell
Cw_outb outb vss 0.5f    $ wire load, 5 um
Cw_out  out  vss 1f      $ wire load, 10 um to the cell's edge
.ends lvldown
