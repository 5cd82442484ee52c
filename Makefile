# cupll build and runs

CORNER ?= tt_0v70_25c
CONFIG := signoff/cupll.toml
PYTHON ?= python3

.PHONY: all model test lock ring divider loop vtoi_noise signoff pending clean

all: model

# Verilog-A oscillator of the behavioural loop
model: build/model/vco.osdi

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf $< -o $@

# unit tests and block testbenches
test: model
	$(PYTHON) -m pytest -q -n auto tests

# typical closed loop on transistors
lock:
	signoff sim $(CONFIG) loop --corner tt_0v70_25c

ring divider loop vtoi_noise:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

pending:
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
