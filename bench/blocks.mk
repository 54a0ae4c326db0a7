# bench/blocks.mk: `make blocks CORNER=X`, included by the top Makefile.
# Runs the model bench's block measurements at one corner (bench `blocks` of $(CONFIG)), reads the
# parameter file back whole and copies it to build/params/params_$(CORNER).txt. The run folder is
# build/signoff/<config name>.sim.blocks/spec/blocks/$(CORNER).
PARAMS_DIR := build/params

.PHONY: blocks
blocks: all
	@mkdir -p $(PARAMS_DIR)
	@rm -f $(PARAMS_DIR)/params_$(CORNER).txt
	BALRO_PARAMS_OUT=$(CURDIR)/$(PARAMS_DIR)/params_$(CORNER).txt \
	BALRO_RUN_CMD="make blocks CORNER=$(CORNER)" \
	  signoff sim $(CONFIG) blocks --corner $(CORNER)
	@test -s $(PARAMS_DIR)/params_$(CORNER).txt || { echo "make blocks: no $(PARAMS_DIR)/params_$(CORNER).txt" >&2; exit 1; }
	@echo "make blocks: wrote $(PARAMS_DIR)/params_$(CORNER).txt"
