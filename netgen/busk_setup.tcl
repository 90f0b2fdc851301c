# busk netgen setup

# Load the kit's device classes, permutations and tolerances
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
