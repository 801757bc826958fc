set liberty $::env(LIBERTY)
set out $::env(OUT)

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys synth -top sequencer -flatten

# map
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *_0
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys clean -purge

yosys check -assert
yosys tee -o $out/sequencer.stat stat -liberty $liberty
yosys write_json $out/sequencer.json
yosys write_verilog -noattr $out/sequencer.v
