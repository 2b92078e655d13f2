PYTHON ?= python3
CONFIGS := central plain
NUM_CORES ?= 4
BLOCKS := $(addprefix block-,$(CONFIGS))
# CI blocks: instances and largest fan-out of each logic cell, random connections from a fixed seed,
# and the register of voted bits, each behind a filter
BLOCK_CELLS ?= --cell kb_inv_1=480:4 --cell kb_inv_8=120:16 --cell kb_ggf_180=12:2 \
	--voted kb_tspc_1=6:kb_inv_8:kb_maj3_1:kb_ggf_500
BLOCK_SEED ?= 1
BLOCK_UTILISATION ?= 0.8

# stage timer: prints the seconds a stage took
timed = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all packages build views models crosscheck calibration limits steps unit rules isolation isolation-block qn-extract voted-short register-race test $(addprefix signoff-,$(CONFIGS)) $(BLOCKS) clean \
	$(addprefix extract-,$(CONFIGS)) $(addprefix char-,$(CONFIGS)) $(addprefix models-,$(CONFIGS))

all: views

# Python packages: installed once for each interpreter and requirements.txt, as the stamp records
STAMP := build/packages.stamp
packages:
	@mkdir -p build; want="$$($(PYTHON) -c 'import sys; print(sys.prefix)') $$(cksum < requirements.txt)"; \
	if [ "$$(cat $(STAMP) 2>/dev/null)" != "$$want" ]; then \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt && echo "$$want" > $(STAMP); \
	fi

build: packages
	@$(call timed,$(PYTHON) -m kobiasgen.build --out build,build)

# committed views are refreshed only here, so signoff's rebuilt check compares them with a fresh build
views: models
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# CHARACTERISATION
# signoff extract checks each layout against the committed CDL and writes the netlist we characterise.
$(addprefix extract-,$(CONFIGS)): extract-%: build
	@$(call timed,signoff extract signoff/$*.toml > build/extract_$*.log || { cat build/extract_$*.log; exit 1; },extract $*)

$(addprefix char-,$(CONFIGS)): char-%: extract-%
	@$(call timed,$(PYTHON) -m kobiasgen.characterise signoff/$*.toml --out build/char/$*,characterise $*)

$(addprefix models-,$(CONFIGS)): models-%: char-%
	@$(call timed,$(PYTHON) -m kobiasgen.liberty signoff/$*.toml --char build/char/$* --out build/lib && \
	  $(PYTHON) -m kobiasgen.verilog signoff/$*.toml --lib build/lib/$*_tt_zb.lib --out build/verilog,liberty $*)

models: $(addprefix models-,$(CONFIGS))

# one point of every committed Liberty file against a second simulation
crosscheck: $(addprefix extract-,$(CONFIGS))
	@$(call timed,$(PYTHON) -m kobiasgen.crosscheck $(addprefix signoff/,$(addsuffix .toml,$(CONFIGS))) && \
	  $(PYTHON) -m kobiasgen.ffcheck $(addprefix signoff/,$(addsuffix .toml,$(CONFIGS))) && \
	  $(PYTHON) -m kobiasgen.filtercheck $(addprefix signoff/,$(addsuffix .toml,$(CONFIGS))),crosscheck)

# each guard-gate filter's chain from the committed calibration table, simulated again
calibration: packages
	@$(call timed,$(PYTHON) -m kobiasgen.calibrate --check,calibration)

# kb_tspc_1's clock transition limit and coupling limit at every corner of each configuration
limits: $(addprefix extract-,$(CONFIGS))
	@$(call timed,$(PYTHON) -m kobiasgen.retention $(addprefix signoff/,$(addsuffix .toml,$(CONFIGS))) && \
	  $(PYTHON) -m kobiasgen.coupling $(addprefix signoff/,$(addsuffix .toml,$(CONFIGS))),limits)

# the characteriser's time steps against 1 ps steps
steps: extract-central
	@$(call timed,$(PYTHON) -m kobiasgen.stepcheck signoff/central.toml,steps)

rules: packages
	@$(call timed,$(PYTHON) -m kobiasgen.rules,rules)

# each isolated cell in a row closed by end-caps
isolation: build
	@$(call timed,$(PYTHON) -m kobiasgen.rows signoff/central.toml --out build/rows && \
	  for row in build/rows/*.gds; do $(PYTHON) checks/isolation.py $$row || exit 1; done,isolation)

# a placed and routed block of each configuration's row cells, for signoff's check routed;
# its bias stripes must leave the Metal3 tracks free and its QN nets stay under the sold coupling ratio
$(BLOCKS): block-%: build
	@$(call timed,$(PYTHON) block/netlist.py signoff/$*.toml --top $*_block --out build/block/$* $(BLOCK_CELLS) --seed $(BLOCK_SEED) && \
	  { BLOCK_DIR=build/block/$* NUM_CORES=$(NUM_CORES) BLOCK_UTILISATION=$(BLOCK_UTILISATION) openroad -exit -no_init block/flow.tcl \
	    > build/block/$*/flow.log 2>&1 || { tail -n 20 build/block/$*/flow.log; exit 1; }; } && \
	  grep '^block:' build/block/$*/flow.log && \
	  echo "block: router violations by iteration: $$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' build/block/$*/flow.log | tr '\n' ' ')" && \
	  $(PYTHON) block/stream.py signoff/$*.toml build/block/$*/$*_block.def && \
	  BLOCK_ODB=build/block/$*/$*_block.odb BLOCK_STRIPES=build/block/$*/stripes.txt \
	    openroad -exit -no_init block/stripes.tcl > build/block/$*/stripes.log 2>&1 && \
	  $(PYTHON) block/tracks.py signoff/$*.toml build/block/$*/stripes.txt && \
	  $(PYTHON) block/qn_coupling.py signoff/$*.toml build/block/$*/$*_block.v build/block/$*/$*_block.spef,block $*)

# one QN net of each routed block: OpenRCX's coupling against Magic's on the same routes
qn-extract: $(BLOCKS)
	@$(call timed,$(PYTHON) block/qn_extract.py signoff/central.toml build/block/central q0a --work build/qn_extract/central && \
	  $(PYTHON) block/qn_extract.py signoff/plain.toml build/block/plain q0a --work build/qn_extract/plain,qn extract)

# the isolated block's p-wells
isolation-block: block-central
	@$(call timed,$(PYTHON) checks/isolation.py build/block/central/central_block.gds,isolation block)

unit: packages
	@$(call timed,$(PYTHON) -m pytest -q tests --ignore=tests/extracted,unit)

# tests that simulate the extracted cells
voted-short: extract-central
	@$(call timed,$(PYTHON) -m pytest -q tests/extracted/test_voted_short.py,voted short)

# a register bit feeding the next on one clock from kb_inv_1, at ff_fb
register-race: $(addprefix extract-,$(CONFIGS))
	@$(call timed,$(PYTHON) -m pytest -q tests/extracted/test_register_race.py,register race)

$(addprefix signoff-,$(CONFIGS)): signoff-%: block-% models
	@$(call timed,signoff run signoff/$*.toml,signoff $*)

# one make run builds each prerequisite once; the configurations are signed off in order
test: build rules unit voted-short register-race calibration isolation isolation-block steps models crosscheck limits $(BLOCKS) qn-extract
	@$(foreach config,$(CONFIGS),($(call timed,signoff run signoff/$(config).toml,signoff $(config))) || exit 1;)

clean:
	rm -rf build
