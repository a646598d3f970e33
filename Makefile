PYTHON ?= python3
TABLES := build/tables
CORES ?= 4

# numpy's blas on one thread, as every simulator runs
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all tables rtl layout extracted picture test signoff mix25 mix5 crossed stagger tone-level retune accuracy spurs leakage iref-late model-hr25 band-edge sequencer flow lo-sweep plots clean

all: tables rtl layout extracted

tables: $(TABLES)/mix25.table $(TABLES)/mix25_stagger.table

$(TABLES)/mix25.table: mixdac/sequence.py
	@mkdir -p $(TABLES)
	$(PYTHON) -m mixdac.sequence --ftw 8192 --cycles 1720 --first-edge 0 --out $@

# code lines spread over 1 ns, sign last, rising changes a further 150 ps late
$(TABLES)/mix25_stagger.table: mixdac/sequence.py
	@mkdir -p $(TABLES)
	$(PYTHON) -m mixdac.sequence --ftw 8192 --cycles 1720 --first-edge 0 --stagger-ps 1000 --skew-ps 150 --out $@

# the sequencer as the channel benches run it through d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	@mkdir -p build/layout
	$(PYTHON) layout/core.py $@

# magic's extraction of the core, with each device's fingers put back together
extracted: build/extracted/core_fingers.spice

build/extracted/core_fingers.spice: build/layout/core.gds layout/fingers.py circuits/core.spice circuits/slice.spice circuits/driver.spice circuits/commutator.spice
	signoff extract signoff/core.toml core -D fingers=
	$(PYTHON) layout/fingers.py build/extracted/core.spice $@

# the committed picture of the core
picture: build/layout/core.gds layout/picture.py
	$(PYTHON) layout/picture.py build/layout/core.gds doc/core_layout.png

test: tables rtl layout extracted
	$(PYTHON) -m pytest -q
	@rm -f build/cpu.txt
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) /usr/bin/time -a -o build/cpu.txt -f "$$config %U %S" signoff run $$config || exit 1;; esac; done
	@awk '{ minutes = ($$2 + $$3) / 60; total += minutes; printf "cpu minutes, signoff run %s: %.1f\n", $$1, minutes } END { printf "cpu minutes, all signoff runs: %.1f\n", total }' build/cpu.txt

# the lo_sweep curve at tt, recorded for the datasheet
lo-sweep: tables rtl layout extracted
	mkdir -p runs
	signoff sim signoff/channel.toml lo_sweep --corner tt | tee runs/lo_sweep_tt.txt
	cp build/signoff/channel.sim.lo_sweep/spec/lo_sweep/tt/lo_sweep.csv runs/lo_sweep_tt.csv

# the datasheet's curves, from a whole signoff run of the channel and the recorded sweep
plots:
	$(PYTHON) -m mixdac.plots --values build/signoff/channel/spec/values.csv --sweep runs/lo_sweep_tt.csv \
	  --record build/signoff/channel/spec/mix25/tt/record.txt --out doc

# the sequencer's testbench and reset test in Icarus
sequencer:
	$(PYTHON) -m mixdac.logic

# the sequencer through the stock OpenROAD flow, timed at three corners
flow:
	bash flow/run.sh

signoff: tables rtl layout extracted
	signoff run signoff/channel.toml

mix25: tables rtl layout extracted
	signoff sim signoff/channel.toml mix25 --corner tt --samples 0

# three tones at a 5 mhz lo, the low end of the band, at the fast cold corner
mix5: tables rtl layout extracted
	mkdir -p runs
	signoff sim signoff/channel.toml mix5 --corner ff_cold | tee runs/mix5_ff_cold.txt

# block benches at the crossed corners, and one mixing run at the crossing
# with the least gain; run outside CI and recorded, failures included
CROSSED := sf fs ff_hot_low ss_cold_rc_low ff_cold_rc_high
crossed: tables rtl layout extracted
	mkdir -p runs
	( for bench in stability driver_timing core; do for corner in $(CROSSED); do \
	    signoff sim benches/extra.toml $$bench --corner $$corner; done; done; \
	  signoff sim benches/extra.toml mix13 --corner ss_cold_rc_low ) 2>&1 | tee runs/crossed.txt

# mix25 variants of the design review's stagger and tone-level cases; the
# stagger case, whose bar is under the solver's error at CI's tolerance, also
# runs at reltol 2.5e-4 beside mix25 at that tolerance
stagger: tables rtl layout extracted build/variants/mix25_stagger_reltol_2.5e-4.sp build/variants/mix25_reltol_2.5e-4.sp
	mkdir -p runs
	signoff sim benches/extra.toml mix25_stagger mix25_stagger_reltol_2p5e-4 mix25_reltol_2p5e-4 --corner tt -j 3 2>&1 | tee runs/mix25_stagger_tt.txt

build/variants/mix25_stagger_reltol_2.5e-4.sp: benches/mix25_stagger.sp
	@mkdir -p build/variants
	sed -e '$(RELATIVE)' -e '$(call OPTION,reltol=2.5e-4)' $< > $@

tone-level: tables rtl layout extracted
	mkdir -p runs
	for corner in tt ss_hot; do signoff sim benches/extra.toml mix25_tone20 --corner $$corner 2>&1 | tee runs/mix25_tone20_$$corner.txt; done

