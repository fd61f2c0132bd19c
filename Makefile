SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
MODELS := signoff/aria_quartet.toml
CORNERS := typ slow_cold fast_hot
BENCHES := carrier inl heal lock dll_step jitter dtc_block bias_kick latch_skew
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KIT_LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
MC_SAMPLES := 64
MC_RUN := $(SIGNOFF) sim signoff/mc/mc.toml mc_line mc_dcdl --corner typ --samples $(MC_SAMPLES) -j 2 --out build/mc/run

.PHONY: all cosim test typ corners mc layout layout_plot check clean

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

# signoff exits non-zero when a sample fails or a row is missed, and the report lists both,
# so the target goes on to write it
mc:
	rm -rf build/mc
	mkdir -p build/mc
	echo '$(MC_RUN)' > build/mc/command.txt
	git rev-parse --short HEAD > build/mc/commit.txt
	git status --porcelain -- cells benches signoff/mc >> build/mc/commit.txt
	/usr/bin/time -p -o build/mc/time.txt $(MC_RUN) > build/mc/run.log 2>&1 || true
	tclsh scripts/mc_report.tcl build/mc doc/mismatch.md

# magic reads its script from stdin after a tcl error, so /dev/null ends it and the
# missing gds fails the target
layout:
	rm -f build/layout/steer_latch.gds build/layout/dtc.gds
	$(MAGIC) layout/steer_latch.tcl < /dev/null
	test -s build/layout/steer_latch.gds
	$(MAGIC) layout/dtc.tcl < /dev/null
	test -s build/layout/dtc.gds

# generates doc/steer_latch_layout.png and doc/dtc_layout.png from the built gds
layout_plot: layout
	$(PYTHON_EXE) -c "import klayout.lay as lay; view = lay.LayoutView(); \
	  view.load_layout('build/layout/steer_latch.gds'); view.load_layer_props('$(KIT_LAYERS)'); \
	  view.max_hier(); view.zoom_fit(); view.save_image('doc/steer_latch_layout.png', 960, 520)"
	$(PYTHON_EXE) -c "import klayout.lay as lay; view = lay.LayoutView(); \
	  view.load_layout('build/layout/dtc.gds'); view.load_layer_props('$(KIT_LAYERS)'); \
	  view.max_hier(); view.zoom_fit(); view.save_image('doc/dtc_layout.png', 1100, 220)"

check: test layout
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml|*/corners.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
