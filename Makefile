SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(filter-out %.limits.toml signoff/scratch-%.toml,$(wildcard signoff/*.toml))
ENGINE_RTL := rtl/gaincal_engine.sv rtl/gaincal_coefficients.sv rtl/gaincal_correction.sv rtl/gaincal_estimator.sv rtl/gaincal_divider.sv
ESTIMATOR_RTL := rtl/gaincal_estimator.sv rtl/gaincal_divider.sv
MODEL := model/model_comparator.sv model/model_stage.sv model/model_flash.sv model/model_adc.sv
IVERILOG := iverilog -g2012 -Wall
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist rtl layout lint-rtl test signoff check tt review-flash review-force comp-corners crossings clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem folds the subcircuits of child schematics into the parent netlist,
# so any schematic change remakes every netlist
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q '^\*\*.subckt' $@ || { echo "$@ is not a subcircuit"; exit 1; }

rtl: build/rtl/gaincal_cosim.vvp build/rtl/estimator_bench.vvp build/rtl/model_tb.vvp

# the wrapper goes first so that its timescale carries over to the engine
build/rtl/gaincal_cosim.vvp: rtl/gaincal_cosim.sv $(ENGINE_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -Wno-timescale -s gaincal_cosim -o $@ $^

build/rtl/estimator_bench.vvp: benches/estimator_tb.sv $(ESTIMATOR_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -Wno-timescale -s estimator_tb -o $@ $^

# the model goes first so that its timescale carries over to the engine
build/rtl/model_tb.vvp: $(MODEL) $(ENGINE_RTL) benches/phase_source.sv benches/model_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -Wno-timescale -s model_tb -o $@ $^

layout: build/gds/mdac_core.gds

# magic exits 0 after a script error, so the old file goes first and its absence is the failure
build/gds/mdac_core.gds: layout/mdac_core.tcl
	@rm -f $@
	$(MAGIC) layout/mdac_core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

lint-rtl:
	yosys -q -p "read_slang $(ENGINE_RTL) --top gaincal_engine; synth -top gaincal_engine"
	yosys -q -p "read_slang $(ESTIMATOR_RTL) --top gaincal_estimator; synth -top gaincal_estimator"

test: all
	python3 -m pytest -q tests

# every configuration runs, and the pending list is printed whatever the verdict
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: all test signoff

tt: all
	signoff sim signoff/gaincal.toml adc --corner tt

# design-review decks: stage 6 with the flash, and a force toggled mid-phase
review-flash: all
	signoff sim signoff/gaincal.toml review_flash --corner tt

review-force: all
	signoff sim signoff/gaincal.toml review_force --corner ss_hot

SIM_JOBS ?= 3

# outside CI: the comparator's mismatch run at the locked corners and the crossings, written to doc/comp_corners.rst
COMP_CORNERS = tt,ss_cold,ss_hot,ff_hot,$(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml | paste -sd, -)

comp-corners: all
	{ echo 'include = "signoff/gaincal.toml"'; cat benches/crossings.toml; } > signoff/scratch-crossings.toml
	signoff sim signoff/scratch-crossings.toml comp --corner $(COMP_CORNERS) -j $(SIM_JOBS) --out build/comp-corners
	python3 benches/comp_corners.py build/comp-corners doc/comp_corners.rst $(COMP_CORNERS)

# outside CI: each block's shortest bench at the crossings of the specification's ranges, on a
# scratch configuration that adds the crossing corners to the project's own
CROSSING_BENCHES := ota settle startup comp review_flash review_force chain

crossings: all
	@mkdir -p build/crossings
	{ echo 'include = "signoff/gaincal.toml"'; cat benches/crossings.toml; } > signoff/scratch-crossings.toml
	@corners=$$(sed -n 's/^name = "\(.*\)"/\1/p' benches/crossings.toml | paste -sd, -); status=0; \
	for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/scratch-crossings.toml $$bench --corner $$corners --samples 0 -j $(SIM_JOBS) \
			--out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
		cat build/crossings/$$bench.log; \
	done; exit $$status

clean:
	rm -rf build

# outside CI: the engine through the stock OpenROAD flow, results in build/flow
.PHONY: flow
flow:
	python3 flow/flow.py

# outside CI: the ota's dc gain at a full-scale swing of 0.25 V a side, schematic, at tt and ss_hot
.PHONY: ota-swing
ota-swing: netlist
	@mkdir -p build/ota_swing
	@printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/ota_swing/.spiceinit
	@for corner in tt ss_hot; do \
		(cd build/ota_swing && ngspice -b ../../benches/ota_swing_$$corner.sp > $$corner.log 2>&1) || exit 1; \
		echo "== $$corner"; grep -E '^(vcmi_v|summing|peak_db|high_side_db|low_side_db|swing_gain_db|swing_gain_02_db)' build/ota_swing/$$corner.log; \
		test $$(grep -c '^swing_gain_db = [0-9]' build/ota_swing/$$corner.log) -eq 2 || exit 1; \
	done

# outside CI: pictures of the sheets in doc/img, drawn by xschem and converted with rsvg-convert
# (librsvg2-bin) and pngquant; xschem leaves free text out of the plotted area, so every sheet
# that is plotted needs a frame around its text
SHEETS ?= $(patsubst xschem/%.sch,%,$(SCHEMATICS))
SHEET_WIDTH ?= 1600
SHEET_WIDTH_mdac_core := 3000

.PHONY: sheets
sheets: $(patsubst %,doc/img/sheet_%.png,$(SHEETS))

doc/img/sheet_%.png: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/sheets doc/img $(HOME)/.xschem
	xschem -x -q --rcfile xschem/xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0' \
		--svg --plotfile build/sheets/$*.svg $<
	rsvg-convert -w $(or $(SHEET_WIDTH_$*),$(SHEET_WIDTH)) -o build/sheets/$*.png build/sheets/$*.svg
	pngquant --force --output $@ 16 -- build/sheets/$*.png
