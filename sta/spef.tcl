# reads one net's SPEF over its small design; the caller checks the log
read_liberty $env(MELT_LIBERTY)
read_verilog $env(MELT_VERILOG)
link_design $env(MELT_DESIGN)
read_spef $env(MELT_SPEF)
report_parasitic_annotation -report_unannotated
foreach net {victim neighbour} {
    report_net -digits 9 $net
}
