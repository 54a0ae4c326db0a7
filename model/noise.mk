# model/noise.mk: the jitter estimate (included by model/model.mk; run from the project root).
#   build/model/balro_jitter   isf (charge-kick ISF from a transient) and estimate (phase noise by
#                              source through the closed loop, integrated jitter); bench/jitter.sh
#   build/model/test_noise     its tests against signals and spectra of known answer (make test)
NOISE_OBJ := $(MODEL_DIR)/isf.o $(MODEL_DIR)/noise.o

$(MODEL_DIR)/balro_jitter: $(MODEL_DIR)/jitter_main.o $(NOISE_OBJ) $(MODEL_LIB_OBJ) \
                           $(MODEL_MEAS_OBJ) $(MODEL_DIR)/meas_edges.o $(MODEL_VLIB)
	$(MODEL_LINK)

$(MODEL_DIR)/test_noise: $(MODEL_DIR)/tests/test_noise.o $(NOISE_OBJ) $(MODEL_DIR)/linear.o
	$(MODEL_LINK)

model-build: $(MODEL_DIR)/balro_jitter $(MODEL_DIR)/test_noise

.PHONY: noise-test
model-test: noise-test
noise-test: $(MODEL_DIR)/test_noise
	$(MODEL_DIR)/test_noise
