# Logara's make targets. `make loop CORNER=tt` runs the transistor loop through signoff's
# bench runner; `make test` runs the unit tests and the whole sign-off run.
CORNER ?= tt
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/logara.toml

.PHONY: timing setup loop loop-bench model blocks block-benches logic test pytest signoff model budget layout sweeps datasheet plots

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The whole transistor loop, 100 reference cycles (LOGARA_LOOP_FULL=1); the sign-off run's loop
# bench makes its settling and ten-cycle transistor runs instead.
loop: setup
	LOGARA_LOOP_FULL=1 signoff sim $(CONFIG) loop --corner $(CORNER) -j 1

# The block rows' bench (every corner and sample of the sign-off run), and one bench a block.
blocks: setup
	signoff sim $(CONFIG) blocks --corner $(CORNER)

block-benches: setup
	signoff sim $(CONFIG) dco dtc dtc_detail mmd bbpd outbuf --corner $(CORNER)

logic: setup
	signoff sim $(CONFIG) logic --corner tt

# Logic synthesis and setup timing at both slow Liberty files (not part of the sign-off run).
timing:
	$(PYTHON) -m logara.timing

pytest: setup
	$(PYTHON) -m pytest -q

signoff: setup
	signoff run $(CONFIG) -j $(JOBS)

test: pytest signoff

# Plots from the last `make blocks`, `make loop-bench` and `make model` at tt (doc/plots/).
SIM := build/signoff/logara.sim
plots: setup
	$(PYTHON) -m logara.plots tuning $(SIM).blocks/spec/blocks/tt/blocks_data.json
	$(PYTHON) -m logara.plots lock $(SIM).loop/spec/loop/tt "Loop bench at 468.75 MHz, tt"
	$(PYTHON) -m logara.plots step $(SIM).loop/spec/loop/tt "Phase step at gear 3, tt"
	$(PYTHON) -m logara.plots reset $(SIM).model/spec/model/tt "Lock from reset (model), tt"

# The loop bench as the sign-off run makes it (settling and transistor runs), at one corner.
loop-bench: setup
	signoff sim $(CONFIG) loop --corner $(CORNER) -j 2

# The behavioural model fitted to the blocks at one corner, lock from reset and the spur.
model: setup
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1

# Targets of the specification not built yet; each has its row in signoff/pending.
budget layout sweeps datasheet:
	@echo "make $@: not built yet (listed in signoff/pending under key '$@')" >&2; exit 1
