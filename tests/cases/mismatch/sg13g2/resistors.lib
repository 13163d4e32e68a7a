* stand-ins of ihp-sg13g2's resistor mismatch: an rppd like the kit's, and broken ones
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 ps=0.18e-6 m=1
+kappa=1.85
+weff=w+0.006e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01
+smm_l=0.01
.ends rppd

* mismatch switched off
.subckt switched_off 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 m=1
NR1 1 bn 2 dt res_off L=l W=w m=m
+sw_mman=0
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.model res_off r3_cmc
+smm_rsh=1.5
+smm_w=0.01
+smm_l=0.01
.ends switched_off

* the sheet resistance drawn on the model card besides
.subckt card_drawn 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 m=1
NR1 1 bn 2 dt res_card L=l W=w m=m
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.model res_card r3_cmc
+rsh='agauss(260, 1, 1)'
+smm_rsh=1.5
+smm_w=0.01
+smm_l=0.01
.ends card_drawn

* a length offset that would move the effective length
.subckt length_offset 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 m=1
NR1 1 bn 2 dt res_offset L=l W=w m=m
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.model res_offset r3_cmc
+xl=0.1
+smm_rsh=1.5
+smm_w=0.01
+smm_l=0.01
.ends length_offset
