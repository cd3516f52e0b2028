#-------------------------------------------------------------------------------------------
# Makefile                  IBACS build, record and sign-off targets
#-------------------------------------------------------------------------------------------
# Tools expected on PATH: ngspice (with vlnggen), verilator, yosys (read_slang built in),
# python3, signoff. The kit is taken from $(PDK_ROOT).

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB_TYP  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SC_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

LOGIC     := build/logic
RTL       := rtl/ibacs_phase.sv
RTL_COSIM := rtl/ibacs_phase_cosim.sv

.PHONY: setup logic layout plots datasheet-plots clean record test unit signoff crossed trim-seeds
.PHONY: model-linearity model-spectrum model-trim

#---- Python packages ----------------------------------------------------------------------
# The measurement code and its tests import these; both README commands install them first.
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

#---- phase logic --------------------------------------------------------------------------
logic: $(LOGIC)/ibacs_phase.so $(LOGIC)/ibacs_phase_gates.v $(LOGIC)/ibacs_phase_gates.sp

# d_cosim library. vlnggen names its output after the first *.v argument; with
# SystemVerilog sources only it writes ".so" in the working directory, so it
# runs in a fresh directory and the result is renamed. vlnggen exits 0 even
# when Verilator fails, so the library's presence is the test of success.
# -Wall: every Verilator lint warning stops the build.
$(LOGIC)/ibacs_phase.so: $(RTL) $(RTL_COSIM)
	rm -rf $(LOGIC)/vlnggen $@
	mkdir -p $(LOGIC)/vlnggen
	cd $(LOGIC)/vlnggen && ngspice vlnggen -- -Wall --top-module ibacs_phase_cosim \
	  $(abspath $(RTL)) $(abspath $(RTL_COSIM)) > ../vlnggen.log 2>&1 ; \
	  test -f .so || { tail -n 30 ../vlnggen.log; echo "vlnggen failed, see $(LOGIC)/vlnggen.log"; exit 1; }
	mv $(LOGIC)/vlnggen/.so $@
	@echo "built $@"

# Gate netlist on sg13g2_stdcell, typical Liberty. No setundef: an undriven
# net must fail `check -assert`, not become a silent zero.
$(LOGIC)/ibacs_phase_gates.v: $(RTL)
	mkdir -p $(LOGIC)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/yosys.log -p " \
	  read_liberty -lib $(LIB_TYP); \
	  read_slang $(RTL) --top ibacs_phase; \
	  synth -top ibacs_phase -flatten; \
	  dfflibmap -liberty $(LIB_TYP); \
	  abc -liberty $(LIB_TYP); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean; \
	  check -assert; \
	  tee -q -o $(LOGIC)/ibacs_phase_gates.stat stat -liberty $(LIB_TYP); \
	  write_verilog -noattr -noexpr $@"
	@sed -n '/cells$$/,/^$$/p' $(LOGIC)/ibacs_phase_gates.stat

# SPICE subcircuit of kit cells, same name and pins as cells/ibacs_phase_cosim.sp.
$(LOGIC)/ibacs_phase_gates.sp: $(LOGIC)/ibacs_phase_gates.v tools/vlog2spice.py
	python3 tools/vlog2spice.py --netlist $< --top ibacs_phase \
	  --spice $(SC_SPICE) --liberty $(LIB_TYP) --subckt ibacs_phase \
	  --port ck=CK --port rst_n=RSTN \
	  --port 'en[0]=EN0' --port 'en[1]=EN1' --port 'en[2]=EN2' --port 'en[3]=EN3' \
	  -o $@

#---- Rank-1 layout ------------------------------------------------------------------------
# Drawn with the kit's PCells (KLayout's Python module). Always redrawn: it takes a second,
# and a patched copy of the script must never meet an older GDS.
LAYOUT := build/layout/ibacs_r1.gds

layout:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/ibacs_r1.py $(LAYOUT)

plots: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/plots/ibacs_r1_layout.png

# Datasheet curves from a finished sign-off run of signoff/ibacs.toml (tracking response,
# held-sample spectra at tt and at WORST, branch gains over the mismatch seeds).
RUN   ?= build/signoff/ibacs
WORST ?= tt
datasheet-plots: setup
	python3 doc/plots/plots.py $(RUN) --worst $(WORST)

#---- model records -------------------------------------------------------------------------
# Records too long for CI, on the real-number model in Icarus (build/model). PARAMS names the
# model's parameter file (the model bench writes one a corner); without it the model's own
# tt defaults apply. The static records run with the noise off.
PARAMS ?=

model-linearity model-spectrum model-trim: setup
	python3 model/records.py $(@:model-%=%) $(if $(PARAMS),--params $(PARAMS))

#---- main job and tests -------------------------------------------------------------------
# The whole circuit at typical: every analog block as transistors, the logic in d_cosim.
# signoff sim prints each figure and a line for each row, met or missed, and exits non-zero
# when a row is missed; the job fails only when the run gave no figure for one of the bench's
# rows. The verdict on the figures is make test's.
RECORD_VALUES := build/signoff/ibacs.sim.record/spec/values.csv

record: setup logic layout
	-signoff sim signoff/ibacs.toml record --corner tt
	@for row in function_tt function sfdr; do \
	  grep -q "^$$row,tt,[-+.0-9]" $(RECORD_VALUES) 2>/dev/null \
	    || { echo "record: the run gave no figure for row $$row ($(RECORD_VALUES))"; exit 1; }; \
	done
	@echo "record: every row has its figure; the verdict is make test's"

unit: setup
	python3 -m pytest -q tests

# Every configuration in signoff/, whole; its last line is the verdict (only SIGNOFF PASS is
# signed off). The configurations run side by side, the drawn Rank-1's on one core beside the
# whole circuit's on the rest, each into its own log; each log, verdict and bench times are
# printed once all have ended, pass or fail, and the open items last.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_LOGS    := build/signoff-logs

signoff: logic layout
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS); \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in ibacs) jobs=$$(nproc);; *) jobs=1;; esac; \
	  ( signoff run -j $$jobs $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; wait; \
	status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	  echo "== bench times of $$config (one core a run)"; \
	  python3 tools/bench_times.py build/signoff/$$name || status=1; \
	done; \
	echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending; \
	exit $$status

test: setup unit signoff

# The trim procedure (bench drift at tt) on three fixed mismatch seeds; recorded in the
# datasheet, not in CI.
trim-seeds: setup logic layout
	signoff sim -j 3 signoff/trim/ibacs_trim.toml drift --corner tt --samples 3

# Each block's short bench at the crossed corners; recorded in doc/failures.md, not in CI.
CROSSED := ss_cold_hv,ss_hot_hv,ff_hot_lv,ff_cold_lv,ss_passives_bcs,ff_passives_wcs,sf,fs
crossed: setup logic layout
	signoff sim -j 6 signoff/crossed/ibacs_crossed.toml loop hold bw mismatch --samples 0 --corner $(CROSSED)

clean:
	rm -rf build
