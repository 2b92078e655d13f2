PYTHON ?= python3
CONFIGS := central plain

# stage timer: prints the seconds a stage took
timed = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all build views unit rules test $(addprefix signoff-,$(CONFIGS)) clean

all: views

build:
	@$(call timed,$(PYTHON) -m kobiasgen.build --out build,build)

# committed views are refreshed only here, so signoff's rebuilt check compares them with a fresh build
views: build
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/

rules:
	@$(call timed,$(PYTHON) -m kobiasgen.rules,rules)

unit:
	@$(call timed,$(PYTHON) -m pytest -q tests,unit)

$(addprefix signoff-,$(CONFIGS)): signoff-%: build
	@$(call timed,signoff run signoff/$*.toml,signoff $*)

test: build rules unit
	@$(MAKE) --no-print-directory $(addprefix signoff-,$(CONFIGS))

clean:
	rm -rf build
