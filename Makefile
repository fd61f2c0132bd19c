SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
MODELS := signoff/aria_quartet.toml
CORNERS := typ slow_cold fast_hot
BENCHES := carrier inl heal lock dll_step jitter dtc_block latch_skew

.PHONY: all cosim test typ corners check clean

all: cosim

cosim:
	tclsh scripts/cosim.tcl

test: cosim
	tclsh tests/measure.test
	tclsh tests/phase.test
	tclsh tests/toggles.test
	tclsh tests/post.test
	tclsh scripts/dphi.tcl
	tclsh scripts/words.tcl
	git diff --exit-code tests/cases
	mkdir -p build/solver
	iverilog -g2012 -o build/solver/solver_tb.vvp tests/solver_tb.sv rtl/solver.sv
	vvp -n build/solver/solver_tb.vvp
	tclsh tests/solver_reset.tcl

typ: cosim
	$(SIGNOFF) sim $(MODELS) ramp --corner typ --out build/typ
	tclsh scripts/plot_ramp.tcl build/typ/spec/ramp/typ doc/ramp_typ.png

corners: cosim
	mkdir -p runs
	rm -f runs/failed.txt
	for bench in $(BENCHES) relock; do \
	  for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(MODELS) $$bench --corner $$corner --out build/corners/$$bench.$$corner \
	      > runs/$$bench.$$corner.log 2>&1 || echo "$$bench $$corner: the run failed" >> runs/failed.txt; \
	  done; \
	done

check: test
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml|*/corners.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
