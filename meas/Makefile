# kabel-octa measurements: the kabel_meas program and its unit tests.
#   make            build kabel_meas
#   make test       build, run the internal unit tests, then the case tests:
#                   synthetic waveforms from tests/cases/meas/*.case are
#                   written to build/meas_cases/ at the repository root at
#                   test time (never committed) and measured by kabel_meas.
#   make clean      remove the build products and the generated waveforms
# Single-threaded by design; no -march=native (see the project's tool notes).

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
ROOT     := ..
CASES    := $(ROOT)/tests/cases/meas
OUT      := $(ROOT)/build/meas_cases
OBJ      := build

LIB_OBJS := $(OBJ)/wave.o $(OBJ)/measure.o

.PHONY: all test clean

all: kabel_meas

$(OBJ):
	mkdir -p $(OBJ)

$(OBJ)/%.o: %.cpp wave.h measure.h | $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

kabel_meas: kabel_meas.cpp $(LIB_OBJS) wave.h measure.h
	$(CXX) $(CXXFLAGS) kabel_meas.cpp $(LIB_OBJS) -o $@

$(OBJ)/unit_tests: tests/unit_tests.cpp $(LIB_OBJS) wave.h measure.h | $(OBJ)
	$(CXX) $(CXXFLAGS) -I. tests/unit_tests.cpp $(LIB_OBJS) -o $@

$(OBJ)/run_cases: tests/run_cases.cpp | $(OBJ)
	$(CXX) $(CXXFLAGS) tests/run_cases.cpp -o $@

test: kabel_meas $(OBJ)/unit_tests $(OBJ)/run_cases
	./$(OBJ)/unit_tests
	./$(OBJ)/run_cases --cases $(CASES) --out $(OUT) --meas ./kabel_meas

clean:
	rm -rf $(OBJ) kabel_meas $(OUT)
