# bicorner: one target a step; SPEC=release builds the six cells
SPEC     ?= ci
SPECFILE := spec/$(SPEC).spec
B        := build/$(SPEC)
BICORNER := tclsh bin/bicorner
ENVS     := $(shell tclsh bin/bicorner envs $(SPECFILE))
CELLS    := $(shell tclsh bin/bicorner cells $(SPECFILE))
METHOD   := $(shell tclsh bin/bicorner method-envs $(SPECFILE))
PARTS    := constraint pulse delay cap
ifeq ($(strip $(ENVS)),)
$(error $(SPECFILE): no environment to build (see the message above))
endif
ifeq ($(strip $(CELLS)),)
$(error $(SPECFILE): no cell to build (see the message above))
endif
SOURCES  := $(filter-out tcl/sim/example.tcl decks/example_%.sp,$(wildcard tcl/*.tcl tcl/*/*.tcl decks/*.sp)) bin/bicorner
export BICORNER_INPUTS_SHA := $(CURDIR)/$(B)/inputs.sha
# ngspice sessions a step runs at once (cellsim::jobs); make -j sets how many steps run at once.
# The release spec's six constraint steps each refine arc after arc, so each takes the machine's
# cores when the others are done.
ifeq ($(SPEC),release)
export BICORNER_JOBS ?= $(shell nproc)
else
export BICORNER_JOBS ?= 2
endif

.PHONY: all libs fits corners report check unit independent settings gates configs clean FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: libs $(B)/misses.txt $(B)/vars.json fits corners

libs: $(foreach e,$(ENVS),$(B)/lib/$(e).lib)

# spec.sha changes only when the spec's text does, so a changed spec remakes what depends on it
$(B)/spec.sha: FORCE
	@mkdir -p $(B)
	@sha256sum $(SPECFILE) > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi
FORCE:

$(B)/%/kit.json: $(B)/spec.sha tcl/kit/kit.tcl tcl/kit/liberty.tcl tcl/spec.tcl tcl/util.tcl tcl/steps.tcl
	$(BICORNER) kit $(SPECFILE) $*

$(B)/netlists/%.spice: $(B)/spec.sha tcl/kit/kit.tcl tcl/util.tcl tcl/steps.tcl
	$(BICORNER) netlist $(SPECFILE) $*

# the kit's Monte Carlo variables and which of them reach the cells' devices
$(B)/vars.json: $(B)/spec.sha tcl/method/procvars.tcl $(foreach c,$(CELLS),$(B)/netlists/$(c).spice)
	$(BICORNER) vars $(SPECFILE)

# screening, response surfaces and corners at each environment the spec searches
fits: $(foreach e,$(METHOD),$(B)/$(e)/rsm.json)
corners: $(foreach e,$(METHOD),$(B)/$(e)/corners.json)

$(B)/%/screen.json: $(B)/%/kit.json $(B)/vars.json $(foreach c,$(CELLS),$(B)/netlists/$(c).spice) $(SOURCES)
	$(BICORNER) screen $(SPECFILE) $*

$(B)/%/rsm.json: $(B)/%/screen.json tcl/method/rsm.tcl tcl/method/doe.tcl tcl/method/method.tcl
	$(BICORNER) fit $(SPECFILE) $*

$(B)/%/corners.json: $(B)/%/rsm.json tcl/method/corner.tcl tcl/method/cornerstep.tcl tcl/method/cornerdeck.tcl
	$(BICORNER) corners $(SPECFILE) $*

define ENV_RULES
$(B)/sim/$(1)/%.$(2).json: $(B)/$(1)/kit.json $(B)/netlists/%.spice $(SOURCES)
	$(BICORNER) sim $(SPECFILE) $(1) $$* $(2)
endef
$(foreach e,$(ENVS),$(foreach p,$(PARTS),$(eval $(call ENV_RULES,$(e),$(p)))))

define WRITE_RULES
$(B)/lib/$(1)/%.lib: $(foreach p,$(PARTS),$(B)/sim/$(1)/%.$(p).json) tcl/write/libwrite.tcl tcl/steps.tcl
	$(BICORNER) write $(SPECFILE) $(1) $$*
$(B)/lib/$(1).lib: $(foreach c,$(CELLS),$(B)/lib/$(1)/$(c).lib)
	$(BICORNER) merge $(SPECFILE) $(1)
endef
$(foreach e,$(ENVS),$(eval $(call WRITE_RULES,$(e))))

$(B)/misses.txt: libs fits
	@cat $(foreach e,$(ENVS),$(B)/lib/$(e).misses) $(foreach e,$(METHOD),$(B)/$(e)/rsm.misses) > $@
	@echo "misses: $$(grep -c . $@ || true) table(s) or surface(s) left out, listed in $@"

check: configs settings unit independent gates

# reports/bicorner.md from this build; RUN names the run that made it (committed, so never in CI)
report: fits
	@test -n "$(RUN)" || { echo "report: say which run made the build, e.g. make report RUN='run J, 1a2b3c4'"; exit 1; }
	$(BICORNER) report $(SPECFILE) $(RUN)

# signoff/release.toml is generated from spec/release.spec; a difference fails
configs:
	@mkdir -p build
	$(BICORNER) signoff-config spec/release.spec > build/release.toml.new
	@cmp -s build/release.toml.new signoff/release.toml || { diff build/release.toml.new signoff/release.toml; \
		echo "configs: signoff/release.toml differs from \`bicorner signoff-config spec/release.spec\`"; exit 1; }

# the production ngspice settings against a fine reference on a fixed short list; fails when missed
settings: $(foreach e,$(ENVS),$(B)/$(e)/kit.json) $(foreach c,$(CELLS),$(B)/netlists/$(c).spice)
	$(foreach e,$(ENVS),$(BICORNER) check-settings $(SPECFILE) $(e) &&) true

# own accuracy gates on the written libraries and the surfaces; each fails the build when missed
gates: libs fits corners
	$(foreach e,$(METHOD),$(BICORNER) gate-heldout $(SPECFILE) $(e) &&) true
	$(foreach e,$(METHOD),$(BICORNER) gate-cover $(SPECFILE) $(e) &&) true
	$(foreach e,$(ENVS),$(BICORNER) gate-constraints $(SPECFILE) $(e) &&) true
	$(foreach e,$(ENVS),$(BICORNER) gate-mapping $(SPECFILE) $(e) &&) true
	$(foreach e,$(ENVS),$(BICORNER) gate-paths $(SPECFILE) $(e) &&) true

# tcltest does not set an exit status: its summary line is read, and a run without one fails
unit: libs $(B)/vars.json
	@mkdir -p build
	tclsh tests/unit/all.tcl 2>&1 | tee build/unit.log
	@awk '/^all.tcl:[ \t]+Total/ {t=$$3; p=$$5; s=$$7; f=$$9; seen=1} END {if (!seen) {print "unit: no summary line"; exit 1} printf "unit: %d passed, %d failed, %d skipped\n", p, f, s; exit (f > 0 || t == 0)}' build/unit.log

independent:
	python3 -m pytest -q tests/independent

clean:
	rm -rf $(B)
