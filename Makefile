# DAYSA build

TARGET ?= targets/reference.tcl
# Read the build folder's name only for the goals that build the target
ifneq ($(filter-out clean test audit cells handover tables,$(or $(MAKECMDGOALS),all)),)
# A refused target stops make with DAYSA's own words and nothing else
NAME := $(shell tclsh daysa/daysa name $(TARGET) 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(NAME))
endif
endif
BUILD := build/$(NAME)
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DAYSA := $(wildcard daysa/*.tcl) daysa/daysa

TABLES := build/gmid/tt.tsv build/gmid/slow_cold.tsv build/gmid/fast_hot.tsv build/gmid/mismatch.tsv
# The report comes first, so that make names it when a sizing is refused
VIEWS := $(BUILD)/sizing.md $(BUILD)/cells/lpngd_net.spice $(BUILD)/cells/lpngd_ota.spice \
	$(BUILD)/cells/lpngd_gain.spice $(BUILD)/cells/lpngd.spice \
	$(BUILD)/layout/lpngd_net.params $(BUILD)/layout/lpngd_gain.params $(BUILD)/layout/lpngd_ota.params \
	$(BUILD)/layout/lpngd.params $(BUILD)/model/lpngd_model.spice $(BUILD)/signoff/limits.toml

.PHONY: all size layout lef model rules cells handover tables test audit signoff clean

all: layout lef model

size: $(VIEWS)

tables: $(TABLES)

CELLS := lpngd_net lpngd_gain lpngd_ota lpngd

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

lef: $(BUILD)/lef/lpngd.lef

model: $(BUILD)/model/lpngd.osdi $(BUILD)/model/lpngd_model.spice

# Cells whose transistors lie inside a guard ring, and whose n-wells each hold a closed tap ring
GUARDED := lpngd_ota

# Hold every GDS of the build to the project's own rules, and fail when any cell breaks one
rules: layout
	@failed=0; for cell in $(CELLS); do \
		case " $(GUARDED) " in *" $$cell "*) guard=--guard-ring;; *) guard=;; esac; \
		$(PYTHON_EXE) rules/check.py $(BUILD)/gds/$$cell.gds $$cell $$guard || failed=1; \
	done; exit $$failed

# Sweep the devices at every corner
$(TABLES) &: daysa/tables.tcl daysa/sim.tcl daysa/daysa
	tclsh daysa/daysa tables -o build/gmid

# Size the target
$(VIEWS) &: $(TARGET) $(DAYSA) $(TABLES) signoff/lpngd.limits.toml
	tclsh daysa/daysa size $(TARGET) -o $(BUILD) -g build/gmid

# Draw a cell in a Magic folder of its own and add the layers Magic leaves out
$(BUILD)/gds/%.gds: $(BUILD)/sizing.md $(BUILD)/layout/%.params layout/%.tcl layout/lib.tcl layout/gds_layers.py
	mkdir -p $(BUILD)/magic/$* $(BUILD)/gds
	LAYOUT_PARAMS=$(BUILD)/layout/$*.params LAYOUT_OUT=$(BUILD)/magic/$* LAYOUT_CELLS=$(BUILD)/magic \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	cp $(BUILD)/magic/$*/$*.gds $@
	$(PYTHON_EXE) layout/gds_layers.py $@

# The stage is drawn from the cells' own drawings
$(BUILD)/gds/lpngd.gds: $(BUILD)/gds/lpngd_net.gds $(BUILD)/gds/lpngd_ota.gds $(BUILD)/gds/lpngd_gain.gds

# Write the stage's abstract from its Magic drawing
$(BUILD)/lef/lpngd.lef: $(BUILD)/gds/lpngd.gds layout/lef.tcl
	mkdir -p $(BUILD)/lef
	LEF_CELLS=$(BUILD)/magic LEF_OUT=$@ LEF_TARGET=$(TARGET) \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null

# Compile the behavioural model
$(BUILD)/model/lpngd.osdi: model/lpngd.va
	mkdir -p $(BUILD)/model
	openvaf model/lpngd.va -o $@

# Refresh the committed netlists of the reference target
cells:
	$(MAKE) size TARGET=targets/reference.tcl
	cp build/reference/cells/lpngd_net.spice build/reference/cells/lpngd_ota.spice \
		build/reference/cells/lpngd_gain.spice build/reference/cells/lpngd.spice cells/

# Refresh the committed abstract of the reference target
handover:
	$(MAKE) lef TARGET=targets/reference.tcl
	mkdir -p lef
	cp build/reference/lef/lpngd.lef lef/

test:
	tclsh tests/all.tcl

# Run the suite on a copy with each wrong change of tests/faults/audit; every one must fail it
audit: $(TABLES)
	tclsh tests/audit.tcl

# Sign off the reference against the locked limits, and any other target against the limits DAYSA wrote for it
ifeq ($(TARGET),targets/reference.tcl)
SIGNOFF_RUN := signoff/lpngd.toml
SIGNOFF_FOLDER := build/signoff/lpngd
else
SIGNOFF_RUN := signoff/target.toml -D target=$(NAME) -D target_file=$(TARGET)
SIGNOFF_FOLDER := build/signoff/lpngd-$(NAME)
endif

# Every sign-off empties its run folder first, so the commit and date taken before the run are written
# into the folder after it, even where it fails, and the goal then exits with the sign-off's own status.
signoff: all
	@commit=$$(git rev-parse --short HEAD); date=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	tree=$$(if [ -z "$$(git status --porcelain)" ]; then echo clean; else echo modified; fi); \
	echo "signoff run $(SIGNOFF_RUN)"; signoff run $(SIGNOFF_RUN); status=$$?; \
	mkdir -p $(SIGNOFF_FOLDER) && printf 'commit %s\ndate %s\ntree %s\n' $$commit $$date $$tree > $(SIGNOFF_FOLDER)/commit.txt \
	&& echo "make: wrote $(SIGNOFF_FOLDER)/commit.txt, commit $$commit, tree $$tree"; exit $$status

clean:
	rm -rf build
