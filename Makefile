# dubalmix-frontend
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/dubalmix.toml
RECORDS := records/dubalmix_records.toml
CROSSINGS := records/dubalmix_crossings.toml
CROSSING_CORNERS := ff_hot_low,ss_cold_high,ss_bcs,ff_wcs
CORNERS := tt,ss_hot,ss_cold,ff_cold
BENCHES := gain p1db s11 stability noise detector hysteresis adapt two_tone
STRESS := signoff/dubalmix_stress.toml
JOBS ?= $(shell nproc)
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_CELLS := mixer_quad lna_core
comma := ,

.PHONY: all build devices typical corners gds layout model sweeps flow plots test unit signoff clean

all: build

# controller, compiled for d_cosim
build: build/agc_ctrl.vvp

build/agc_ctrl.vvp: rtl/agc_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# device figures at the four corners
devices: build gds
	@echo "make devices: the devices bench at the four corners, about 10 seconds"
	$(SIGNOFF) sim $(CONFIG) devices --corner $(CORNERS) -j $(JOBS) --out build/devices

# whole channel at typical: -50 dBm at 5.54 GHz against a 5.50 GHz LO
typical: build gds
	@echo "make typical: the gain bench at tt with the extracted core, about 3 to 4 minutes"
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --at edge=0 --samples 0 --out build/typical | tee build/typical.log
	@$(PYTHON) -m measure.summary build/typical.log cg_hg_db if_freq_mhz

# every bench at every corner, then the records that CI leaves out
corners: build gds
	@echo "make corners: every bench at four corners, then the records; about 17 CPU hours, 2 to 3 hours on 8 cores"
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/corners | tee build/corners.log
	$(SIGNOFF) sim $(STRESS) stress --corner ff_cold,ss_cold_high,ff_wcs -j $(JOBS) --out build/corners_stress | tee build/corners_stress.log
	$(SIGNOFF) sim $(RECORDS) detector hysteresis --corner $(CORNERS) --at edge=1,2 --samples 0 -j $(JOBS) --out build/records_edges | tee build/records_edges.log
	$(SIGNOFF) sim $(RECORDS) lna_band --corner $(CORNERS),ss_bcs -j $(JOBS) --out build/records_lna_band | tee build/records_lna_band.log
	$(SIGNOFF) sim $(RECORDS) code_edges --corner $(CORNERS),ss_bcs --samples 0 -j $(JOBS) --out build/records_code_edges | tee build/records_code_edges.log
	$(SIGNOFF) sim $(RECORDS) lo_level --corner $(CORNERS) --at lo_amp=0.1416,0.2,0.2825 --samples 0 -j $(JOBS) --out build/records_lo | tee build/records_lo.log
	$(SIGNOFF) sim $(RECORDS) hysteresis comparator_offset --corner tt --samples 30 -j $(JOBS) --out build/records_mismatch | tee build/records_mismatch.log
	$(SIGNOFF) sim $(RECORDS) rppd_noise --corner $(CORNERS) -j $(JOBS) --out build/records_rppd | tee build/records_rppd.log
	$(SIGNOFF) sim $(CROSSINGS) noise s11 stability gain detector --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out build/crossings | tee build/crossings.log

# drawn cells: GDS from the drawing scripts, then each cell's own sign-off
gds:
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		echo "$(KLAYOUT) -b -r layout/$$cell.py"; \
		KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -b -r layout/$$cell.py || exit 1; \
	done

layout: build gds
	@echo "make layout: sign-off of each drawn cell, then the whole channel at tt on the extracted core; about 4 minutes"
	@status=0; for cell in $(LAYOUT_CELLS); do \
		$(SIGNOFF) run signoff/$$cell.toml || status=1; \
	done; \
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --at edge=0 --samples 0 --out build/layout_channel | tee build/layout_channel.log || status=1; \
	$(SIGNOFF) sim $(CONFIG) noise s11 --corner tt -j 2 --out build/layout_channel_ac | tee build/layout_channel_ac.log || status=1; \
	exit $$status

# the model bench at the four corners, then its figures in a table
model: build gds
	@echo "make model: the model bench (block decks, cascade model, 100 ns channel transient) at $(CORNERS), 4 at once; about 3 minutes, 11 CPU minutes"
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) -j 4 --out build/model | tee build/model.log
	@$(PYTHON) -m model.table build/model $(subst $(comma), ,$(CORNERS))

# transistor two-tone and the model bench at typical, then the model's records from that run
sweeps: build gds
	@echo "make sweeps: the transistor two-tone and the model bench at tt, 2 at once, then the model's records in build/sweeps; about 4 minutes, 7 CPU minutes"
	$(SIGNOFF) sim $(CONFIG) two_tone model --corner tt -j 2 --out build/sweeps_runs | tee build/sweeps.log
	$(PYTHON) -m model.sweeps build/sweeps_runs/spec/model/tt/model.json build/sweeps

# controller through the stock ORFS flow on ihp-sg13g2, slow and fast corners
flow:
	@echo "make flow: sh flow/run_flow.sh, ORFS from the RTL to the routed controller on 2 cores, about 1 to 2 minutes"
	env -u SIGNOFF_DIR sh flow/run_flow.sh

# the datasheet's plots in doc/, from the benches' own output at typical
plots: build gds
	@echo "make plots: the s11, p1db, adapt and model benches at tt, 4 at once, then the plots in doc/; about 8 minutes, 17 CPU minutes"
	$(SIGNOFF) sim $(CONFIG) s11 p1db adapt model --corner tt -j 4 --out build/plots | tee build/plots.log
	$(PYTHON) -m measure.plots --s11 build/plots/spec/s11/tt --p1db build/plots/spec/p1db/tt \
		--adapt build/plots/spec/adapt/tt --model build/plots/spec/model/tt \
		--run "make plots at tt, commit $$(git rev-parse --short HEAD), extracted lna_core and mixer_quad"

# what CI runs
test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: build gds
	@echo "make signoff: signoff run on every configuration in signoff/; about 30 minutes on 8 cores"
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
