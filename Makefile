PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
JOBS ?= 2
CONFIG := signoff/rajramp_column.toml
CORNER ?= tt
STIMULI := $(foreach bench,function convert wake supply agreement agreement12 segment12_1 segment12_2 lock12_1 \
	lock12_2,build/stimulus/$(bench).spice)

.PHONY: all test convert crossings mismatch layout plots flow clean top histogram offset

all: build/column_ctrl.vvp $(STIMULI) layout

build/column_ctrl.vvp: rtl/column_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/stimulus/%.spice: benches/stimulus.py
	$(PYTHON) benches/stimulus.py $* $@

# The drawn core, from klayout.db.
layout: build/layout/rampnet.gds build/layout/cmp.gds

build/layout/rampnet.gds build/layout/cmp.gds &: layout/core.py
	$(PYTHON_EXE) layout/core.py

# Pictures in doc/, committed with their scripts. doc/plots.py also reads the model bench's run
# folders of the last signoff run, and fails while they are missing.
plots: doc/rampnet.png doc/cmp.png build/waveform/spec/waveform/tt/waveform.txt
	$(PYTHON_EXE) doc/plots.py

doc/rampnet.png doc/cmp.png: doc/%.png: layout/plot.py build/layout/%.gds
	$(PYTHON_EXE) layout/plot.py $*

# One conversion at tt on the extracted core, outside CI, for doc/conversion.png.
build/waveform/spec/waveform/tt/waveform.txt: benches/waveform.sp build/stimulus/waveform.spice build/column_ctrl.vvp \
		build/layout/rampnet.gds build/layout/cmp.gds $(wildcard spice/*.spice)
	signoff sim crossings/waveform.toml waveform --corner tt --out build/waveform

# The eight DC inputs with the dark and full-scale points, converted at one corner.
convert: all
	signoff sim $(CONFIG) convert --corner $(CORNER)
	@cat build/signoff/rajramp_column.sim.convert/spec/convert/$(CORNER)/conversions.txt

# Outside CI: the shortest bench of each block at the six corner crossings, and the convert bench
# with five fixed mismatch seeds at tt. JOBS sets how many ngspice runs go at once.
crossings: all
	signoff run crossings/crossings.toml -j $(JOBS) --out build/crossings || status=$$?; \
	cat build/crossings/spec/values.csv; exit $${status:-0}

mismatch: all
	signoff sim crossings/mismatch.toml convert --corner tt -j $(JOBS) --out build/mismatch || status=$$?; \
	grep -H "^code_error_lsb" build/mismatch/spec/convert/tt_sample_*/post.log; exit $${status:-0}

# The stock OpenROAD flow on column_ctrl, in build/flow.
flow:
	$(PYTHON) flow/flow.py

# Every configuration in signoff/: the drawn cells first, then the column.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# pytest runs beside the sign-off runs, on one core, and its log follows theirs.
test: all
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG); do \
		signoff run $$config || { status=1; break; }; \
	done; \
	wait $$tests || status=1; \
	echo "pytest:"; cat build/pytest.log; exit $${status:-0}

clean:
	rm -rf build

# Outside CI: x = 506 to 511.75 in quarter-LSB steps on the transistors, in three runs with their
# own dark and full-scale points, then the model at the same inputs. Each bench takes three ngspice
# processes at a corner, so the corners go one at a time.
top: all $(foreach group,1 2 3,build/stimulus/top$(group).spice)
	signoff sim crossings/top.toml top top_model --corner tt,ss_cold,ff_hot -j 1 --out build/top || status=$$?; \
	for corner in tt ss_cold ff_hot; do \
		echo "$$corner, transistors"; cat build/top/spec/top/$$corner/command.log; \
		echo "$$corner, model"; cat build/top/spec/top_model/$$corner/command.log; \
	done; exit $${status:-0}

# Outside CI: a sine-wave code-density record of 65,536 conversions in the model at ss_cold and
# ff_hot, on the parameters of the model bench at each corner, beside the bench's ramp sweeps. Each
# step runs three simulator processes at most, so the corners go one at a time. A missed model row
# fails signoff sim but leaves the bench's files, so the records still run and the status is kept.
HISTOGRAM_CORNERS := ss_cold ff_hot

histogram: layout
	for corner in $(HISTOGRAM_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out build/histogram/$$corner || status=$$?; \
	done; \
	$(PYTHON) benches/histogram.py --out build/histogram/records \
		$(foreach corner,$(HISTOGRAM_CORNERS),build/histogram/$(corner)/spec/model/$(corner)) || exit $$?; \
	exit $${status:-0}

# Outside CI: the CMP1-CMP2 offset difference with 40 fixed seeds at each corner, for the true sigma
# behind the 20-seed offset_budget row.
offset: layout
	signoff sim crossings/offset.toml offset --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/offset || status=$$?; \
	for corner in tt ss_cold ff_hot; do \
		printf '%s ' $$corner; grep -h "^diff_mv" build/offset/spec/offset/$${corner}_sample_*/run.log | \
			awk '{ s += $$3; q += $$3 * $$3; n++ } END { m = s / n; printf "n = %d, mean %.4f mV, sigma %.4f mV\n", n, m, sqrt((q - n * m * m) / (n - 1)) }'; \
	done; exit $${status:-0}
