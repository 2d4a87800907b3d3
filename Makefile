# ----------------------------------------------------------------------------
# Makefile   Gleqa benches, tests and sign-off
# ----------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/gleqa.toml

.PHONY: test pytest signoff tran trim crossings plots clean

# unit tests, then every configuration in signoff/
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/dev_*) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# main job: four symbols at 28 Msym/s in each band, typical corner
tran:
	$(SIGNOFF) sim $(CONFIG) tran --corner tt --samples 0

trim:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0

clean:
	rm -rf build .pytest_cache
