* written for the bin tests: the bins on indented continuation lines, which ngspice reads as the card's
.subckt nfet_small d g s b
Mnfet_small d g s b nsmall_model l=1 w=1
.model nsmall_model.0 nmos level = 54 version = 4.5
   + lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7 wmax = 5E-6
.ends nfet_small