# the 13.56 mhz channel after a retune from 25 mhz without reset, against mix13
retune: tables rtl layout extracted
	mkdir -p runs
	for bench in mix13_retune mix13; do signoff sim benches/extra.toml $$bench --corner tt 2>&1; done | tee runs/mix13_retune_tt.txt

# mix25 with one line changed: a tighter solver option after the supply line,
# or one harmonic tone inverted through its sin phase
RELTOL := reltol_5e-4 reltol_2.5e-4 reltol_1.25e-4
XTRTOL := xtrtol_3.5
TIGHTER := $(RELTOL) $(XTRTOL)
INVERTED := invert3 invert5 reltol_2.5e-4_invert3 reltol_2.5e-4_invert5
VARIANTS := $(TIGHTER:%=build/variants/mix25_%.sp) $(INVERTED:%=build/variants/mix25_%.sp)

RELATIVE := s|^\.include \([a-z_]*\.spice\)|.include ../../benches/\1|
OPTION = s|^\(\.param vdd=.*\)|\1\n.option $(1)|

build/variants/mix25_invert%.sp: benches/mix25.sp
	@mkdir -p build/variants
	sed -e '$(RELATIVE)' -e 's|^\(vtone$* .*sin([^)]*\))|\1 0 0 180)|' $< > $@

# the inversions again at a tolerance whose own error is under 0.1 dB
build/variants/mix25_reltol_2.5e-4_invert%.sp: build/variants/mix25_invert%.sp
	sed -e '$(call OPTION,reltol=2.5e-4)' $< > $@

# xtrtol is read from the fixture's own option line, so that variant takes a
# copy of the fixture; a later option line in the deck does not override it
$(XTRTOL:%=build/variants/fixture_%.spice): build/variants/fixture_%.spice: benches/fixture.spice
	@mkdir -p build/variants
	sed -e 's|\.\./circuits/|../../circuits/|' -e 's|xtrtol=7 |$(subst _,=,$*) |' $< > $@

$(XTRTOL:%=build/variants/mix25_%.sp): build/variants/mix25_%.sp: benches/mix25.sp build/variants/fixture_%.spice
	sed -e '$(RELATIVE)' -e 's|\.\./\.\./benches/fixture\.spice|fixture_$*.spice|' $< > $@

$(RELTOL:%=build/variants/mix25_%.sp): build/variants/mix25_%.sp: benches/mix25.sp
	@mkdir -p build/variants
	sed -e '$(RELATIVE)' -e '$(call OPTION,$(subst _,=,$*))' $< > $@

# mix25 at tt and ss_hot under tighter tolerances and with each harmonic tone
# inverted in turn, against mix25 as CI runs it
ACCURACY := mix25 $(subst .,p,$(TIGHTER:%=mix25_%)) $(subst .,p,$(INVERTED:%=mix25_%))
accuracy: tables rtl layout extracted $(VARIANTS)
	mkdir -p runs
	signoff sim benches/accuracy.toml $(ACCURACY) --corner tt,ss_hot -j $(CORES) --out build/signoff/accuracy
	bash -o pipefail -c '( $(PYTHON) -m mixdac.accuracy convergence build/signoff/accuracy && \
	  $(PYTHON) -m mixdac.accuracy inversion build/signoff/accuracy && \
	  $(PYTHON) -m mixdac.accuracy inversion build/signoff/accuracy --base mix25_reltol_2p5e-4 ) | tee runs/accuracy.txt'

# the sequence's largest close-in spurs over the lo_sweep words, for the datasheet
spurs:
	$(PYTHON) -c "from mixdac.model.__main__ import SWEEP_WORDS; print(*SWEEP_WORDS)" | xargs $(PYTHON) -m mixdac.floor > runs/spurs.md

# lo leakage at the rf pin with no signal, at the words of the 6.78 and 13.56 mhz
# channels and of 25 mhz; every bench runs, and a failed one fails the target
leakage: tables rtl layout extracted
	mkdir -p runs
	bash -o pipefail -c '(status=0; for bench in leakage_6m78 leakage_13m56 leakage_25m; do \
	  signoff sim benches/extra.toml $$bench --corner tt 2>&1 || status=1; done; exit $$status) | tee runs/leakage_tt.txt'

# the model's gain and rejection against mix25 at the specification's corners
model-hr25: tables rtl layout extracted
	mkdir -p runs
	bash -o pipefail -c 'signoff sim benches/extra.toml mix25_model --corner tt,ss_cold,ss_hot,ff_cold -j $(CORES) \
	  --out build/signoff/model_hr25 2>&1 | tee runs/model_hr25.txt'

# the band edge: the baseband stage's common-mode input impedance at 5 mhz and
# noise gain against added c_bb, and the model's rejection at a 5 mhz lo against
# c_bb and the slices' output conductance
band-edge: tables rtl layout extracted
	mkdir -p runs
	bash -o pipefail -c '(signoff sim benches/extra.toml band_edge --corner ff_cold,tt -j 2 && \
	  signoff sim benches/extra.toml band_edge_model --corner ff_cold) 2>&1 | tee runs/band_edge.txt'

# start-up with iref arriving 2 us after the supply ramp, at the slow and fast cold corners
iref-late: tables rtl layout extracted
	mkdir -p runs
	bash -o pipefail -c '(status=0; for corner in ss_cold ff_cold; do \
	  signoff sim benches/extra.toml startup_iref_late --corner $$corner 2>&1 || status=1; done; exit $$status) | tee runs/startup_iref_late.txt'

clean:
	rm -rf build
