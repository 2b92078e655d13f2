PYTHON ?= python3
CONFIGS := central plain

# stage timer: prints the seconds a stage took
timed = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all build views unit rules isolation test $(addprefix signoff-,$(CONFIGS)) clean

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

unit:
	@$(call timed,$(PYTHON) -m pytest -q tests,unit)

$(addprefix signoff-,$(CONFIGS)): signoff-%: build
	@$(call timed,signoff run signoff/$*.toml,signoff $*)

test: build rules unit isolation
	@$(MAKE) --no-print-directory $(addprefix signoff-,$(CONFIGS))

clean:
	rm -rf build
