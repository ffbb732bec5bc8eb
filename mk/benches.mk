# Benches of the whole modulator and its blocks. While designing, one bench at one corner.
.PHONY: typ corner ramp-100ohm
SIGNOFF_CONFIG := signoff/thinring.toml

# The main job: the whole modulator on transistors at typical, averaged code along the ramp.
typ: all
	$(PY) scripts/ramp_bench.py --local --table

# The ramp and the step at one corner of the locked table, through signoff's corner set-up (the
# ramp and the step whole, from the long benches' configuration: about 2.7 hours and over
# 1.5 hours a corner).
corner: all
	signoff sim benches/long.toml ramp_long --corner $(C) --out build/corner/$(C)/ramp
	signoff sim benches/long.toml step_long --corner $(C) --out build/corner/$(C)/step

# DR-2: the ramp once more with 100 Ohm input sources instead of 1 kOhm, at typical.
ramp-100ohm: all
	$(PY) scripts/ramp_bench.py --local --rsrc 100 --folder build/typ_100ohm

# DR-7: start-up at zero input after 1 us and 5 us resets, with and without .ic kicks on ring B
# of each pair (8 cases at typical, 4 at a time).
.PHONY: startup
startup: all
	$(PY) scripts/startup_cases.py --jobs 4

# DR-29: the cost deck (benches/cost.sp) at tt alone: seconds per simulated us, time points a ns,
# iterations a point and the MOSFET count of the whole circuit (about 15 minutes).
.PHONY: cost
cost: all
	signoff sim benches/long.toml cost --corner tt -j 1 --out build/cost
