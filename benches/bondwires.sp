* Bench supply model (not a cell of the macro): the board's sources reach the pads through
* bond wires, so that current drawn in step with the clock moves the chip's rails as it would
* on a board (design review D9). One 2 mm bond wire per rail: about 2 nH and 0.15 Ohm, and each
* pad's capacitance to the board (pad, ESD clamp and package pin), about 1 pF. Without it the
* wire's inner node had no capacitance at all, and 8 core decks of three sign-off runs stopped a
* few nanoseconds after a clock edge with trouble at that node.
* ports: the board's rails bvdd bvddl (the bench's sources, against the board ground 0) and
* the chip's pads cvdd cvss cvddl.
.subckt bondwires bvdd bvddl cvdd cvss cvddl
lbw1 bvdd nvdd1 2n
rbw1 nvdd1 cvdd 0.15
lbw2 0 nvss1 2n
rbw2 nvss1 cvss 0.15
lbw3 bvddl nvddl1 2n
rbw3 nvddl1 cvddl 0.15
cpd1 cvdd 0 1p
cpd2 cvss 0 1p
cpd3 cvddl 0 1p
.ends bondwires
