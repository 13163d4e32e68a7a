* stand-ins of ihp-sg13g2's transistor mismatch: constants, a transistor like the kit's, and broken ones
.param sg13g2_lv_nmos_delvto_mm = 0.0039
.param sg13g2_lv_nmos_factuo_mm = 0.005
.param sg13g2_lv_nmos_dw_mm = 4e-9
.param sg13g2_lv_nmos_dl_mm = 2e-9

.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
.if (ng == 1)
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, sg13g2_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends

* the oxide drawn as well
.subckt oxide_drawn d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
Noxide_drawn d g s b sg13g2_lv_nmos_psp w=w l=l
  + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
  + toxo='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
.ends

* the two branches draw the threshold with different constants
.subckt branches_differ d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
.if (ng == 1)
    Nbranches_differ d g s b sg13g2_lv_nmos_psp w=w l=l
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
    Nbranches_differ d g s b sg13g2_lv_nmos_psp w=w l=l
      + delvto='agauss(0, sg13g2_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends

* a constant that the kit does not give
.subckt constant_missing d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
Nconstant_missing d g s b sg13g2_lv_nmos_psp w=w l=l
  + delvto='agauss(0, sg13g2_lv_nmos_vth_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends

* a condition without its second value
.subckt garbled d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
Ngarbled d g s b sg13g2_lv_nmos_psp w=w l=l
  + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0))'
.ends

* no draw at all
.subckt undrawn d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
Nundrawn d g s b sg13g2_lv_nmos_psp w=w l=l delvto=0
.ends
