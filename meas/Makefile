# Makefile of balro_meas, the loop bench's measurement tool, and of its tests.
#   make -C meas          builds $(BUILD)/balro_meas
#   make -C meas test     builds and runs the tests against signals of known answer
#                         (test_meas, and test_gray for graycheck)
BUILD ?= ../build/meas
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Wpedantic
LIB_SRC := wave.cpp edges.cpp figures.cpp gray.cpp cli.cpp
LIB_OBJ := $(LIB_SRC:%.cpp=$(BUILD)/%.o)
HDR := $(wildcard *.h)

.PHONY: all test clean
all: $(BUILD)/balro_meas

$(BUILD)/%.o: %.cpp $(HDR) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/tests/%.o: tests/%.cpp $(HDR) | $(BUILD)/tests
	$(CXX) $(CXXFLAGS) -I. -c $< -o $@

$(BUILD)/balro_meas: $(LIB_OBJ) $(BUILD)/main.o
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_meas: $(LIB_OBJ) $(BUILD)/tests/test_meas.o
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_gray: $(LIB_OBJ) $(BUILD)/tests/test_gray.o
	$(CXX) $(CXXFLAGS) $^ -o $@

test: $(BUILD)/test_meas $(BUILD)/test_gray $(BUILD)/balro_meas
	$(BUILD)/test_meas $(BUILD)/tests/work
	$(BUILD)/test_gray $(BUILD)/tests/work_gray

$(BUILD) $(BUILD)/tests:
	mkdir -p $@

clean:
	rm -rf $(BUILD)
