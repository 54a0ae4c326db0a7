# bench/plots.mk: the datasheet's plots, drawn by gnuplot (plots/*.gp) from the output of runs made
# earlier. It runs no simulation. Included by the top Makefile after its first target; run from the
# project root.
#   make plots                   every plot below (each kind also alone: plots-tuning, plots-lock,
#                                plots-phase-noise, plots-cold-start)
#   make plots-tuning TUNING_RUN_tt=build/runs/tuning_tt/spec/tuning/tt
#   make plots-lock LOOP_RUN=/path/to/clone/build/signoff/balro LOCK_NAME="CI run of f98a25e"
# Tuning curves: docs/plots/tuning_P.png for every P in PLOTS_TUNING, from the log of the tuning
#   bench in the folder TUNING_RUN_P (signoff sim signoff/balro.toml tuning --corner C, with
#   --at temp=T for the folder C_temp_T), through plots/tuning.awk into build/plots/tuning_P_*.txt.
#   signoff sim empties its run folder at every run, so give each corner its own --out.
# Lock transient: docs/plots/lock_C.png for every C in PLOTS_LOCK, from the loop bench's tables
#   meas_pe_from0.txt (the whole loop on transistors) and model_pe_from0.txt (the model from the
#   same start) in LOOP_RUN/spec/loop/C, against reference cycles at the run's own fref.
# Phase noise by source: docs/plots/phase_noise_ss_model.png from the model bench's estimate table
#   pn_ss.txt in MODEL_RUN/spec/model/ss (bench/jitter.sh writes it at ss only).
# Cold start: docs/plots/cold_start_C_model.png for every C in PLOTS_COLD, balro_model calibrate at
#   N = 28 on the parameter file COLD_PARAMS_DIR/params_C.txt.
# Every plot's second title line names its run: bench, corner, supply and temperature, schematic or
# model, the run's date (its file's time) and the tree it ran on. PLOTS_TREE says the tree; its
# default is this work tree now, with '+edits' when the files the benches read (PLOTS_INPUTS)
# differ from its commit. That is right only for runs made on this tree as it stands, so give
# PLOTS_TREE (or LOCK_NAME for the loop) for any other run.
# A missing or garbled run file fails, and so does a PNG over PLOTS_MAX_BYTES (150 kB). A PNG newer
# than its run's files is not redrawn: remove it to redraw it.
PLOTS_TUNING ?= tt ss ff
PLOTS_LOCK ?= tt ss ff
PLOTS_COLD ?= ss
TUNING_RUN ?= build/signoff/balro.sim.tuning
TUNING_RUN_tt ?= $(TUNING_RUN)/spec/tuning/tt
TUNING_RUN_ss ?= $(TUNING_RUN)/spec/tuning/ss
TUNING_RUN_ff ?= $(TUNING_RUN)/spec/tuning/ff
TUNING_RUN_ss_m40 ?= $(TUNING_RUN)/spec/tuning/ss_temp_-40.0
TUNING_RUN_ff_m40 ?= $(TUNING_RUN)/spec/tuning/ff_temp_-40.0
LOOP_RUN ?= build/signoff/balro
MODEL_RUN ?= build/signoff/balro
COLD_PARAMS_DIR ?= tests/cases
LOCK_NAME ?=
PLOTS_INPUTS ?= blocks bench/tuning.sp bench/loop bench/model bench/jitter.sh bench/measure.sh \
                model meas rtl signoff
PLOTS_TREE ?= $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown-commit)$(shell \
  git diff --quiet HEAD -- $(PLOTS_INPUTS) 2>/dev/null || echo '+edits')
PLOTS_DIR ?= docs/plots
PLOTS_WORK ?= build/plots
PLOTS_MAX_BYTES ?= 153600
GNUPLOT ?= gnuplot

.PHONY: plots plots-tuning plots-lock plots-phase-noise plots-cold-start plots-test

plots: plots-tuning plots-lock plots-phase-noise plots-cold-start
plots-tuning: $(PLOTS_TUNING:%=$(PLOTS_DIR)/tuning_%.png)
plots-lock: $(PLOTS_LOCK:%=$(PLOTS_DIR)/lock_%.png)
plots-phase-noise: $(PLOTS_DIR)/phase_noise_ss_model.png
plots-cold-start: $(PLOTS_COLD:%=$(PLOTS_DIR)/cold_start_%_model.png)

# CHECKS
# gnuplot draws into a scratch file, which is moved into place only when it is whole and small
define plots_draw
	@s=$$(stat -c %s $(PLOTS_WORK)/$(@F) 2>/dev/null || echo 0); \
	[ "$$s" -gt 0 ] && [ "$$s" -lt $(PLOTS_MAX_BYTES) ] || { \
	  echo "plots: $(PLOTS_WORK)/$(@F) is $$s bytes (limit $(PLOTS_MAX_BYTES))" >&2; exit 1; }; \
	mv $(PLOTS_WORK)/$(@F) $@; echo "plots: wrote $@ ($$s bytes)"
