STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# Icarus prints "sorry: ifnone" for the kit's specify blocks. Specify blocks are not
# compiled here, so the notes are harmless and the clock gate's delayed nets follow its pins.
build/rtl/jwl_tm_counter.vvp: rtl/jwl_tm_counter.sv rtl/jwl_tm_counter_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s jwl_tm_counter_cosim -o $@ $^ \
	    $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v
