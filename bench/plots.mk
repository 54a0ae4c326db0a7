# bench/plots.mk: the datasheet's plots, remade from the output of runs made earlier (it runs no
# simulation). Included by the top Makefile; run from the project root.
#   make plots            docs/plots/tuning_C.png for every C in PLOTS_CORNERS, and
#                         docs/plots/lock_C.png for every C in LOCK_CORNERS
#   make plots PLOTS_CORNERS=ss TUNING_RUN=build/signoff/NAME.sim.tuning
#   make plots LOOP_RUN=/path/to/clone/build/signoff/balro LOCK_NAME="CI run of f98a25e, 2026-12-21"
# Tuning curves: the log of the tuning bench (bench/tuning.sp), made by
#   signoff sim signoff/balro.toml tuning --corner C          (run folder TUNING_RUN/spec/tuning/C;
#   with --at temp=T the folder is C_temp_T, and PLOTS_CORNERS takes that name), drawn by
#   build/model/balro_tuning_plot (model/tuning_plot.cpp). Its band lines (f over the window,
#   kvco_cal over vlo..vhi) go to build/plots/tuning_C.txt. signoff sim empties the bench's run
#   folder at every run, so keep each corner's spec/tuning/C folder (run.log, run.sp) elsewhere
#   before the next corner runs, and point TUNING_RUN there.
# Lock transient: the loop bench's phase error at the detector against reference cycles from
#   the first comparison: the whole loop on transistors (step 3 of bench/loop) and the model from
#   the same start (step 4), from the bench's tables meas_pe_from0.txt and model_pe_from0.txt in
#   LOOP_RUN/spec/loop/C, drawn by build/model/balro_plot. The reference frequency is the run's
#   own (its header.spice).
# Each title names its run: bench, corner, supply and temperature (from the run's files), the
# run's date (its log's time) and the tree it ran on. PLOTS_TREE says the tree; its default is
# this work tree now: the commit, with '+edits' when the files the two benches read
# (PLOTS_INPUTS) differ from it. That is right only for runs made on this tree as it stands: give
# PLOTS_TREE for any other run. LOCK_NAME, when given, names the loop run instead (a CI run in its
# own clone, say). The plot generators clip a title wider than the figure, so a title over 65
# characters (the tuning plot, 900 px wide) or 50 (balro_plot, 720 px) fails rather than lose the
# run's name.
# Every PNG must stay under PLOTS_MAX_BYTES (150 kB); a missing or garbled run file fails. A PNG
# newer than its run's files is not redrawn (make's rule): remove it to redraw it with a new title.
# Include this file after the top Makefile's first target (its first target is plots).
PLOTS_CORNERS ?= tt ss ff
LOCK_CORNERS ?= tt ss ff
TUNING_RUN ?= build/signoff/balro.sim.tuning
LOOP_RUN ?= build/signoff/balro
LOCK_NAME ?=
PLOTS_INPUTS ?= blocks bench/tuning.sp bench/loop bench/measure.sh model meas rtl signoff
PLOTS_TREE ?= $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown-commit)$(shell \
  git diff --quiet HEAD -- $(PLOTS_INPUTS) 2>/dev/null || echo '+edits')
PLOTS_DIR ?= docs/plots
PLOTS_WORK ?= build/plots
PLOTS_MAX_BYTES ?= 153600

.PHONY: plots

plots: $(PLOTS_CORNERS:%=$(PLOTS_DIR)/tuning_%.png) $(LOCK_CORNERS:%=$(PLOTS_DIR)/lock_%.png)

# size guard: a PNG over the limit fails (and is removed, so that it is not committed)
define plots_title_check
	[ $${#title} -le $(1) ] || { echo "plots: title '$$title' is over $(1) characters" >&2; exit 1; }
endef

define plots_size_check
	@s=$$(stat -c %s $@); [ "$$s" -lt $(PLOTS_MAX_BYTES) ] || { \
	  echo "plots: $@ is $$s bytes, over $(PLOTS_MAX_BYTES)" >&2; rm -f $@; exit 1; }
endef

# tuning curves of every band at one corner
$(PLOTS_DIR)/tuning_%.png: $(TUNING_RUN)/spec/tuning/%/run.log build/model/balro_tuning_plot
	@mkdir -p $(PLOTS_WORK) $(@D)
	@d=$(TUNING_RUN)/spec/tuning/$*; \
	grep -q 'f_b0_k8_ghz' $$d/run.log && grep -q 'f_b15_k0_ghz' $$d/run.log || { \
	  echo "plots: $$d/run.log lacks band 0 or band 15 (run not finished?)" >&2; exit 1; }; \
	t=$$(awk '$$1 == ".temp" { print $$2; exit }' $$d/run.sp); \
	v=$$(awk -F'[ =]+' '$$1 == "tune_vdd_v" { printf "%.3g", $$2; exit }' $$d/run.log); \
	c=$$(awk '$$1 ~ /^\.include/ && $$2 ~ /7nm_/ { n = split($$2, a, "_"); sub(/\.pm$$/, "", a[n]); print tolower(a[n]); exit }' $$d/run.sp); \
	[ -n "$$t" ] && [ -n "$$v" ] && [ -n "$$c" ] || { \
	  echo "plots: no temperature, supply or process in $$d" >&2; exit 1; }; \
	day=$$(date -u -r $$d/run.log +%F); \
	title="Tuning bench $$c $$v V $$t C, schematic, $$day, $(PLOTS_TREE)"; \
	$(call plots_title_check,65); \
	echo "plots: $@: $$title"; \
	build/model/balro_tuning_plot --log $$d/run.log --out $@ --title "$$title" \
	  > $(PLOTS_WORK)/tuning_$*.txt
	$(plots_size_check)

# the lock transient at one corner: transistors and model against reference cycles
$(PLOTS_DIR)/lock_%.png: $(LOOP_RUN)/spec/loop/%/meas_pe_from0.txt \
                         $(LOOP_RUN)/spec/loop/%/model_pe_from0.txt build/model/balro_plot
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
	[ -n "$$name" ] || name="run of $(PLOTS_TREE), $$(date -u -r $$d/meas_pe_from0.txt +%F)"; \
	title="Loop bench $*, $$name"; \
	$(call plots_title_check,50); \
	echo "plots: $@: $$title"; \
	build/model/balro_plot --out $@ --title "$$title" \
	  --xlabel "reference cycles from the first comparison" \
	  --panel "phase error at the detector (ps)" \
	  --series "$(PLOTS_WORK)/lock_$*_meas.txt:cycle:pe_ps:transistors" \
	  --series $(PLOTS_WORK)/lock_$*_model.txt:cycle:pe_ps:model > /dev/null
	$(plots_size_check)

# a run file that is not there: say which run makes it
$(TUNING_RUN)/spec/tuning/%/run.log:
	@echo "plots: no $@ (signoff sim signoff/balro.toml tuning --corner $* makes it)" >&2; exit 1
$(LOOP_RUN)/spec/loop/%/meas_pe_from0.txt $(LOOP_RUN)/spec/loop/%/model_pe_from0.txt:
	@echo "plots: no $@ (the loop bench at $*: signoff sim signoff/balro.toml loop --corner $*)" >&2; exit 1
