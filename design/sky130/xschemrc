source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# local symbols, and fvf_follower.sym sets the port order of the top-level .subckt
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# kit lvs_format cards (W, L, nf, m) inside a real .subckt wrapper
set lvs_netlist 1
set top_is_subckt 1
set spiceprefix 1
