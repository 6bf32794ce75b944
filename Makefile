PYTHON ?= python3
BUILD := build
RTL := $(wildcard rtl/*.sv)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps rtl gds pngs test sim-dc sim-tri sim-model flow plots offset-300 tri-mc crossings clean

all: rtl gds

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

rtl: $(BUILD)/nintri_cosim.vvp

# the drawn cells: each script in layout/ writes its cell's GDS, and with --png its picture
DRAWN := comparator cdac_sw cdac_array sampler scint
gds: $(DRAWN:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/$*.py $@

# the layouts' pictures in doc/, committed
pngs: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: layout/%.py
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/$*.py $(BUILD)/gds/$*.gds --png $@

$(BUILD)/nintri_cosim.vvp: benches/nintri_cosim.sv $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# the configurations run side by side, each into its own log, printed whole in turn; any
# that does not end in its verdict's exit 0 fails the target
test: deps rtl gds
	$(PYTHON) -m pytest -q tests
	mkdir -p $(BUILD)/ci
	pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/ci/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/ci/$$(basename $$config .toml).log; done; \
	exit $$status

# eight dc levels at tt, each code beside its ideal value
sim-dc: rtl gds
	signoff sim signoff/nintri.toml dc --corner tt --out $(BUILD)/sim-dc
	cat $(BUILD)/sim-dc/spec/dc/tt/post.log

sim-tri: rtl gds
	signoff sim signoff/nintri.toml tri --corner tt

# block runs and the real-number model at tt, nominal devices
sim-model: gds
	signoff sim signoff/nintri.toml model --corner tt --samples 0 --out $(BUILD)/sim-model

# the controller through the stock OpenROAD flow, as the flow bench runs it in CI
flow:
	signoff sim signoff/nintri.toml flow --corner tt --out $(BUILD)/flow

# the datasheet's curves and the controller's routed layout, from a finished `signoff run
# signoff/nintri.toml` (PLOT_RUN) and make offset-300; the PNGs are committed with doc/plots.py
PLOT_RUN ?= $(BUILD)/signoff/nintri/spec
plots:
	$(PYTHON) doc/plots.py --ota-run $(PLOT_RUN)/ota/ff_hot --ota-state 1 \
	  --tri-wave $(PLOT_RUN)/tri/tt/tri_wave.txt --model-run $(PLOT_RUN)/model/tt_sample_1 \
	  --offset-runs $(BUILD)/offset-300/spec/offset --flow-run $(PLOT_RUN)/flow/tt --out doc

# comparator offset at tt over 300 mismatch samples, outside CI
offset-300:
	signoff sim signoff/nintri.toml offset --corner tt --samples 300 --out $(BUILD)/offset-300

# whole-circuit self-test at ss_cold over 5 fixed-seed mismatch samples, outside CI
tri-mc: rtl gds
	signoff sim benches/blocks/blocks.toml tri --corner ss_cold --samples 5 --out $(BUILD)/tri-mc

# each block's shortest bench once at each crossing of benches/crossings.toml, outside CI:
# offset over a few fixed-seed samples, ota, startup at both ramps, gen_step and start at both
# pin levels, then tri at the worst crossing. A missed row stops nothing; rows missed or not measured, other than
# those in signoff/pending, are listed in summary.txt and fail the target at the end.
CROSSINGS := ff_cold_hv ff_hot_lv ss_cold_rclo ff_hot_rchi sf_cold fs_cold
CROSS_CONFIG ?= benches/crossings.toml
CROSS_OUT ?= $(BUILD)/crossings
CROSS_SAMPLES ?= 10
CROSS_WORST ?= ff_hot_rchi

crossings: rtl gds
	mkdir -p $(CROSS_OUT)
	rm -f $(CROSS_OUT)/*.log
	for c in $(CROSSINGS); do \
	  signoff sim $(CROSS_CONFIG) offset --corner $$c --samples $(CROSS_SAMPLES) -j 2 \
	    --out $(CROSS_OUT)/$$c/offset > $(CROSS_OUT)/$$c.offset.log 2>&1 || true; \
	  signoff sim $(CROSS_CONFIG) ota startup gen_step start --corner $$c --samples 0 -j 2 \
	    --out $(CROSS_OUT)/$$c/blocks > $(CROSS_OUT)/$$c.blocks.log 2>&1 || true; \
	done
	signoff sim $(CROSS_CONFIG) tri --corner $(CROSS_WORST) --samples 0 -j 2 \
	  --out $(CROSS_OUT)/tri_$(CROSS_WORST) > $(CROSS_OUT)/tri_$(CROSS_WORST).log 2>&1 || true
	sed -n 's/^nintri:spec:\([a-z_]*\).*/row \1,/p' signoff/pending > $(CROSS_OUT)/pending_rows.txt
	for f in $(CROSS_OUT)/*.log; do grep -q "^row " $$f || echo "$$f: no row judged"; done \
	  > $(CROSS_OUT)/summary.txt
	grep -H "^row " $(CROSS_OUT)/*.log | grep -v ", met " \
	  | grep -v -F -f $(CROSS_OUT)/pending_rows.txt >> $(CROSS_OUT)/summary.txt || true
	grep -h "^row " $(CROSS_OUT)/*.log
	if test -s $(CROSS_OUT)/summary.txt; then cat $(CROSS_OUT)/summary.txt; exit 1; fi

clean:
	rm -rf $(BUILD) spec
