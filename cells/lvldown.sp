* lvldown: 3.3 V logic to the 1.2 V domain (the clock watch's stopped into the sequencer).
* The first inverter's gates see the full 3.3 V swing, so they are sg13_hv devices on vddl; the
* second restores a sharp vddl edge with 1.2 V devices. stopped is a slow level (it moves about
* 1 us after the clock stops or returns), so the cell is small and its delay does not matter.
* No static current in either state: the input swings rail to rail on the 3.3 V side.
.subckt lvldown vddl vss in out
* hv inverter on vddl: minimum-length hv devices, pmos twice as wide for the weaker hole mobility
XMP1 outb in vddl vddl sg13_hv_pmos w=1.0u l=0.45u
XMN1 outb in vss  vss  sg13_hv_nmos w=0.5u l=0.45u
* lv inverter on vddl: near-minimum 1.2 V devices
XMP2 out outb vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMN2 out outb vss  vss  sg13_lv_nmos w=0.3u l=0.13u
.ends lvldown
