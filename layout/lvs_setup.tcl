# netgen set-up for cco2's LVS: the kit's, and dummy transistors (every terminal on one net,
# beside the current sources and the mirrors) left out of the comparison.
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
ignore shorted sky130_fd_pr__pfet_01v8
ignore shorted sky130_fd_pr__nfet_01v8
