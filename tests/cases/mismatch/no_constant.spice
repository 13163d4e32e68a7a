* a stand-in nfet whose threshold draw names a matching constant that the kit does not give
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w} nf = {nf}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model nlowvt_model.1 nmos
+ level = 54 vth0 = 0.4
.ends sky130_fd_pr__nfet_01v8_lvt
