# dubalmix-frontend
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/dubalmix.toml
RECORDS := records/dubalmix_records.toml
CORNERS := tt,ss_hot,ss_cold,ff_cold
BENCHES := gain p1db s11 stability noise detector hysteresis adapt two_tone stress
JOBS ?= $(shell nproc)

.PHONY: all build devices typical corners layout model sweeps test unit signoff clean

all: build

# controller, compiled for d_cosim
build: build/agc_ctrl.vvp

build/agc_ctrl.vvp: rtl/agc_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# device figures at the four corners
devices:
	$(SIGNOFF) sim $(CONFIG) devices --corner $(CORNERS) -j $(JOBS) --out build/devices

# whole channel at typical: -50 dBm at 5.54 GHz against a 5.50 GHz LO
typical: build
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --out build/typical | tee build/typical.log
	@$(PYTHON) -m measure.summary build/typical.log cg_hg_db if_freq_mhz

# every bench at every corner, then the records that CI leaves out
corners: build
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNERS) -j $(JOBS) --out build/corners | tee build/corners.log
	$(SIGNOFF) sim $(RECORDS) detector_band_low detector_band_high --corner $(CORNERS) -j $(JOBS) --out build/records_edges | tee build/records_edges.log
	$(SIGNOFF) sim $(RECORDS) hysteresis --corner tt --samples 30 -j $(JOBS) --out build/records_mismatch | tee build/records_mismatch.log

layout model:
	@echo "make $@: not built yet; it stands in signoff/pending"
	@exit 1

# transistor two-tone at typical; the model's records are not built yet
sweeps: build
	$(SIGNOFF) sim $(CONFIG) two_tone --corner tt --out build/sweeps | tee build/sweeps.log
	@echo "make sweeps: the model's two-tone and dynamic-range records are not built yet; they stand in signoff/pending"

# what CI runs
test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: build
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
