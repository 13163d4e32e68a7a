* written for the bin tests: a binned card that lost its wmax
.subckt nfet_small d g s b
Mnfet_small d g s b nsmall_model l=1 w=1
.model nsmall_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ version = 4.5
.ends nfet_small
