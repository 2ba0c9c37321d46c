# ============================================================================
#  Makefile  UFTEX flow: build, jobs, libraries, checks
# ============================================================================
CONFIG ?= config/default.toml
BUILD  ?= build/default
JOBS   ?= $(shell nproc)

CMAKE_DIR := build/cmake
UFTEX     := $(CMAKE_DIR)/uftex
SOURCES   := $(shell find src -name '*.cpp' -o -name '*.hpp') CMakeLists.txt

.PHONY: all products devices tables liberty kit study gate inversion sta figures tool check release-check pending clean
.DELETE_ON_ERROR:

all: $(BUILD)/jobs.mk
	$(MAKE) --no-print-directory -j $(CONFIG_JOBS) products CONFIG=$(CONFIG) BUILD=$(BUILD)

# ----------------------------------------------------------------------------
#  Tool
# ----------------------------------------------------------------------------
tool: $(UFTEX)

$(UFTEX): $(SOURCES)
	cmake -S . -B $(CMAKE_DIR) -G Ninja -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) --parallel $(JOBS)

# ----------------------------------------------------------------------------
#  Jobs of the configuration
# ----------------------------------------------------------------------------
$(BUILD)/jobs.mk: $(CONFIG) $(UFTEX)
	@mkdir -p $(BUILD)
	$(UFTEX) jobs --config $(CONFIG) --build $(BUILD) --tool $(UFTEX) > $@.tmp && mv $@.tmp $@
	$(UFTEX) resolve --config $(CONFIG) --build $(BUILD) --out $(BUILD)/config.resolved.toml

ifneq ($(filter all products devices tables liberty kit study gate inversion sta figures,$(or $(MAKECMDGOALS),all)),)
include $(BUILD)/jobs.mk
endif

# CHECKS=flag (a regression diff run) leaves a failed value check or solver gate flagged in
# the figures instead of stopping on it
CHECKS ?= stop
ifeq ($(filter stop flag,$(CHECKS)),)
$(error CHECKS must be stop or flag, not $(CHECKS))
endif

products: $(DEVICE_REPORTS) $(TABLE_REPORTS) $(LIBRARIES) $(VERILOG) $(DERATE_REPORTS) $(STUDY_REPORTS) \
          $(GATE_REPORTS) $(INVERSION_REPORTS) $(STA_PATHS) $(PATH_REPORTS) $(KIT_LIBRARIES) $(FIGURES) \
          $(if $(filter stop,$(CHECKS)),$(CHECK_TARGETS))
	@cat $(BUILD)/char/*/*.timing $(BUILD)/gate/*/*.timing $(BUILD)/inversion/*/*.timing
	$(if $(KIT_LIBRARIES),@cat $(BUILD)/kit/*/*.timing)

devices: $(DEVICE_REPORTS) $(if $(filter stop,$(CHECKS)),$(filter %/devices/%,$(CHECK_TARGETS)))

tables: $(TABLE_REPORTS)

liberty: $(LIBRARIES) $(VERILOG) $(DERATE_REPORTS)

kit: $(KIT_LIBRARIES)

sta: $(STA_PATHS) $(PATH_REPORTS)

study: $(STUDY_REPORTS)

gate: $(GATE_REPORTS)

inversion: $(INVERSION_REPORTS)

figures: $(FIGURES)

# ----------------------------------------------------------------------------
#  Checks: unit tests, the CI sample with its cross-checks, sign-off
# ----------------------------------------------------------------------------
check:
	@bash tests/run_checks.sh

# make on the embedded default, then signoff --release on every configuration under signoff/release/
release-check:
	$(MAKE) --no-print-directory all CONFIG=config/default.toml BUILD=build/default
	@bash tests/release_check.sh

pending:
	@bash -c 'source tests/check_functions.sh && print_pending signoff/pending'

clean:
	rm -rf build
