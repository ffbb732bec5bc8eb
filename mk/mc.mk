# Fixed-seed mismatch of the blocks (DR-11, DR-25) and the overload bench (DR-9): long runs, not in CI.
#   make mc              30 samples each at tt: cco2's ring pair, cco1's pair referred to the input,
#                        gm's pair (a chopped residual), the capacitor DAC's weights, INL and DNL;
#                        scripts/mc_post.py prints each sample's figures with its seed, then the
#                        mean, sigma and |mean| + 3 sigma against the limit
#   make overload C=ss_1v71_m40   the whole circuit through +150% FS and back to +50% FS (about an hour)
# The runs stay in build/mc/BENCH and build/overload/CORNER.
.PHONY: mc overload
SIGNOFF_CONFIG ?= signoff/thinring.toml
MC_CONFIG      ?= benches/long.toml
MC_SAMPLES     ?= 30
MC_JOBS        ?= 2
MC_OUT         ?= build/mc
MC_BENCHES     := cco cco1_mm gm dac_mm
C              ?= tt

mc: all
	@for b in $(MC_BENCHES); do \
	  echo "== $$b: $(MC_SAMPLES) samples at tt"; \
	  signoff sim $(MC_CONFIG) $$b --corner tt --samples $(MC_SAMPLES) -j $(MC_JOBS) --out $(MC_OUT)/$$b || exit 1; \
	  $(PY) scripts/mc_post.py $$b $(MC_OUT)/$$b --corner tt || exit 1; \
	done

overload: all
	signoff sim $(MC_CONFIG) overload --corner $(C) -j 1 --out build/overload/$(C)

# The O1 and O2 paths' gains per code of error with the guard running, their shares of the
# static gains and the rings' input-node lags (benches/guard_gain.sp, scripts/guard_gain_post.py):
# about 17 minutes a corner (two codes of 4.5 us each).
.PHONY: guard-gain
guard-gain: all
	signoff sim $(MC_CONFIG) guard_gain --corner $(C) -j 1 --out build/guard_gain/$(C)

# The code's offset at zero input (benches/zero_in.sp, DR-17): 28 clocks after reset with the
# loop's nodes saved, about 30 to 40 minutes a corner.
.PHONY: zero-in
zero-in: all
	signoff sim $(MC_CONFIG) zero_in --corner $(C) -j 1 --out build/zero_in/$(C)
