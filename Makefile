CONFIG ?= config/ci.toml
BUILD ?= build
CUVOL = $(BUILD)/cuvol
STAGE = scripts/stage

# a fault's copy of the project recompiles only what its patch touched
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_DIR ?= $(CURDIR)/$(BUILD)/ccache

.PHONY: library check deps build

deps:
	@$(STAGE) deps scripts/install-deps --if-missing

build: deps
	@$(STAGE) build sh -c 'mkdir -p $(BUILD) && cmake -S . -B $(BUILD) -G Ninja > $(BUILD)/cmake.txt && ninja -C $(BUILD)'

library: build
	@$(STAGE) devices $(CUVOL) --build $(BUILD) devices --config $(CONFIG)
	@$(STAGE) characterise $(CUVOL) --build $(BUILD) liberty --config $(CONFIG)
	@$(STAGE) "delay functions" $(CUVOL) --build $(BUILD) delayfn --config $(CONFIG)

check: library
	@scripts/check-all $(BUILD) $(CONFIG)
