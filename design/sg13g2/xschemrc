# the kit's rc sources its DRC and menu scripts from the kit that env(PDK) names, and stops halfway when that is sky130A
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# local symbols, and fvf_follower.sym sets the port order of the top-level .subckt
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# the kit's lvs_format cards use M, R and C prefixes that its ngspice subcircuits do not take
set lvs_netlist 0
set top_is_subckt 1
set spiceprefix 1
