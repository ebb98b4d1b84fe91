SHELL = /bin/bash
VENV = .venv
STAMP = $(VENV)/.requirements
UV ?= uv

export UV_PYTHON_DOWNLOADS = never

# python 3.12
# a pyenv shim named python3.12 can exist and still fail to run, so run the
# candidate and take the interpreter it reports.
PYTHON = $(shell python3.12 -c 'import sys; print(sys.executable)' 2>/dev/null || { \
	version=$$(pyenv versions --bare 2>/dev/null | grep -E '^3\.12\.[0-9]+$$' | sort -V | tail -n 1); \
	test -n "$$version" && echo "$$(pyenv root)/versions/$$version/bin/python3.12"; })

.PHONY: all venv layout extract characterise views test clean

# every view, in the order written
all: layout extract characterise

# the characteriser reads what the extraction writes, and each tool spreads its own work over the cores,
# so make runs one target at a time even under -j
.NOTPARALLEL:

venv: $(STAMP)

$(STAMP): requirements.txt
	@test -n "$(PYTHON)" || { echo "no Python 3.12 found, give one with make PYTHON=/path/to/python3.12" >&2; exit 1; }
	$(UV) venv --clear -p "$(PYTHON)" $(VENV)
	$(UV) pip install -p $(VENV)/bin/python -r requirements.txt
	$(UV) pip install -p $(VENV)/bin/python --no-deps ihp-gdsfactory==2.0.1
	touch $@

# gds, lef and the columns' netlists
layout: $(STAMP)
	$(VENV)/bin/python -m layout build

# the netlists that the characteriser reads
extract:
	signoff extract signoff/ppl_sg13g2.toml CP3L_X1 CSP3L_X1 CSP3L_PG_X1 CSP3L_B4_X1

# liberty at tt and ss and the verilog models
characterise: $(STAMP)
	$(VENV)/bin/python -m characterise build

views:
	mkdir -p lef lib/tt lib/ss verilog
	cp build/lef/*.lef lef/
	cp build/lib/tt/*.lib lib/tt/
	cp build/lib/ss/*.lib lib/ss/
	cp build/lib/tt/*.sp lib/tt/
	cp build/lib/ss/*.sp lib/ss/
	cp build/verilog/*.v verilog/

# each step prints its time, and the sign-off's verdict stays its own last line
test: $(STAMP)
	@start=$$(date +%s); $(VENV)/bin/python -m pytest -q tests; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status
	@mkdir -p build; start=$$(date +%s); signoff run signoff/ppl_sg13g2.toml 2>&1 | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; echo "stage signoff: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
