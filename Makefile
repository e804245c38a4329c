CONFIG ?= config/ci.toml
BUILD ?= build
CUVOL = $(BUILD)/cuvol
STAGE = scripts/stage

# a fault's copy of the project recompiles only what its patch touched; a -g build hashes its
# working folder unless told not to
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_DIR ?= $(CURDIR)/$(BUILD)/ccache
export CCACHE_NOHASHDIR := 1

.PHONY: library check deps build fault fault-check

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

# a planted fault builds into a fresh folder at the depth of build/, since CMake keeps absolute paths,
# and its binary reuses the result cache of build/
FAULT ?= fault

fault:
	@rm -rf $(FAULT)
	@$(STAGE) "fault build" sh -c 'mkdir -p $(FAULT) && cmake -S . -B $(FAULT) -G Ninja > $(FAULT)/cmake.txt && ninja -C $(FAULT) cuvol cuvol_writer_tests'
	-@ccache --show-stats | grep -i -E "hit|miss"

# the delay-function writer of the fault's build, judged on the sample's points beside the clean build's
# figures, then on a synthetic file; the clean check's exit status is not wanted here, since its verdict is the
# clean run's own, and an empty clean report stops fault-margin
fault-check:
	@test -x $(FAULT)/cuvol_writer_tests || $(MAKE) --no-print-directory fault
	@$(CUVOL) --build $(BUILD) check delayfn --config $(CONFIG) > $(FAULT)/clean-check.txt || true
	@$(STAGE) "fault delay functions" $(FAULT)/cuvol --build $(BUILD) delayfn --config $(CONFIG)
	@status=0; \
	$(STAGE) "fault check delayfn" sh -c '$(FAULT)/cuvol --build $(BUILD) check delayfn --config $(CONFIG) > $(FAULT)/fault-check.txt' || status=1; \
	echo "== fault against clean"; scripts/fault-margin $(FAULT)/clean-check.txt $(FAULT)/fault-check.txt || status=1; \
	$(STAGE) "fault writer test" $(FAULT)/cuvol_writer_tests --gtest_filter='DelayfnWriter.*' || status=1; \
	exit $$status
