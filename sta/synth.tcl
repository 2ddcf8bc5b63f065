if {$argc != 2} {
    error "usage: tcl sta/synth.tcl LIBRARY NETLIST"
}
lassign $argv library netlist

# leave scorr out of abc's default -liberty script and run synth with -noabc,
# since scorr warns that the network is combinational on a design without flip-flops
set script {+strash;&get,-n;&fraig,-x;&put;dc2;dretime;strash;&get,-n;&dch,-f;&nf;&put}

yosys read_liberty -lib $library
yosys read_verilog sta/mapping.v
yosys synth -noabc -flatten -top melt_mapping
yosys abc -liberty $library -script $script
yosys opt_clean -purge
yosys write_verilog -noattr $netlist
yosys stat -liberty $library
