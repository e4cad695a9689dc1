# pumdq: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/pumdq.toml
CORNER ?= tt

.PHONY: all channel lane lane-standin test meas-test signoff plots clean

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

meas-test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: channel meas-test signoff

plots: channel
	$(PYTHON) bench/channel/plot_loss.py
	$(PYTHON) bench/plot_eyes.py build/signoff/pumdq.sim.lane/spec/lane/tt

clean:
	rm -rf build
