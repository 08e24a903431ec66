# saaflowheater

CONFIG := signoff/saaflowheater.toml
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

BLOCK_BENCHES := tlmult_mult tlmult_loops tlmult_op ccii_xerr ccii_loop vtoi_err vtoi_block_loop wilson_gain wilson_start rtrim_law bias_rails

.PHONY: setup table test pytest signoff blocks clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# Power-by-load table at 1 mW and 50 uW, typical corner
table: setup
	signoff sim $(CONFIG) power --corner tt

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Every configuration, whole; only SIGNOFF PASS is signed off
signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config; done

# Block benches at typical, printed into doc/records
blocks:
	@mkdir -p doc/records
	@set -e; for bench in $(BLOCK_BENCHES); do \
	  echo "block bench $$bench"; \
	  signoff sim $(CONFIG) $$bench --corner tt > doc/records/$$bench.tt.txt 2>&1 || echo "$$bench failed"; \
	  grep -E '^[a-z_0-9]+ *= ' doc/records/$$bench.tt.txt || true; done

clean:
	rm -rf build
