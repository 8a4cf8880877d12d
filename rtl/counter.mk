STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# Icarus prints "sorry: ifnone" for each of the kit's specify blocks. Specify blocks are not
# compiled here, so those notes are dropped from the log; any other message and the exit
# status are kept.
build/rtl/jwl_tm_counter.vvp: rtl/jwl_tm_counter.sv rtl/jwl_tm_counter_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s jwl_tm_counter_cosim -o $@ $^ \
	    $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> $@.log; \
	status=$$?; grep -v 'sorry: ifnone' $@.log >&2; exit $$status
