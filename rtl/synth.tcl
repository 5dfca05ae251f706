# ----------------------------------------------------------------------------
# synth.tcl : range_ctrl mapped on sky130hd cells for transistor runs
# ----------------------------------------------------------------------------
# Run as: yosys -c rtl/synth.tcl. Writes build/logic/range_ctrl.v.

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/logic

yosys read_slang rtl/range_ctrl.sv
yosys synth -top range_ctrl -flatten

# Cells that the stock flow keeps out of designs
yosys dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

yosys tee -o build/logic/range_ctrl.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr build/logic/range_ctrl.v
