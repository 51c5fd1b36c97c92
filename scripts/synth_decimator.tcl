yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_slang rtl/decimator.sv
synth -top decimator -flatten

# MAPPING
# Low-power, probe and delay cells are kept out because the flow does not place them.
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__clkdlybuf* -dont_use sky130_fd_sc_hd__dlygate* -dont_use sky130_fd_sc_hd__dlymetal*}
dfflibmap {*}$avoid -liberty $liberty
abc {*}$avoid -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

stat -liberty $liberty
write_json build/decimator.json