endef

# a title line longer than this would be cut at the PNG's edge
PLOTS_TITLE_MAX ?= 90
plots_title_check = printf '%s\n' "$$run" | awk -v n=$(PLOTS_TITLE_MAX) 'length > n { exit 1 }' || { \
	  echo "plots: a title line of $@ is over $(PLOTS_TITLE_MAX) characters: $$run" >&2; exit 1; }

plots_need_gnuplot = @command -v $(GNUPLOT) > /dev/null || { \
	  echo "plots: no $(GNUPLOT) (apt-get install gnuplot-nox)" >&2; exit 1; }

# TUNING CURVES
# One explicit rule a plot gives its run folder, and the pattern rule below draws it.
define plots_tuning_rule
$(if $(TUNING_RUN_$(1)),,$(error plots: PLOTS_TUNING names $(1), but TUNING_RUN_$(1) is not set))
$(PLOTS_DIR)/tuning_$(1).png: $(TUNING_RUN_$(1))/run.log $(TUNING_RUN_$(1))/run.sp \
                              plots/tuning.awk plots/tuning.gp
$(TUNING_RUN_$(1))/run.log $(TUNING_RUN_$(1))/run.sp:
	@echo "plots: no $$@ (signoff sim signoff/balro.toml tuning --corner C --out DIR makes it)" >&2; exit 1
endef
$(foreach p,$(PLOTS_TUNING),$(eval $(call plots_tuning_rule,$(p))))

$(PLOTS_DIR)/tuning_%.png:
	$(plots_need_gnuplot)
	@mkdir -p $(PLOTS_WORK) $(@D)
	@d=$(TUNING_RUN_$*); \
	[ -n "$$d" ] || { echo "plots: no TUNING_RUN_$* (the tuning run folder for $@)" >&2; exit 1; }; \
	grep -q '^f_b0_k8_ghz' $$d/run.log && grep -q '^f_b15_k0_ghz' $$d/run.log || { \
	  echo "plots: $$d/run.log lacks band 0 or band 15 (run not finished?)" >&2; exit 1; }; \
	t=$$(awk '$$1 == ".temp" { print $$2; exit }' $$d/run.sp); \
	v=$$(awk -F'[ =]+' '$$1 == "tune_vdd_v" { printf "%.3g", $$2; exit }' $$d/run.log); \
	c=$$(awk '$$1 ~ /^\.include/ && $$2 ~ /7nm_/ { n = split($$2, a, "_"); sub(/\.pm$$/, "", a[n]); print tolower(a[n]); exit }' $$d/run.sp); \
	[ -n "$$t" ] && [ -n "$$v" ] && [ -n "$$c" ] || { \
	  echo "plots: no temperature, supply or process in $$d" >&2; exit 1; }; \
	run="Tuning bench $$c $$v V $$t C, schematic, $$(date -u -r $$d/run.log '+%F %H:%M') UTC, $(PLOTS_TREE)"; \
	$(plots_title_check); \
	echo "plots: $@: $$run"; \
	awk -v curves=$(PLOTS_WORK)/tuning_$*_f.txt -v gain=$(PLOTS_WORK)/tuning_$*_kvco.txt \
	  -f plots/tuning.awk $$d/run.log > $(PLOTS_WORK)/tuning_$*_bands.txt && \
	$(GNUPLOT) -c plots/tuning.gp $(PLOTS_WORK)/tuning_$*_f.txt $(PLOTS_WORK)/tuning_$*_kvco.txt \
	  $(PLOTS_WORK)/$(@F) "$$run"
	$(plots_draw)

