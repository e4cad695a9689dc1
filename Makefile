# pumdq: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/pumdq.toml
CORNER ?= tt

.PHONY: all channel lane lane-standin driver-cold test meas-test signoff plots clean

all: channel

channel: bench/channel/channel.sp

bench/channel/channel.sp: bench/channel/gen_channel.py
	$(PYTHON) bench/channel/gen_channel.py

# the lane at one corner, through signoff's own header and netlist
lane: channel
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the lane with every leaf block as its behavioural stand-in (bench/standin), for bench work only
lane-standin: channel
	$(PYTHON) bench/lane.py --corner $(CORNER) --standin all --run build/lane-standin/$(CORNER)

# R3: the driver at ss and -40 C, ZQ code from the transistor search, VPU headroom printed and recorded
DRIVER_CELLS := -c pdleg -c txout -c esd -c repamp -c txdrv -c replica
driver-cold:
	mkdir -p build/driver-cold doc/runs
	code=$$($(PYTHON) bench/zqcode.py --corner ss --temp -40 --run build/driver-cold/zq | sed -n 's/^zq_code = //p'); \
	test -n "$$code" && \
	$(PYTHON) bench/ngrun.py bench/blocks/driver_tb.sp --corner ss --temp -40 --param zq=$$code \
	    --param cload=250f $(DRIVER_CELLS) --run build/driver-cold/run > build/driver-cold/figures.txt && \
	{ echo "driver_tb at ss, -40 C, 250 fF, ZQ code $$code from bench/zqcode.py (schematic)"; \
	  grep -v '^log:' build/driver-cold/figures.txt; } > doc/runs/driver_ss_cold.txt
	cat doc/runs/driver_ss_cold.txt

meas-test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: channel meas-test signoff

plots: channel
	$(PYTHON) bench/channel/plot_loss.py
	$(PYTHON) bench/plot_eyes.py build/signoff/pumdq.sim.lane/spec/lane/tt doc/plots/eyes_tt.png "make lane"

clean:
	rm -rf build
