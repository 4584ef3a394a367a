# Lowdex build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all channel unit test signoff clean
all: rtl

include rtl/rtl.mk
include layout/layout.mk
include models/model.mk

# typical-corner channel, following the bench's log as it runs
CHANNEL_OUT := build/channel
channel: all
	@echo "channel: whole macro with its decoder at the typical corner, three runs side by side (about 2 minutes)"
	@rm -rf $(CHANNEL_OUT)
	@$(SIGNOFF) sim signoff/lowdex.toml channel --corner typical --at vcm=0.6 --out $(CHANNEL_OUT) & sim=$$!; \
	  tail --pid=$$sim -n +1 -F $(CHANNEL_OUT)/spec/channel/typical_vcm_0.6/command.log 2>/dev/null | sed -u 's/^/  /' & \
	  wait $$sim

# trim decoder testbench in Icarus, then the decoder through the stock OpenROAD flow (about
# 2 minutes on two threads); the flow's GDS, databases and logs stay in build/flow
.PHONY: logic flow
logic: rtl
	$(PYTHON) -m benches.logic
flow: rtl
	$(PYTHON) -m benches.flow --out build/flow

# measurement and trim code
unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; signoff runs benches and corners side by side, and each command bench
# keeps two ngspice runs going
# Four benches at a time with two runs each hold the load at the core count of an 8-core machine;
# at signoff's default the load reached 15 to 20, and each run then took 6 to 24% more CPU.
SIGNOFF_WORKERS ?= 2
SIGNOFF_JOBS ?= 4
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  LOWDEX_WORKERS=$(SIGNOFF_WORKERS) $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; exit $$status

test: unit signoff

clean:
	rm -rf build

# datasheet plots from a signoff run's logs, and the layout from the GDS of the same checkout
PLOT_RUN ?= build/signoff/lowdex
.PHONY: plots
plots:
	@test -d $(PLOT_RUN)/spec || { echo "plots: $(PLOT_RUN)/spec missing; run make test, or set PLOT_RUN to a signoff run folder"; exit 1; }
	@mkdir -p build/plots
	@$(KLAYOUT_PYTHON) layout/plot.py $(PLOT_RUN)/../../layout/cascade.gds build/plots/layout_raw.png
	@$(PYTHON) scripts/plot_datasheet.py $(PLOT_RUN) --layout-image build/plots/layout_raw.png

# long transistor records, kept in doc/records (hours of CPU); trim and drift are typical only
RECORD_BENCHES ?= options trim drift model_drift
RECORD_CORNERS ?= typical slow_cold fast_hot
.PHONY: records
records: all
	@mkdir -p doc/records
	@for bench in $(RECORD_BENCHES); do for corner in $(RECORD_CORNERS); do \
	  if [ $$bench != options ] && [ $$corner != typical ]; then continue; fi; \
	  echo "== record $$bench at $$corner"; \
	  $(MAKE) --no-print-directory record BENCH=$$bench CORNER=$$corner; \
	done; done

# one record: the verdict lines, then every figure the bench printed
record:
	@out=build/signoff/record_$(BENCH)_$(CORNER); \
	{ echo "# Written by make record BENCH=$(BENCH) CORNER=$(CORNER): signoff sim records/lowdex.toml $(BENCH) --corner $(CORNER) $(RECORD_FLAGS), cascade extracted (layout/merge.py), other cells schematic"; \
	  $(SIGNOFF) sim records/lowdex.toml $(BENCH) --corner $(CORNER) $(RECORD_FLAGS) --out $$out 2>&1 || echo "record failed: exit $$?"; \
	  echo; echo "# Every figure printed"; \
	  cat $$out/spec/$(BENCH)/*/command.log $$out/spec/$(BENCH)/*/post.log 2>/dev/null | grep -E "^[a-z_0-9]+ = " || true; \
	} > doc/records/$(BENCH).$(CORNER).txt; \
	tail -n 4 doc/records/$(BENCH).$(CORNER).txt

# each block's shortest bench at the crossings of the ranges, run once (records/crossings.toml)
CROSSING_BENCHES ?= stage opamp_loop offset_loop startup noise supply range
CROSSING_CORNERS ?= fast_hot_low_vdd slow_cold_high_vdd slow_fast_passives fast_slow_passives
CROSSING_JOBS ?= 3
.PHONY: crossings
crossings: rtl
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== crossing $$bench at $$corner"; \
	  $(SIGNOFF) sim records/crossings.toml $$bench --corner $$corner -j $(CROSSING_JOBS) \
	    --out build/crossings/$${bench}_$$corner > build/crossings/$${bench}_$$corner.txt 2>&1 || status=1; \
	  grep -E "^(row |$$bench )" build/crossings/$${bench}_$$corner.txt | sed 's/^/  /'; \
	done; done; exit $$status

# the held intercept at the supply and temperature extremes of each process (drift bench), and the
# rectifier gate margin at the skew processes (channel bench); one corner at a time, two ngspice
# runs each, logs in build/crossings
# signoff sim runs every row of a bench at the corner it is given, so the channel is held at its usual
# common mode to leave out the two span runs of channel_common_mode.
CROSSING_HELD ?= held_tt held_ss held_ff
CROSSING_MARGIN ?= margin_fs margin_sf
CROSSING_WORKERS ?= 2
.PHONY: crossings-held crossings-margin crossing-runs
crossings-held: all
	@$(MAKE) --no-print-directory crossing-runs CROSSING_BENCH=drift CROSSING_RUN_CORNERS="$(CROSSING_HELD)" \
	  CROSSING_FIGURES="^(slope_code|intercept_code|untrimmed_[a-z_]+|slope_v[0-9p_tm]+_mv_db|intercept_error_v[0-9p_tm]+_db|drift_[a-z0-9_]+|intercept_db_per_c|supply_shift_t[a-z0-9_]+|ngspice_runs|cpu_s) = "
crossings-margin: all
	@$(MAKE) --no-print-directory crossing-runs CROSSING_BENCH=channel CROSSING_RUN_CORNERS="$(CROSSING_MARGIN)" \
	  CROSSING_FLAGS="--at vcm=0.6" CROSSING_FIGURES="^(span_mv|vth_r[06]_v|gate_over_drain_r[06]_v|gate_margin_r[06]_v|cpu_s) = "
crossing-runs:
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_RUN_CORNERS); do \
	  out=build/crossings/$(CROSSING_BENCH)_$$corner; \
	  echo "== crossing $(CROSSING_BENCH) at $$corner"; \
	  LOWDEX_WORKERS=$(CROSSING_WORKERS) $(SIGNOFF) sim records/crossings.toml $(CROSSING_BENCH) --corner $$corner -j $(CROSSING_WORKERS) \
	    $(CROSSING_FLAGS) --out $$out > $$out.txt 2>&1 || status=1; \
	  grep -E "^(row |$(CROSSING_BENCH) )" $$out.txt | sed 's/^/  /'; \
	  grep -hE "$(CROSSING_FIGURES)" $$out/spec/$(CROSSING_BENCH)/*/command.log | sed 's/^/  /'; \
	done; exit $$status
