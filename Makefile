IVERILOG = iverilog -g2012
VVP      = vvp -n

RTL   = rtl/rs_control_pkg.sv rtl/rs_gray_counter.sv rtl/rs_channel_latch.sv rtl/rs_control.sv
MODEL = model/rs_model.sv
CHECK = tb/rs_check_pkg.sv

.PHONY: all rtl model layout floorplan channel-tt logic-bench flow-bench test crossings supply-crossings trim-spread tolerance datasheet clean

all: rtl model layout

rtl: build/rtl/rs_control_cosim.vvp

model: build/model/rs_sweep.vvp

# drawn cells, one klayout.db script each
# The PDK and a Python with the klayout module come from the environment, with the
# places of the project's machines as defaults, and the layout scripts read PDK_ROOT.
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT
LAYOUT = $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/rs_*.py))

layout: $(LAYOUT)

build/gds/%.gds: layout/%.py layout/shapes.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) $< $@

build/rtl/rs_control_cosim.vvp: $(RTL) rtl/rs_control_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s rs_control_cosim -o $@ $^

build/tb/rs_control_tb.vvp: $(RTL) $(MODEL) $(CHECK) tb/rs_control_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s rs_control_tb -o $@ $^

build/model/rs_sweep.vvp: $(MODEL) model/rs_sweep.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s rs_sweep -o $@ $^

build/test/rs_check_test.vvp: $(CHECK) tests/rs_check_test.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s rs_check_test -o $@ $^

build/test/rs_model_test.vvp: $(MODEL) tests/rs_model_test.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s rs_model_test -o $@ $^

# the drawn cells and the routed control placed as one channel, for its area
CONTROL_GDS = build/flow/results/ihp-sg13g2/rs_control/base/6_final.gds

$(CONTROL_GDS):
	flow/run.sh

floorplan: $(LAYOUT) $(CONTROL_GDS)
	$(PYTHON_EXE) layout/floorplan.py build/gds $(CONTROL_GDS) build/gds/rs_channel_floorplan.gds \
	  > build/gds/floorplan.txt
	cat build/gds/floorplan.txt

# the channel deck at tt, built from a fresh clone
channel-tt: all
	signoff sim signoff/channel.toml channel --corner tt --out build/signoff/channel-tt

# figures only on stdout, and a run that stops early fails
logic-bench: build/tb/rs_control_tb.vvp
	$(VVP) $< +params=tests/cases/logic.params > build/tb/logic.log; status=$$?; \
	  cat build/tb/logic.log; test $$status -eq 0 && grep -q "^conversions = " build/tb/logic.log

flow-bench:
	flow/run.sh

test: build/rtl/rs_control_cosim.vvp build/model/rs_sweep.vvp build/test/rs_check_test.vvp build/test/rs_model_test.vvp
	$(VVP) build/test/rs_check_test.vvp
	$(VVP) build/test/rs_model_test.vvp +params=tests/cases/model_ideal.params
	$(VVP) build/test/rs_model_test.vvp +defaults
	$(VVP) build/test/rs_model_test.vvp +params=tests/cases/model_all.params +every_parameter
	python3 -m unittest discover -s tests -p "test_*.py"

# longer runs, recorded in doc/ rather than run in CI
crossings: all
	@mkdir -p build/crossings
	sed 's/^xreference vdda iref rs_bench_reference$$/xreference vdda iref rs_bench_reference_shunted/' \
	  benches/rs_bench.spice > build/crossings/rs_bench_shunted.spice
	sed 's#benches/rs_bench.spice#build/crossings/rs_bench_shunted.spice#' benches/channel.sp \
	  > build/crossings/channel_shunted.sp
	sed 's/^\(xreference[a-z]* vdda [a-z]* rs_bench_reference\)$$/\1_shunted/' benches/trim.sp \
	  > build/crossings/trim_shunted.sp
	test $$(grep -c rs_bench_reference_shunted build/crossings/rs_bench_shunted.spice) -eq 3
	test $$(grep -c rs_bench_reference_shunted build/crossings/trim_shunted.sp) -eq 2
	# a miss at a crossing is recorded in doc/crossings.md rather than stopping the run
	-signoff sim sweeps/crossings.toml bias ramp hold delay noise powerdown -j 4 --out build/signoff/crossings \
	  --corner ff_hot_low,ss_cold_high,ss_cold_bcs,ff_hot_wcs,tt_cold,tt_hot
	-signoff sim sweeps/crossings.toml trim_shunted channel_shunted -j 2 --out build/signoff/crossings-shunted \
	  --corner tt
	python3 doc/figures.py --crossings

# the two supplies 0.24 V apart either way at ff_hot and ss_cold, for the power-down and main
# function rows and VDDD rising 10 us after VDDA, recorded in doc/supply-crossings.md
supply-crossings: all
	-signoff sim sweeps/crossings.toml powerdown powerup wake channel -j 3 --out build/signoff/crossings-split \
	  --corner ff_hot_vdda_high,ff_hot_vddd_high,ss_cold_vdda_high,ss_cold_vddd_high
	python3 doc/figures.py --supply-crossings

# the trim search on 30 mismatch samples at the ends of its range
trim-spread: all
	signoff sim sweeps/trim-spread.toml trim --samples 30 -j 6 --out build/signoff/trim-spread \
	  --corner ss_cold,ff_hot
	python3 doc/figures.py --trim-spread

# the channel deck at reltol=1e-4 at the three corners, to compare its codes with sign-off's
tolerance: all
	@mkdir -p build/tolerance
	sed 's/reltol=1e-3/reltol=1e-4/' benches/channel.sp > build/tolerance/channel_fine.sp
	grep -q 'reltol=1e-4' build/tolerance/channel_fine.sp
	signoff sim sweeps/tolerance.toml channel_fine -j 3 --out build/signoff/tolerance \
	  --corner tt,ss_cold,ff_hot

# figures and plots of the datasheet, from the last `signoff run` of each configuration
# The plots run in a virtual environment of their own with the packages they import.
DOC_PYTHON = build/venv/bin/python

$(DOC_PYTHON): doc/requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r doc/requirements.txt
	touch $@

datasheet: floorplan $(DOC_PYTHON)
	python3 doc/figures.py
	$(DOC_PYTHON) doc/plots.py
	for gds in $(LAYOUT); do \
	  $(DOC_PYTHON) doc/layout_png.py $$gds doc/$$(basename $$gds .gds).png || exit 1; \
	done
	$(DOC_PYTHON) doc/layout_png.py build/gds/rs_channel_floorplan.gds doc/rs_channel.png

clean:
	rm -rf build/rtl build/tb build/model build/test build/flow build/gds
