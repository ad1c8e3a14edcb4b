CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all rtl run test unit signoff lock clean

all: rtl

rtl: build/rtl/seq.vvp

build/rtl/seq.vvp: rtl/seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Whole circuit at one corner on the 0.3 FS input
run: rtl
	signoff sim signoff/siclide.toml dc_0p3 --corner $(CORNER) --samples 0

# What CI runs
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
