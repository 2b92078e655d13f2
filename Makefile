PYTHON ?= python3
CONFIGS := central plain
NUM_CORES ?= 4
BLOCKS := $(addprefix block-,$(CONFIGS))

# stage timer: prints the seconds a stage took
timed = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all build views unit rules isolation isolation-block test $(addprefix signoff-,$(CONFIGS)) $(BLOCKS) clean

all: views

build:
	@$(call timed,$(PYTHON) -m kobiasgen.build --out build,build)

# committed views are refreshed only here, so signoff's rebuilt check compares them with a fresh build
views: build
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/

rules:
	@$(call timed,$(PYTHON) -m kobiasgen.rules,rules)

# each isolated cell in a row closed by end-caps
isolation: build
	@$(call timed,$(PYTHON) -m kobiasgen.rows --out build/rows && \
	  for row in build/rows/*.gds; do $(PYTHON) checks/isolation.py $$row || exit 1; done,isolation)

# a placed and routed block of each configuration's row cells, for signoff's check routed
$(BLOCKS): block-%: build
	@$(call timed,$(PYTHON) block/netlist.py signoff/$*.toml --top $*_block --out build/block/$* && \
	  { BLOCK_DIR=build/block/$* NUM_CORES=$(NUM_CORES) openroad -exit -no_init block/flow.tcl \
	    > build/block/$*/flow.log 2>&1 || { tail -n 20 build/block/$*/flow.log; exit 1; }; } && \
	  $(PYTHON) block/stream.py signoff/$*.toml build/block/$*/$*_block.def,block $*)

# the isolated block's p-wells
isolation-block: block-central
	@$(call timed,$(PYTHON) checks/isolation.py build/block/central/central_block.gds,isolation block)

unit:
	@$(call timed,$(PYTHON) -m pytest -q tests,unit)

$(addprefix signoff-,$(CONFIGS)): signoff-%: block-%
	@$(call timed,signoff run signoff/$*.toml,signoff $*)

test: build rules unit isolation isolation-block
	@$(MAKE) --no-print-directory $(addprefix signoff-,$(CONFIGS))

clean:
	rm -rf build
