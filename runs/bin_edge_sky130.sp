* sky130 nfet_01v8_lvt on a model bin edge, ss, -40 C
* written for the bin-edge finding of the design review (B1). M6's sizes
* (L = 0.5 um, 5 um per finger) sit on a length and a width edge of the
* binned model cards, and the card ngspice picks there depends on whether a
* size is written as a number or as a .param. Off the edges both forms agree.
* run in a folder prepared by lofvf.ngspice.prepare, whose .spiceinit sets
* ngbehavior=hsa, because without it the width bins are not read per finger.

* kit loading as in the sign-off's ss_cold deck
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 klu
.temp -40

.param lm6=0.5 wm6=160 lm6d=0.52

* bias
vgs g 0 0.6
va da 0 0.6
vb db 0 0.6
vc dc 0 0.6
vd dd 0 0.6
ve de 0 0.6
vf df 0 0.6
vg dg 0 0.6

* on both edges
xm6a da g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=160 nf=32 m=1
xm6b db g 0 0 sky130_fd_pr__nfet_01v8_lvt L={lm6} W=160 nf=32 m=1
xm6c dc g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W={wm6} nf=32 m=1

* length off its edge, fingers still 5 um
xm6d dd g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.52 W=160 nf=32 m=1
xm6e de g 0 0 sky130_fd_pr__nfet_01v8_lvt L={lm6d} W=160 nf=32 m=1

* off both edges, 5.5 um fingers
xm6f df g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.52 W=176 nf=32 m=1
xm6g dg g 0 0 sky130_fd_pr__nfet_01v8_lvt L={lm6d} W=176 nf=32 m=1

.control
op
let id_a = -i(va)
let id_b = -i(vb)
let id_c = -i(vc)
let id_d = -i(vd)
let id_e = -i(ve)
let id_f = -i(vf)
let id_g = -i(vg)
print id_a id_b id_c id_d id_e id_f id_g
show m.xm6a.msky130_fd_pr__nfet_01v8_lvt m.xm6b.msky130_fd_pr__nfet_01v8_lvt m.xm6c.msky130_fd_pr__nfet_01v8_lvt : id vth vdsat
show m.xm6d.msky130_fd_pr__nfet_01v8_lvt m.xm6e.msky130_fd_pr__nfet_01v8_lvt : id vth vdsat
show m.xm6f.msky130_fd_pr__nfet_01v8_lvt m.xm6g.msky130_fd_pr__nfet_01v8_lvt : id vth vdsat
.endc
.end
