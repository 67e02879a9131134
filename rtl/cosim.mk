# kawa_cosim.so for the d_cosim element (ngspice vlnggen, Verilator)

COSIM_RTL := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COSIM_DIR := $(abspath $(COSIM_RTL)/../build/cosim)
COSIM_LIB := $(COSIM_DIR)/kawa_cosim.so
COSIM_SOURCES := $(COSIM_RTL)/kawa_cosim.sv $(COSIM_RTL)/kawa_pkg.sv $(COSIM_RTL)/kawa_ctrl.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names the library after the first .v argument and exits with 0 even
# when Verilator fails, so the copy is named kawa_cosim.v and the result is
# checked. The port check guards the node order and widths that
# bench/cosim_ports.py assumes.
$(COSIM_LIB): $(COSIM_SOURCES) $(COSIM_RTL)/cosim.mk
	rm -rf $(COSIM_DIR)/kawa_cosim_obj_dir $@
	mkdir -p $(COSIM_DIR)
	cp $(COSIM_RTL)/kawa_cosim.sv $(COSIM_DIR)/kawa_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen kawa_cosim.v $(COSIM_RTL)/kawa_pkg.sv $(COSIM_RTL)/kawa_ctrl.sv \
		> vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: $@ not built"; exit 1; }
	test "$$(grep -o 'VL_[A-Z0-9]*(&[a-z_]*,[0-9]*,[0-9]*' $(COSIM_DIR)/kawa_cosim_obj_dir/Vlng.h | tr '\n' ' ')" \
		= "VL_IN8(&din,3,0 VL_OUT(&dout_a,25,0 VL_OUT(&dout_b,31,0 VL_OUT(&dout_c,31,0 " \
		|| { rm -f $@; echo "cosim: unexpected port order in Vlng.h"; exit 1; }
