# cupll build and runs

CORNER ?= tt_0v70_25c
CONFIG := signoff/cupll.toml
PYTHON ?= python3

.PHONY: all model lint test lock lock-full lock-plot phase-noise-plot ring divider loop loop-n vtoi_noise mux startup model-bench isf logic pair-tail signoff pending clean

all: model

# Verilog-A oscillator of the behavioural loop
model: build/model/vco.osdi build/model/vco_bands.osdi

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf $< -o $@

build/model/vco_bands.osdi: model/vco_bands.va
	mkdir -p build/model
	openvaf $< -o $@

# controller RTL, read as synthesisable by Yosys and checked by Verilator
RTL := $(sort $(wildcard rtl/*.sv))

lint:
	verilator --lint-only -Wall --top-module cupll_ctrl $(RTL)
	yosys -q -e '.*' -p "read_slang $(RTL) --top cupll_ctrl; hierarchy -check -top cupll_ctrl; synth -top cupll_ctrl; check -assert"

# unit tests and block testbenches
test: model lint
	$(PYTHON) -m pytest -q -n auto tests

# typical closed loop, two-run form
lock:
	signoff sim $(CONFIG) loop --corner tt_0v70_25c

# lock transient of the last typical settling run
LOCK_RUN ?= build/signoff/cupll.sim.loop/spec/loop/tt_0v70_25c

lock-plot:
	$(PYTHON) -m cupll.pll plot $(LOCK_RUN) doc/img/lock_tt.png --corner tt_0v70_25c

# phase noise estimate of the last typical model bench run
MODEL_RUN ?= build/signoff/cupll.sim.model/spec/model/tt_0v70_25c

phase-noise-plot:
	$(PYTHON) -m cupll.jitter_budget plot $(MODEL_RUN) doc/img/phase_noise_tt.png

# typical closed loop, 1 us on transistors
lock-full:
	signoff sim $(CONFIG) loop_full --corner tt_0v70_25c

ring divider loop vtoi_noise mux startup:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# model bench, named apart from the oscillator build
model-bench:
	signoff sim $(CONFIG) model --corner $(CORNER)

# ring ISF at both kick sizes
# The netlists come from a model bench run at tt, and band 1 at 0.29127 V is its N = 15 lock point.
ISF_RUN ?= build/signoff/cupll.sim.model/spec/model/tt_0v70_25c
ISF_BAND ?= 1
ISF_VTUNE ?= 0.29127

isf:
	SIGNOFF_HEADER=$(abspath $(ISF_RUN))/header.spice SIGNOFF_NETLIST=$(abspath $(ISF_RUN))/cells.spice \
		nice -n 19 $(PYTHON) -m cupll.isf build/isf --band $(ISF_BAND) --vtune $(ISF_VTUNE) --linearity

# controller in the behavioural loop, no corner
logic:
	signoff sim $(CONFIG) logic

# loop bench at another division ratio, for example make loop-n DIVIDE=8
DIVIDE ?= 15

loop-n:
	signoff sim $(CONFIG) loop --corner $(CORNER) --at divide=$(DIVIDE)

# pair-to-tail strength sweep at typical, the model bench with the jitter estimate at each ratio
pair-tail:
	$(PYTHON) -m cupll.pair_tail

pending:
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
