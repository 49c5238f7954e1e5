* Bench supply model (not a cell of the macro): the board's sources reach the pads through
* bond wires, so that current drawn in step with the clock moves the chip's rails as it would
* on a board (design review D9). One 2 mm bond wire per rail: about 2 nH and 0.15 Ohm, and the
* supply pads' own capacitance to the substrate, pad metal and ESD clamp, about 1 pF. Without the
* pad capacitance the wire's inner node had none at all, and 7 core decks of two sign-off runs
* stopped a few nanoseconds after a clock edge with trouble at that node.
* ports: the board's rails bvdd bvddl (the bench's sources, against the board ground 0) and
* the chip's pads cvdd cvss cvddl.
.subckt bondwires bvdd bvddl cvdd cvss cvddl
lbw1 bvdd nvdd1 2n
rbw1 nvdd1 cvdd 0.15
lbw2 0 nvss1 2n
rbw2 nvss1 cvss 0.15
lbw3 bvddl nvddl1 2n
rbw3 nvddl1 cvddl 0.15
cpd1 cvdd cvss 1p
cpd3 cvddl cvss 1p
.ends bondwires
