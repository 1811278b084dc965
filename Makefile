# frost-drive: benches at typical, tests and sign-off

CONFIG := signoff/frost_drive.toml
BENCHES := loop step smallstep offset supply hold noise psrr stage3 operating
PYTHON ?= python3

.PHONY: all typical $(BENCHES) test pytest signoff clean

all: typical

typical: $(BENCHES)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build .pytest_cache
