set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_slang rtl/gdec.sv
yosys synth -top gdec -flatten
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *clk* -dont_use *probe* -dont_use *_0
yosys opt_clean
yosys stat
yosys write_json build/gdec/gdec.json
yosys write_verilog -noattr build/gdec/gdec_netlist.v
