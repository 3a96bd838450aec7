PYTHON ?= python3
CONFIG := signoff/adpll.toml
CORNER ?= tt

.PHONY: all deps loop test pytest signoff lock tables synth-check dco tdc settle model \
        tdc-t200 vernier loop-t200 presets-check counter-check outbuf-check clean

all: loop

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# main job: the closed loop at the typical corner
loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

# pytest runs beside the sign-off, each target's output printed whole when it ends
test: deps
	$(MAKE) --no-print-directory --output-sync=target -j2 pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# single benches while designing
dco tdc settle model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# sizing tables
tables:
	$(PYTHON) benches/tables.py

# logic
synth-check:
	mkdir -p build
	yosys -q -p "read_slang --top adpll_core rtl/*.sv; synth -flatten -top adpll_core; tee -o build/synth-check.txt stat; tee -q -o build/synth-path.txt ltp -noff"
	tail -n 40 build/synth-check.txt
	grep "Longest topological path" build/synth-path.txt
	sed -n '/Longest topological path/{n;p}' build/synth-path.txt
	tail -n 2 build/synth-path.txt

# recorded runs outside CI
tdc-t200:
	KV_CORNER=$(CORNER) $(PYTHON) benches/tdc.py --step 200

# the loop deck at 200 points a DCO cycle, against the bench's 50
loop-t200:
	KV_CORNER=$(CORNER) $(PYTHON) benches/loop.py --points 200

# fine gain of the closed-loop presets against the dco bench's own, at the step of the loop presets' band ends
presets-check:
	KV_CORNER=$(CORNER) $(PYTHON) benches/closedloop.py --points 120

# the Vernier pair alone
vernier:
	KV_CORNER=$(CORNER) $(PYTHON) benches/vernier.py

counter-check:
	KV_CORNER=$(CORNER) $(PYTHON) benches/counter.py

outbuf-check:
	$(PYTHON) benches/outbuf_check.py

clean:
	rm -rf build
