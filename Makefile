# ----------------------------------------------------------------------
# Makefile -- benches, tests and sign-off of the trimmed biquad
# ----------------------------------------------------------------------
CONFIG   := signoff/biquad.toml
CONFIGS  := signoff/biquad.toml signoff/crossing.toml signoff/ddccta.toml
CROSSING := ss_lowres ff_cold ff_hot_lowv ss_hot ss_hot_lowres
BLOCKS   := ddccta_dc ddccta_ota ddccta_xloop ddccta_noise bias_dc bias_startup bias_off follower_ac follower_tran follower_noise midrail_off midrail_wake cap_pair_ac
WHOLE    := trim thd thd_range stability startup noise off_current wake
RECORDS  := doc/records
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS      := build/layout/ddccta.gds
comma    := ,
space    := $(empty) $(empty)

.PHONY: trim test pytest views logic layout layout-plot flow blocks crossing thd-mismatch input-range model-parameters model-records datasheet-plots clean

# trim search of the whole circuit at typical
trim: $(GDS)
	signoff sim $(CONFIG) trim --corner tt --samples 0

# whole sign-off of every configuration, as CI runs it
test: pytest views logic layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pytest:
	python3 -m pytest -q tests

# generated netlists match their generators
views:
	python3 ip/cap_bank.py --check

# self-checking trim_search benches in Icarus, on a threshold flag and on
# the model's flag tables
# benches/logic.py exits 0 with failures counted, so its figures are tested here.
logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/trim_search_tb.vvp rtl/trim_search.sv benches/blocks/trim_search_tb.sv
	vvp -n build/logic/trim_search_tb.vvp
	SIGNOFF_DIR=build/logic python3 benches/logic.py > build/logic/figures.txt; \
	  status=$$?; cat build/logic/figures.txt; test $$status -eq 0
	grep -qx 'failures = 0' build/logic/figures.txt
	grep -qx 'unknown_outputs = 0' build/logic/figures.txt

# DDCCTA layout from the kit's generators, sized from ip/ddccta.sp
# The GDS is removed first, so a script that stops early fails here.
$(GDS): layout/ddccta.tcl ip/ddccta.sp
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ddccta.tcl < /dev/null
	test -s $@

# always redrawn, for the faults that patch the script or the netlist
layout:
	rm -f $(GDS)
	$(MAKE) --no-print-directory $(GDS)

# plot of the layout for the documents
layout-plot: layout
	klayout -zz -r doc/layout_plot.py

# stock OpenROAD flow of trim_search, with its routing and slack figures
flow:
	env -u SIGNOFF_DIR python3 benches/flow.py

# block benches at typical
blocks:
	for bench in $(BLOCKS); do tools/blocksim benches/blocks/$$bench.sp tt || exit 1; done

# block and whole-filter benches at the crossings of process against
# passives and supply, recorded pass or fail
crossing:
	mkdir -p $(RECORDS)
	{ echo '# written by make crossing, schematic'; for corner in $(CROSSING); do \
	  for bench in $(BLOCKS); do \
	    echo "== block bench $$bench at $$corner"; tools/blocksim benches/blocks/$$bench.sp $$corner 2>&1 | \
	    grep -E '(^|[ ,] *)[a-z_0-9]+ *= *[-0-9.e+]+' || echo "$$bench at $$corner: no figures"; \
	  done; \
	  for bench in $(WHOLE); do \
	    echo "== whole filter $$bench at $$corner"; tools/topsim $$bench $$corner 2>&1 || echo "$$bench at $$corner: failed"; \
	  done; \
	done; } > $(RECORDS)/crossing.txt; cat $(RECORDS)/crossing.txt

# THD at ss_cold over 8 fixed-seed mismatch samples, recorded pass or fail
thd-mismatch: $(GDS)
	mkdir -p $(RECORDS)
	echo '# written by make thd-mismatch, extracted DDCCTA with the other blocks on the schematic' > $(RECORDS)/thd_mismatch_ss_cold.txt
	signoff sim $(CONFIG) thd --corner ss_cold --samples 8 >> $(RECORDS)/thd_mismatch_ss_cold.txt 2>&1 || true
	for sample in 1 2 3 4 5 6 7 8; do \
	  printf 'sample %s: ' $$sample; \
	  cat build/signoff/biquad.sim.thd/spec/thd/ss_cold_sample_$$sample/post.log 2>/dev/null || echo 'no result'; \
	done >> $(RECORDS)/thd_mismatch_ss_cold.txt
	cat $(RECORDS)/thd_mismatch_ss_cold.txt

# largest lp input within 1 % THD at every corner and crossing, by
# bisection, recorded with the runs that failed
input-range: $(GDS)
	python3 benches/input_range.py

# model parameters of every corner and crossing, from sign-off runs of the
# model and noise benches, written to model/parameters
# A row that misses (the noise aim at ss_hot) ends signoff sim with a
# failure; the rows are judged by signoff run, so the sims go on here, and
# records.py stops on any bench output that is missing or garbled.
model-parameters: $(GDS)
	-signoff sim $(CONFIG) model noise --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/records/biquad
	-signoff sim signoff/crossing.toml model noise --corner $(subst $(space),$(comma),$(CROSSING)) --samples 0 -j 1 --out build/records/crossing
	python3 model/records.py parameters build/records

# trim replay, f0 drift and noise by source from the model, recorded
model-records:
	python3 model/records.py replay
	python3 model/records.py drift
	python3 model/records.py noise

# plots of the datasheet, from model/parameters and a trim run at typical
datasheet-plots: layout
	signoff sim $(CONFIG) trim --corner tt --samples 0
	python3 doc/datasheet_plots.py

clean:
	rm -rf build
