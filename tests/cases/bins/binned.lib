* written for the bin tests: two length bins over two width bins, sky130's form
.subckt nfet_small d g s b
.param l=1 w=1 nf=1
Mnfet_small d g s b nsmall_model l={l} w={w} nf={nf}
.model nsmall_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 5E-6 version = 4.5
.model nsmall_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 5E-6 version = 4.5
.model nsmall_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 5E-6
+ wmax = 7E-6 version = 4.5
.model nsmall_model.3 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 5E-6
+ wmax = 7E-6 version = 4.5
.ends nfet_small
