* written for the bin tests: one PSP card for every size, ihp-sg13g2's form
.subckt small_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 wmin=0.15e-6
Nsmall_nmos d g s b small_nmos_psp
  + w=w
  + l=l
  + nf='ng' mult='m'
.ends
.model small_nmos_psp psp103va type = +1
+ level = 103.60 tr = 27.0 dta = 0.0
+ toxo = 2.24e-09 epsroxo = 3.9
