# Synthesise the sequencer onto sky130_fd_sc_hd

yosys -import

# LIBERTY names the kit's typical sky130_fd_sc_hd Liberty file (the Makefile sets it)
set liberty $::env(LIBERTY)
set out build/rtl

# read the kit cells as black boxes and elaborate
read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

# map flip-flops and latches, then the logic
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# tie constants to kit tie cells
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# report and write
tee -o $out/stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr $out/sequencer.v
write_json $out/sequencer.json
