# Pepper-trip build and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ

.PHONY: all test pytest signoff sim bench lock clean

all: test

# CI: unit tests, then every sign-off configuration, then the open items
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=$$?; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# whole monitor at one corner, all four channels
sim:
	$(SIGNOFF) sim signoff/pepper_trip.toml monitor --corner $(CORNER)

# one bench at one corner: make bench BENCH=latency CORNER=slow
bench:
	$(SIGNOFF) sim signoff/pepper_trip.toml $(BENCH) --corner $(CORNER)

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
