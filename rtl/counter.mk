STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# Icarus prints "sorry: ifnone" for each of the kit's specify blocks. Specify blocks are not
# compiled here, so those notes are dropped from the log; any other message and the exit
# status are kept.
build/rtl/jwl_tm_counter.vvp: rtl/jwl_tm_counter.sv rtl/jwl_tm_counter_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s jwl_tm_counter_cosim -o $@ $^ \
	    $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> $@.log; \
	status=$$?; grep -v 'sorry: ifnone' $@.log >&2; exit $$status

# logic bench and reset test, compiled afresh on every run
# The figure lines are printed only after both benches have compiled and run to the end.
LOGIC_TESTBENCHES := jwl_tm_counter_tb jwl_tm_counter_reset_tb

.PHONY: logic
logic:
	@mkdir -p build/logic
	@for bench in $(LOGIC_TESTBENCHES); do \
	    iverilog -g2012 -s $$bench -o build/logic/$$bench.vvp tb/$$bench.sv rtl/jwl_tm_counter.sv \
	        $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v \
	        2> build/logic/$$bench.compile.log; \
	    status=$$?; grep -v 'sorry: ifnone' build/logic/$$bench.compile.log >&2; \
	    [ $$status -eq 0 ] || { echo "$$bench: compilation failed" >&2; exit 1; }; \
	    vvp -n build/logic/$$bench.vvp > build/logic/$$bench.log \
	        || { cat build/logic/$$bench.log >&2; echo "$$bench: simulation failed" >&2; exit 1; }; \
	done
	@[ $$(grep -c -E '^failures = [0-9]+$$' build/logic/jwl_tm_counter_tb.log) -eq 1 ] \
	    || { echo "jwl_tm_counter_tb: no single failures line" >&2; exit 1; }
	@[ $$(grep -c -E '^reset_unknowns = [0-9]+$$' build/logic/jwl_tm_counter_reset_tb.log) -eq 1 ] \
	    || { echo "jwl_tm_counter_reset_tb: no single reset_unknowns line" >&2; exit 1; }
	@cat $(LOGIC_TESTBENCHES:%=build/logic/%.log)
