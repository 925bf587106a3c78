# yosys -c block/synth.tcl : acc8 RTL -> flat sky130_fd_sc_hd + meterflop netlist
# env: KIT_TT (kit Liberty tt), MF_TT (lib/meterflop__tt_025C_1v80.lib), OUT
yosys -import
set root [file normalize [file join [file dirname [info script]] ..]]
read_liberty -lib $::env(KIT_TT)
read_liberty -lib $::env(MF_TT)
read_verilog $root/block/acc8.v
hierarchy -check -top acc8
synth -top acc8 -flatten
abc -liberty $::env(KIT_TT) -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $::env(KIT_TT) -liberty $::env(MF_TT)
write_verilog -noattr -noexpr $::env(OUT)
