* written for the bin tests: the bins with a scale suffix, 0.15u for 1.5E-7
.subckt nfet_small d g s b
Mnfet_small d g s b nsmall_model l=1 w=1
.model nsmall_model.0 nmos
+ level = 54 lmin = 0.15u lmax = 0.5u wmin = 0.42u wmax = 5u
.ends nfet_small
