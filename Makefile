PYTHON ?= python3
TABLES := build/tables

.PHONY: all tables layout test signoff mix25 mix5 crossed clean

all: tables layout

tables: $(TABLES)/mix25.table $(TABLES)/mix13.table $(TABLES)/startup.table $(TABLES)/mix5.table

$(TABLES)/mix25.table: mixdac/sequence.py
	@mkdir -p $(TABLES)
	$(PYTHON) -m mixdac.sequence --ftw 8192 --cycles 920 --first-edge 0 --out $@

$(TABLES)/mix13.table: mixdac/sequence.py
	@mkdir -p $(TABLES)
	$(PYTHON) -m mixdac.sequence --ftw 4443 --cycles 520 --first-edge 0 --out $@

$(TABLES)/mix5.table: mixdac/sequence.py
	@mkdir -p $(TABLES)
	$(PYTHON) -m mixdac.sequence --ftw 1638 --cycles 920 --first-edge 0 --out $@

# reset held for the first microsecond
$(TABLES)/startup.table: mixdac/sequence.py
	@mkdir -p $(TABLES)
	$(PYTHON) -m mixdac.sequence --ftw 8192 --cycles 600 --reset-cycles 200 --first-edge 0 --out $@

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	@mkdir -p build/layout
	$(PYTHON) layout/core.py $@

test: tables layout
	$(PYTHON) -m pytest -q
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

signoff: tables
	signoff run signoff/channel.toml

mix25: tables
	signoff sim signoff/channel.toml mix25 --corner tt --samples 0

# three tones at a 5 mhz lo, the low end of the band, at the fast cold corner
mix5: tables
	mkdir -p runs
	signoff sim signoff/channel.toml mix5 --corner ff_cold | tee runs/mix5_ff_cold.txt

# block benches at the crossed corners, and one mixing run at the crossing
# with the least gain; run by hand, outside CI
crossed: tables layout
	mkdir -p runs
	signoff run benches/crossed.toml -v | tee runs/crossed.txt

clean:
	rm -rf build
