PYTHON ?= python3
DESIGNS = primitives uwb_tx ring_osc

.PHONY: all test pytest rules signoff clean

all:
	$(PYTHON) -m khoril.build

test: all pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q

rules:
	$(PYTHON) -m khoril.rules

# every design is run, and the target fails afterwards if any run failed
signoff:
	@status=0; for design in $(DESIGNS); do \
		start=$$(date +%s); \
		signoff run signoff/$$design.toml || status=1; \
		echo "signoff: $$design took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

clean:
	rm -rf build
