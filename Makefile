# Ensora: `make lib` characterizes the six cells at the lowest corner into build/;
# `make test` runs the unit tests. Both install what is missing first.
PYTHON ?= python3
OUT ?= build
JOBS ?=
STAMP := build/.installed

.PHONY: install lib test check refs bench release clean

$(STAMP): pyproject.toml requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(PYTHON) -m pip install --quiet --no-deps -e .
	@mkdir -p build && touch $(STAMP)

install: $(STAMP)

lib: $(STAMP)
	$(PYTHON) -m ensora corner
	$(PYTHON) -m ensora characterize --out $(OUT) $(if $(JOBS),--jobs $(JOBS))

test: $(STAMP)
	$(PYTHON) -m pytest -q -rs

# The landing check (CI runs it after the tests): sample, tools, bounds, planted faults.
check: $(STAMP)
	$(PYTHON) -m ensora check --out $(OUT)/check $(if $(JOBS),--jobs $(JOBS))

# Copies the reference documents (with their INDEX.md) into docs/references/, by command.
refs:
	mkdir -p docs/references
	cp -f ../shared/seeds/*.txt ../shared/seeds/INDEX.md ../shared/seeds/make_index.sh docs/references/

# Version bump and git tag; refused while UNMET.md lists a figure (it says which rows).
PART ?= minor
release: $(STAMP)
	$(PYTHON) -m ensora release --part $(PART)

bench: $(STAMP)
	$(PYTHON) bench/bench_batching.py

clean:
	rm -rf build .pytest_cache
