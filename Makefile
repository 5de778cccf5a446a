CORNER ?= tt_085C_1v60
NETLIST ?= extracted
JOBS ?= $(shell nproc)
BUILD := build
ICORRA := $(BUILD)/cmake/icorra
LIBRARY := $(CORNER)-$(NETLIST)
LIBDIR := $(BUILD)/lib/$(LIBRARY)
MERGED := $(LIBDIR)/sky130_fd_sc_hd__$(CORNER).lib
PACKAGES := g++ cmake make patch ccache libtomlplusplus-dev libcli11-dev libssl-dev nlohmann-json3-dev catch2 gnuplot-nox libeigen3-dev libboost-dev libmpfr-dev

PENDING ?= signoff/pending

# Fault tests and signoff's faults build patched copies of the project. ccache, with its base
# folder in each copy and the cache of the first make that started, gives each copy the objects
# of every file that its patch leaves alone.
export CCACHE_DIR ?= $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)

# ccache hashes the locale, and signoff's copies built under an empty environment missed almost
# every object of the clean build until the locale was left out
export CCACHE_SLOPPINESS := locale

# the sign-off configuration that judges each library
CONFIGURATION_tt_025C_1v80-plain := hd_tt_plain
CONFIGURATION_tt_025C_1v80-extracted := hd_tt_extracted
CONFIGURATION_tt_085C_1v60-plain := hd_new
CONFIGURATION_tt_085C_1v60-extracted := hd_new_extracted
# A library that no committed configuration judges gets one written under build/signoff, with no
# locked limits of its own.
CONFIGURATION = $(or $(CONFIGURATION_$(LIBRARY)),$(LIBRARY))
CONFIGURATION_FILE = $(if $(CONFIGURATION_$(LIBRARY)),signoff/$(CONFIGURATION).toml,$(BUILD)/signoff/$(LIBRARY).toml)

# the libraries that lib/ holds, each judged by its configuration in CI
SAMPLES := tt_025C_1v80-plain tt_025C_1v80-extracted tt_085C_1v60-plain tt_085C_1v60-extracted

# a corner past the kit's temperature range, which no configuration signs off
EXAMPLE := tt_150C_1v80

.PHONY: all packages binary netlists lib check library unit verify mapping faults signoff histogram contrast gates samples example \
  wire-bench wire-fault wires table3

all: lib

packages:
	@missing=""; for package in $(PACKAGES); do \
	  dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; fi

# a CMake cache made in another folder (a copy of the project) cannot be reused
binary: packages
	@if [ -f $(BUILD)/cmake/CMakeCache.txt ] && \
	  ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(BUILD)/cmake/CMakeCache.txt; then \
	  rm -rf $(BUILD)/cmake; fi
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
	cmake --build $(BUILD)/cmake -j $(JOBS) --target icorra

netlists: binary
	$(ICORRA) netlist --corner $(CORNER) --netlist $(NETLIST) -j $(JOBS)

lib: netlists
	$(ICORRA) char --corner $(CORNER) --netlist $(NETLIST) -j $(JOBS)
	{ cat $(LIBDIR)/header.lib; for cell in $$(ls $(LIBDIR)/cells/*.lib | sort); do cat $$cell; done; echo "}"; } > $(MERGED).part
	mv $(MERGED).part $(MERGED)
	$(ICORRA) check $(MERGED)

unit: binary
	cmake --build $(BUILD)/cmake -j $(JOBS) --target unit_tests
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

verify: lib
	$(ICORRA) verify --corner $(CORNER) --netlist $(NETLIST) -j $(JOBS)

mapping: lib
	ICORRA=$(ICORRA) tests/mapping/run.sh --corner $(CORNER) --netlist $(NETLIST) $(MERGED) $(BUILD)/mapping/$(LIBRARY) \
	  tests/cases/mapping/adder4.v tests/cases/mapping/mux4.v

faults: lib
	tests/faults/nand2_long_series_nmos.sh

signoff: lib
	$(if $(CONFIGURATION_$(LIBRARY)),,$(ICORRA) signoff-config --corner $(CORNER) --netlist $(NETLIST) --out $(CONFIGURATION_FILE))
	signoff run $(CONFIGURATION_FILE)

histogram: signoff
	$(ICORRA) histogram $(BUILD)/signoff/$(CONFIGURATION)/report.json --out $(BUILD)/histogram/$(CONFIGURATION)

# the layout's effect at one corner, which gates nothing
contrast: binary
	$(ICORRA) contrast $(BUILD)/lib/$(CORNER)-plain/sky130_fd_sc_hd__$(CORNER).lib \
	  $(BUILD)/lib/$(CORNER)-extracted/sky130_fd_sc_hd__$(CORNER).lib --out $(BUILD)/contrast/$(CORNER).txt

# A missed delay, slew or kit median is never pending: its cell leaves the library instead.
# signoff compares energy, capacitance and leakage only roughly, so those items may stand.
gates:
	@test -f $(PENDING) || { echo "$(PENDING) is missing"; exit 1; }
	@if grep -nE '^[^#[:space:]]+:(reference([:[:space:]]|$$)|arcs([[:space:]]|$$)|arcs:[^[:space:]]*(\*|/delay/|/slew/))' $(PENDING); then \
	  echo "$(PENDING) lists an accuracy gate"; exit 1; fi

library: lib verify mapping signoff histogram

samples:
	@for library in $(SAMPLES); do \
	  corner=$${library%-*}; \
	  test -f $(BUILD)/lib/$$library/sky130_fd_sc_hd__$$corner.lib || { echo "$$library is not built"; exit 1; }; \
	  mkdir -p lib/$$library; \
	  cp $(BUILD)/lib/$$library/sky130_fd_sc_hd__$$corner.lib lib/$$library/; done

# the wire bench at the typical RC corner, by hand
wire-bench: binary
	$(ICORRA) wire bench -j $(JOBS)

wire-fault: binary
	tests/faults/pade_denominator_negated.sh
	tests/faults/spef_driver_folded.sh

wires: binary
	signoff run signoff/wires.toml

# the paper's Table 3 on this kit, on request, in build/table3/table3.txt
table3: binary
	ICORRA=$(ICORRA) JOBS=$(JOBS) tests/benchmark/table3.sh $(BUILD)/table3

example:
	$(MAKE) lib CORNER=$(EXAMPLE) NETLIST=plain

check: gates unit
	$(MAKE) wires
	$(MAKE) wire-fault
	$(MAKE) library CORNER=tt_025C_1v80 NETLIST=plain
	$(MAKE) faults CORNER=tt_025C_1v80 NETLIST=plain
	$(MAKE) library CORNER=tt_025C_1v80 NETLIST=extracted
	$(MAKE) library CORNER=tt_085C_1v60 NETLIST=plain
	$(MAKE) library CORNER=tt_085C_1v60 NETLIST=extracted
	$(MAKE) contrast CORNER=tt_085C_1v60
