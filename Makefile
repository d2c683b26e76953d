PYTHON ?= python3

# bin/thruvo for the fault builds that sign-off runs in its copies of the project
export PATH := $(CURDIR)/bin:$(PATH)
THRUVO = $(PYTHON) -m thruvo
# Cells of each sign-off configuration
CENTRAL_CELLS = inv_ref cmos2cml_x1 cml2cmos_x1 cmlbuf_x1 cmlbias cmlbuf_x1_chain cmlpair_x1
CORE_CELLS = cmos2cml_x2 cml2cmos_x2
CELLS = $(CENTRAL_CELLS) $(CORE_CELLS)
# Cells with logic, which have Liberty arcs and a specify block
LOGIC_CELLS = inv_ref cmos2cml_x1 cml2cmos_x1 cmlbuf_x1 cmlpair_x1 cmos2cml_x2 cml2cmos_x2
TIMED = $(PYTHON) -m thruvo.timed

.PHONY: all test install build lef extract characterise views update-views sim drc lvs pex signoff signoff-central signoff-core datasheet unit pending clean

all: signoff pending

test: signoff drc lvs pex unit pending

install:
	@$(TIMED) install tools/install

build: install
	@$(TIMED) build $(THRUVO) build $(CELLS)

lef: build
	@$(TIMED) lef $(THRUVO) lef $(CELLS)

# Kit cells that the benches take, extracted for thruvo sim and the tests; sign-off
# extracts its own
CENTRAL_KIT_CELLS = sg13g2_dfrbp_1
CORE_KIT_CELLS = sg13g2_inv_4

# Core's benches take the central cells' netlists, so central's come first
extract: build
	@$(TIMED) extract-central signoff extract signoff/central.toml $(CENTRAL_CELLS) $(CENTRAL_KIT_CELLS)
	@$(TIMED) extract-core signoff extract signoff/core.toml $(CORE_CELLS) $(CORE_KIT_CELLS)

# Views from a clean build/: extract, characterise, then write Liberty and Verilog
characterise: extract
	@$(TIMED) characterise $(THRUVO) characterise $(LOGIC_CELLS) --corner tt,ss

views: lef characterise
	@$(TIMED) write $(THRUVO) liberty --corner tt,ss
	@$(THRUVO) verilog $(LOGIC_CELLS)

# Copies the built views over the committed ones, after a change that moves them
update-views: views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	for cell in $(LOGIC_CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

sim: extract
	@$(TIMED) sim $(THRUVO) sim $(CELLS) --corner tt,ss

# Only SIGNOFF PASS is signed off; OPEN lets CI go on while the pending list holds rows.
# Core runs only after central passes or is open.
signoff: signoff-core

signoff-central: views
	@$(TIMED) signoff-central bash -o pipefail -c 'signoff run signoff/central.toml | tee build/signoff-central.txt'
	@tail -n 1 build/signoff-central.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff central did not pass"; exit 1; }

signoff-core: signoff-central
	@$(TIMED) signoff-core bash -o pipefail -c 'signoff run signoff/core.toml | tee build/signoff-core.txt'
	@tail -n 1 build/signoff-core.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff core did not pass"; exit 1; }

# The datasheet from the last runs of signoff central and signoff core in build/signoff, which it
# does not run again, copied over the committed one
datasheet:
	$(THRUVO) datasheet --doc build/datasheet.rst
	cp build/datasheet.rst doc/datasheet.rst

drc: build
	@$(TIMED) drc $(THRUVO) drc $(CELLS)

# Design-time checks with the kit's LVS deck and kpex; sign-off's lvs and pex stay the project's
lvs: build
	@$(TIMED) lvs $(THRUVO) lvs $(CELLS)

pex: build
	@$(TIMED) pex $(THRUVO) pex $(CELLS) --mode RC

unit: views
	@$(TIMED) unit $(PYTHON) -m unittest discover -s tests -t .

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