# LOCK TRANSIENT
$(PLOTS_DIR)/lock_%.png: $(LOOP_RUN)/spec/loop/%/meas_pe_from0.txt \
                         $(LOOP_RUN)/spec/loop/%/model_pe_from0.txt plots/lock.gp
	$(plots_need_gnuplot)
	@mkdir -p $(PLOTS_WORK) $(@D)
	@d=$(LOOP_RUN)/spec/loop/$*; \
	f=$$(awk -F'[ =]+' '$$1 == ".param" && $$2 == "fref" { print $$3; exit }' $$d/header.spice); \
	[ -n "$$f" ] || { echo "plots: no fref in $$d/header.spice" >&2; exit 1; }; \
	for k in meas model; do \
	  awk -v f="$$f" 'NR == 1 { if ($$1 != "t_ns" || $$2 != "pe_ps") exit 2; print "cycle pe_ps"; next } \
	    NF != 2 { exit 3 } { printf "%.6g %s\n", $$1*1e-9*f, $$2 }' $$d/$${k}_pe_from0.txt \
	    > $(PLOTS_WORK)/lock_$*_$$k.txt || { echo "plots: $$d/$${k}_pe_from0.txt is garbled" >&2; exit 1; }; \
	done; \
	name="$(LOCK_NAME)"; \
	[ -n "$$name" ] || name="run of $(PLOTS_TREE), $$(date -u -r $$d/meas_pe_from0.txt '+%F %H:%M') UTC"; \
	run="Loop bench $*, schematic and model, $$name"; \
	$(plots_title_check); \
	echo "plots: $@: $$run"; \
	$(GNUPLOT) -c plots/lock.gp $(PLOTS_WORK)/lock_$*_meas.txt $(PLOTS_WORK)/lock_$*_model.txt \
	  $(PLOTS_WORK)/$(@F) "$$run"
	$(plots_draw)

# PHASE NOISE BY SOURCE
$(PLOTS_DIR)/phase_noise_ss_model.png: $(MODEL_RUN)/spec/model/ss/pn_ss.txt plots/phase_noise.gp
	$(plots_need_gnuplot)
	@mkdir -p $(PLOTS_WORK) $(@D)
	@d=$(MODEL_RUN)/spec/model/ss; \
	v=$$(awk '$$1 == "vdd" { print $$2; exit }' $$d/params.txt 2>/dev/null); \
	t=$$(awk '$$1 == "temp" { print $$2; exit }' $$d/params.txt 2>/dev/null); \
	[ -n "$$v" ] && [ -n "$$t" ] || { echo "plots: no supply or temperature in $$d/params.txt" >&2; exit 1; }; \
	run="Model bench ss $$v V $$t C, model, $$(date -u -r $$d/pn_ss.txt '+%F %H:%M') UTC, $(PLOTS_TREE)"; \
	$(plots_title_check); \
	echo "plots: $@: $$run"; \
	$(GNUPLOT) -c plots/phase_noise.gp $$d/pn_ss.txt $(PLOTS_WORK)/$(@F) "$$run"
	$(plots_draw)

# COLD START
$(PLOTS_DIR)/cold_start_%_model.png: $(COLD_PARAMS_DIR)/params_%.txt build/model/balro_model \
                                     plots/cold_start.gp
	$(plots_need_gnuplot)
	@mkdir -p $(PLOTS_WORK) $(@D)
	@p=$(COLD_PARAMS_DIR)/params_$*.txt; \
	v=$$(awk '$$1 == "vdd" { print $$2; exit }' $$p); \
	t=$$(awk '$$1 == "temp" { print $$2; exit }' $$p); \
	from=$$(sed -n '1s/.*run: \(.*\)\.$$/\1/p' $$p | sed 's/^signoff sim .*, as \(make blocks CORNER=[a-z]*\) runs it/\1/'); \
	tree=$$(sed -n 's/.*tree: \([^ .]*\).*/\1/p' $$p | head -1); \
	[ -n "$$v" ] && [ -n "$$t" ] && [ -n "$$from" ] && [ -n "$$tree" ] || { \
	  echo "plots: $$p does not name its supply, temperature, run and tree" >&2; exit 1; }; \
	run=$$(printf '%s\n%s' "$* $$v V $$t C, model of $(PLOTS_TREE), $$(date -u '+%F %H:%M') UTC" \
	  "on the parameters of $$from, $$tree"); \
	$(plots_title_check); \
	echo "plots: $@: $$run"; \
	build/model/balro_model calibrate --params $$p --n 28 --trace $(PLOTS_WORK)/cold_start_$*.txt \
	  > $(PLOTS_WORK)/cold_start_$*.fig && \
	$(GNUPLOT) -c plots/cold_start.gp $(PLOTS_WORK)/cold_start_$*.txt $(PLOTS_WORK)/$(@F) "$$run"
	$(plots_draw)

# MISSING RUNS
# a run file that is not there: say which run makes it
$(LOOP_RUN)/spec/loop/%/meas_pe_from0.txt $(LOOP_RUN)/spec/loop/%/model_pe_from0.txt:
	@echo "plots: no $@ (the loop bench at $*: signoff sim signoff/balro.toml loop --corner $*)" >&2; exit 1
$(MODEL_RUN)/spec/model/ss/pn_ss.txt:
	@echo "plots: no $@ (the model bench at ss: signoff sim signoff/balro.toml model --corner ss)" >&2; exit 1

# TEST
# every script on its small input in tests/cases, and on a missing and a garbled one
plots-test:
	$(plots_need_gnuplot)
	bash plots/plots_test.sh $(GNUPLOT) build/plots_test
