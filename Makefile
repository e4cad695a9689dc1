# pumdq: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/pumdq.toml
CORNER ?= tt

.PHONY: all channel lane model logic reset rtl lint synth model-bin model-selftest test meas-test signoff plots wireload blocks clean

all: channel rtl

channel: bench/channel/channel.sp

bench/channel/channel.sp: bench/channel/gen_channel.py
	$(PYTHON) bench/channel/gen_channel.py

# the lane at one corner: block runs, the model and training, then the transistor deck at the trained codes
lane: channel model-bin
	signoff sim $(CONFIG) lane --corner $(CORNER) --out build/signoff/lane-$(CORNER)

# the model bench at one corner: block runs, the model and the logic, training
model: channel model-bin
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model-$(CORNER)

# the logic bench around the model, at the typical corner
logic: channel model-bin
	signoff sim $(CONFIG) logic --out build/signoff/logic

# the lane bench at every corner with the wire load of every local net doubled (0.3 fF), written to
# doc/runs/wireload.txt beside the 0.15 fF figures of a signoff run's lane benches (BASE); not part of CI
BASE ?= build/signoff/pumdq/spec/lane
wireload: channel model-bin
	$(PYTHON) bench/wireload.py --base $(BASE)

# every block testbench in bench/blocks at one corner, two runs at a time, each with the cells it
# instantiates and the parameters that its '* ngrun params' lines name (see bench/ngrun.py)
# This target runs outside CI.
# dline_tb takes about as long as all the others together, so it starts first.
BLOCK_NAMES := $(basename $(notdir $(wildcard bench/blocks/*_tb.sp)))
BLOCK_NAMES := $(filter dline_tb,$(BLOCK_NAMES)) $(filter-out dline_tb,$(BLOCK_NAMES))
blocks:
	@$(MAKE) --no-print-directory -j2 -k --output-sync=target $(BLOCK_NAMES:%=block-%); status=$$?; \
	for name in $(BLOCK_NAMES); do \
	    folder=build/blocks/$(CORNER)/$$name; \
	    printf '%-16s %-5s %10s CPU s\n' $$name "$$(cat $$folder/status 2>/dev/null || echo -)" \
	        "$$(cat $$folder/cpu_seconds 2>/dev/null || echo -)"; \
	done; exit $$status

block-%:
	@echo "== $*"; mkdir -p build/blocks/$(CORNER)/$*; rm -f build/blocks/$(CORNER)/$*/cpu_seconds build/blocks/$(CORNER)/$*/status
	@if $(PYTHON) bench/ngrun.py bench/blocks/$*.sp --corner $(CORNER) --cells-used --run build/blocks/$(CORNER)/$*; \
	then echo pass > build/blocks/$(CORNER)/$*/status; else echo FAIL > build/blocks/$(CORNER)/$*/status; exit 1; fi

# the Icarus reset test
reset:
	bash bench/reset/run.sh

# the model with the logic, built once for the benches, which rebuild it unless the stamp holds
# the hash of the sources they see; nothing else runs while it builds, so it takes four jobs
MODEL_SOURCES := $(wildcard model/*) $(wildcard rtl/*.sv)
model-bin: build/model-bin/obj/pumdq_model

build/model-bin/obj/pumdq_model: $(MODEL_SOURCES)
	mkdir -p build/model-bin
	verilator --binary --timing -j 4 -f model/files.f --Mdir build/model-bin/obj -o pumdq_model \
	    > build/model-bin/build.log 2>&1 || { tail -20 build/model-bin/build.log; exit 1; }
	$(PYTHON) bench/model.py --source-hash > build/model-bin/sources.sha256
	touch $@

# the model's own measurements against known answers, and its refusal of damaged parameter files
model-selftest: model-bin
	build/model-bin/obj/pumdq_model +params=tests/cases/model_selftest.params +case=selftest

# lint and synthesis of the logic
rtl: lint synth

lint:
	bash rtl/lint.sh

synth:
	bash rtl/synth.sh

# the model's tests run the prebuilt model
meas-test: model-bin
	$(PYTHON) -m pytest -q tests

# Benches run three quarters of the cores' worth at once (two at least). Each bench runs up to two
# ngspice decks of its own, and a machine full of decks costs every deck about a quarter more CPU
# (doc/runs/ci_load.txt).
SIGNOFF_JOBS ?= $(shell n=$$(nproc); j=$$((n * 3 / 4)); [ $$j -ge 2 ] || j=2; echo $$j)

signoff: model-bin
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

# Every check runs side by side once the model is built (about two minutes), sign-off included.
# Each one's output is printed whole when it ends, and make fails if any of them fails.
test: channel
	$(MAKE) --no-print-directory -j5 --output-sync=target meas-test rtl reset model-selftest signoff

# channel loss; with PARAMS (a parameter file of the model bench at ss) the training trace and the
# read margin scan (TRAINED marks the trained strobe code), and with LANE (a lane run folder at ss) its eyes
plots: channel model-bin
	$(PYTHON) bench/channel/plot_loss.py
	test -z "$(PARAMS)" || $(PYTHON) bench/plot_training.py build/model-bin/obj/pumdq_model $(PARAMS) \
	    doc/plots/training_ss.png "$(PARAMS)"
	test -z "$(PARAMS)" || $(PYTHON) bench/plot_margin.py build/model-bin/obj/pumdq_model $(PARAMS) \
	    doc/plots/read_margin_ss.png "$(PARAMS)" $(if $(TRAINED),--trained $(TRAINED))
	test -z "$(LANE)" || $(PYTHON) bench/plot_eyes.py $(LANE) doc/plots/eyes_ss.png "$(LANE)"

clean:
	rm -rf build
