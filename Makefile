PYTHON ?= python3

# bin/thruvo for the fault builds that sign-off runs in its copies of the project
export PATH := $(CURDIR)/bin:$(PATH)
THRUVO = $(PYTHON) -m thruvo
CELLS = inv_ref cmos2cml_x1 cml2cmos_x1 cmlbuf_x1 cmlbias cmlbuf_x1_chain cmlpair_x1
# Cells with logic, which have Liberty arcs and a specify block
LOGIC_CELLS = inv_ref cmos2cml_x1 cml2cmos_x1 cmlbuf_x1 cmlpair_x1
SIGNOFF_CONFIG = signoff/central.toml
TIMED = $(PYTHON) -m thruvo.timed

.PHONY: all test install build lef extract characterise views update-views sim drc lvs pex signoff datasheet unit pending clean

all: signoff pending

test: signoff drc lvs pex unit pending

install:
	@$(TIMED) install tools/install

build: install
	@$(TIMED) build $(THRUVO) build $(CELLS)

lef: build
	@$(TIMED) lef $(THRUVO) lef $(CELLS)

extract: build
	@$(TIMED) extract signoff extract $(SIGNOFF_CONFIG) $(CELLS)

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
signoff: views
	@$(TIMED) signoff-central bash -o pipefail -c 'signoff run $(SIGNOFF_CONFIG) | tee build/signoff-central.txt'
	@tail -n 1 build/signoff-central.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff central did not pass"; exit 1; }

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
