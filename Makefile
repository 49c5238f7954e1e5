# nashrx: the designer's targets. Every figure comes from ngspice through `signoff`, which
# supplies the kit's models at each corner; `make test` is the sign-off run that CI makes.
CODE    ?= 7
CONF    := signoff/nashrx.toml
CORNERS := typ slow_hot slow_cold fast_hot fast_cold
SEQ_VVP := build/rtl/nashrx_seq.vvp

.PHONY: all rtl typ corners wake test clean

all: typ

# the sequencer, compiled for d_cosim (Icarus) inside the decks
rtl: $(SEQ_VVP)
$(SEQ_VVP): rtl/nashrx_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the whole channel at typical: full-scale output at CODE (fs_v)
typ: rtl
	signoff sim $(CONF) fullscale --corner typ --at code=$(CODE)

# slow, typical and fast over 3.0-3.6 V and -40..105 C, then the fixed-seed mismatch run for offset
corners: rtl
	for c in $(CORNERS); do signoff sim $(CONF) fullscale --corner $$c --at code=$(CODE) || exit 1; done
	for c in $(CORNERS); do signoff sim $(CONF) offset --corner $$c --samples 30 || exit 1; done

# power-down release to a settled output, at every corner
wake: rtl
	for c in $(CORNERS); do signoff sim $(CONF) wake --corner $$c || exit 1; done

# the sign-off run: its last line decides (only SIGNOFF PASS is signed off)
test: rtl
	@echo "== signoff/pending (what is not met or not built yet)"
	@cat signoff/pending
	signoff run $(CONF)

clean:
	rm -rf build
