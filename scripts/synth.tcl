# Calibration logic to kit cells
yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib -ignore_miss_func $liberty
read_slang rtl/calibration.sv
synth -top calibration -flatten

# Map registers and gates
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr $::env(OUT)
