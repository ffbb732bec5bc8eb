# The extended-phase detector on transistors: cco2 and the mapped logic, no loop (benches/epd.sp;
# design review DR-14, DR-15, DR-17, DR-19, DR-21). One corner a run, each in its own folder.
#   make epd C=ss_1v71_m40     slips, late clocks, narrowest clock pulses, wall time
#   make epd-settings          DR-14 / DR-22: the bench at tt (default tolerances, 0.2 ns step:
#                              the reference) against a 1 ns step and against reltol=3e-3
#                              trtol=10 chgtol=1e-13 with a 1 ns step, each compared with the
#                              reference by scripts/compare_runs.py (about two hours)
#   make epd-rearm C=tt        DR-34: the mapped logic alone, both rings' tap 0 edges swept through
#                              coincidence at a fold; Q5 against lead, ev's low times
.PHONY: epd epd-settings epd-rearm
EPD_OUT := build/epd
EPD_SET := build/epd_settings

epd: all
	signoff sim $(SIGNOFF_CONFIG) epd --corner $(C) --out $(EPD_OUT)/$(C)

epd-rearm: logic
	signoff sim benches/long.toml epd_rearm --corner $(C) --out build/epd_rearm/$(C)

# The reference is signoff's run; the other two are its deck and cells with the .tran step and
# the options changed, run by ngspice in their own folders (one thread each), measured by the same post.
epd-settings: all
	signoff sim $(SIGNOFF_CONFIG) epd --corner tt --out $(EPD_SET)/ref
	set -e; for s in step1n relaxed; do rm -rf $(EPD_SET)/$$s; mkdir -p $(EPD_SET)/$$s; \
	  cp $(EPD_SET)/ref/spec/epd/tt/run.sp $(EPD_SET)/ref/spec/epd/tt/cells.spice $(EPD_SET)/$$s/; \
	  printf 'set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa\n' > $(EPD_SET)/$$s/.spiceinit; \
	  sed -i 's/^\.tran .*/.tran 0.1n {tstop} 0 1n/' $(EPD_SET)/$$s/run.sp; done
	sed -i 's/^\.option klu bypass=0$$/.option klu bypass=1 reltol=3e-3 trtol=10 chgtol=1e-13/' $(EPD_SET)/relaxed/run.sp
	grep -q '^.tran 0.1n {tstop} 0 1n' $(EPD_SET)/step1n/run.sp && grep -q 'trtol=10' $(EPD_SET)/relaxed/run.sp
	(cd $(EPD_SET)/step1n && ngspice -b run.sp > run.log 2>&1) & \
	  (cd $(EPD_SET)/relaxed && ngspice -b run.sp > run.log 2>&1); wait
	set -e; for s in step1n relaxed; do SIGNOFF_DIR=$(EPD_SET)/$$s SIGNOFF_VDD=1.8 $(PY) scripts/epd_post.py \
	  > $(EPD_SET)/$$s/figures.txt; echo "== $$s"; cat $(EPD_SET)/$$s/figures.txt; done
	@echo "== default tolerances, 1 ns step, against the reference"
	$(PY) scripts/compare_runs.py $(EPD_SET)/ref/spec/epd/tt/epd_samples.csv $(EPD_SET)/step1n/epd_samples.csv
	@echo "== relaxed tolerances, 1 ns step, against the reference"
	$(PY) scripts/compare_runs.py $(EPD_SET)/ref/spec/epd/tt/epd_samples.csv $(EPD_SET)/relaxed/epd_samples.csv
