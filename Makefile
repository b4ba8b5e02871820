# track_hold: build, typical run, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/track_hold.toml
TT_BENCHES := function supply settling loop noise wakeup startup

.PHONY: all build typical test pytest signoff pending sizing switches headroom clean

all: typical

include mk/logic.mk

build: sequencer

# whole macro at the typical corner, one bench at a time
typical: build
	@for bench in $(TT_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: pytest check-sequencer signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff: build
	signoff lock
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

sizing:
	$(PYTHON) -m walltrack.sizing

# switch on-resistance across each window at the cold slow corner
switches:
	signoff sim $(CONFIG) switches --corner ss_cold

clean:
	rm -rf build

# output devices at both window edges, hot corners
headroom:
	signoff sim $(CONFIG) headroom --corner ss_hot
	signoff sim $(CONFIG) headroom --corner ff_hot
