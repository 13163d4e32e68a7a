* fvf_follower in the sky130 arrangement at mid-input, drain-source and saturation voltage of every transistor
* written by topology_sg13g2_decks.py
vsup vdd 0 {vdd}
vin in 0 {vin_mid}
iref vdd ibias {ibias}
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}

.control
optran 1 1 1 0 1u 0
op
if $sim_status = 0
  let offset_mv = (v(out) - v(in)) * 1000
  let iq_ua = -i(vsup) * 1e6
  print offset_mv iq_ua
  let m1_vds = abs(@n.x1.xm1.nsg13_lv_pmos[vds])
  let m1_vdsat = abs(@n.x1.xm1.nsg13_lv_pmos[vdss])
  let m1_margin_mv = (m1_vds - m1_vdsat) * 1000
  let m1_id_ua = abs(@n.x1.xm1.nsg13_lv_pmos[ids]) * 1e6
  let m1_gm_us = @n.x1.xm1.nsg13_lv_pmos[gm] * 1e6
  let m1_gmb_us = @n.x1.xm1.nsg13_lv_pmos[gmb] * 1e6
  let m1_gds_us = @n.x1.xm1.nsg13_lv_pmos[gds] * 1e6
  print m1_vds m1_vdsat m1_margin_mv m1_id_ua m1_gm_us m1_gmb_us m1_gds_us
  let m2_vds = abs(@n.x1.xm2.nsg13_lv_pmos[vds])
  let m2_vdsat = abs(@n.x1.xm2.nsg13_lv_pmos[vdss])
  let m2_margin_mv = (m2_vds - m2_vdsat) * 1000
  let m2_id_ua = abs(@n.x1.xm2.nsg13_lv_pmos[ids]) * 1e6
  let m2_gm_us = @n.x1.xm2.nsg13_lv_pmos[gm] * 1e6
  let m2_gmb_us = @n.x1.xm2.nsg13_lv_pmos[gmb] * 1e6
  let m2_gds_us = @n.x1.xm2.nsg13_lv_pmos[gds] * 1e6
  print m2_vds m2_vdsat m2_margin_mv m2_id_ua m2_gm_us m2_gmb_us m2_gds_us
  let m15_vds = abs(@n.x1.xm15.nsg13_lv_pmos[vds])
  let m15_vdsat = abs(@n.x1.xm15.nsg13_lv_pmos[vdss])
  let m15_margin_mv = (m15_vds - m15_vdsat) * 1000
  let m15_id_ua = abs(@n.x1.xm15.nsg13_lv_pmos[ids]) * 1e6
  let m15_gm_us = @n.x1.xm15.nsg13_lv_pmos[gm] * 1e6
  let m15_gmb_us = @n.x1.xm15.nsg13_lv_pmos[gmb] * 1e6
  let m15_gds_us = @n.x1.xm15.nsg13_lv_pmos[gds] * 1e6
  print m15_vds m15_vdsat m15_margin_mv m15_id_ua m15_gm_us m15_gmb_us m15_gds_us
  let m1c_vds = abs(@n.x1.xm1c.nsg13_lv_pmos[vds])
  let m1c_vdsat = abs(@n.x1.xm1c.nsg13_lv_pmos[vdss])
  let m1c_margin_mv = (m1c_vds - m1c_vdsat) * 1000 - 50
  let m1c_id_ua = abs(@n.x1.xm1c.nsg13_lv_pmos[ids]) * 1e6
  let m1c_gm_us = @n.x1.xm1c.nsg13_lv_pmos[gm] * 1e6
  let m1c_gmb_us = @n.x1.xm1c.nsg13_lv_pmos[gmb] * 1e6
  let m1c_gds_us = @n.x1.xm1c.nsg13_lv_pmos[gds] * 1e6
  print m1c_vds m1c_vdsat m1c_margin_mv m1c_id_ua m1c_gm_us m1c_gmb_us m1c_gds_us
  let m2c_vds = abs(@n.x1.xm2c.nsg13_lv_pmos[vds])
  let m2c_vdsat = abs(@n.x1.xm2c.nsg13_lv_pmos[vdss])
  let m2c_margin_mv = (m2c_vds - m2c_vdsat) * 1000 - 50
  let m2c_id_ua = abs(@n.x1.xm2c.nsg13_lv_pmos[ids]) * 1e6
  let m2c_gm_us = @n.x1.xm2c.nsg13_lv_pmos[gm] * 1e6
  let m2c_gmb_us = @n.x1.xm2c.nsg13_lv_pmos[gmb] * 1e6
  let m2c_gds_us = @n.x1.xm2c.nsg13_lv_pmos[gds] * 1e6
  print m2c_vds m2c_vdsat m2c_margin_mv m2c_id_ua m2c_gm_us m2c_gmb_us m2c_gds_us
  let m5c_vds = abs(@n.x1.xm5c.nsg13_lv_nmos[vds])
  let m5c_vdsat = abs(@n.x1.xm5c.nsg13_lv_nmos[vdss])
  let m5c_margin_mv = (m5c_vds - m5c_vdsat) * 1000 - 50
  let m5c_id_ua = abs(@n.x1.xm5c.nsg13_lv_nmos[ids]) * 1e6
  let m5c_gm_us = @n.x1.xm5c.nsg13_lv_nmos[gm] * 1e6
  let m5c_gmb_us = @n.x1.xm5c.nsg13_lv_nmos[gmb] * 1e6
  let m5c_gds_us = @n.x1.xm5c.nsg13_lv_nmos[gds] * 1e6
  print m5c_vds m5c_vdsat m5c_margin_mv m5c_id_ua m5c_gm_us m5c_gmb_us m5c_gds_us
  let m5_vds = abs(@n.x1.xm5.nsg13_lv_nmos[vds])
  let m5_vdsat = abs(@n.x1.xm5.nsg13_lv_nmos[vdss])
  let m5_margin_mv = (m5_vds - m5_vdsat) * 1000
  let m5_id_ua = abs(@n.x1.xm5.nsg13_lv_nmos[ids]) * 1e6
  let m5_gm_us = @n.x1.xm5.nsg13_lv_nmos[gm] * 1e6
  let m5_gmb_us = @n.x1.xm5.nsg13_lv_nmos[gmb] * 1e6
  let m5_gds_us = @n.x1.xm5.nsg13_lv_nmos[gds] * 1e6
  print m5_vds m5_vdsat m5_margin_mv m5_id_ua m5_gm_us m5_gmb_us m5_gds_us
  let m12_vds = abs(@n.x1.xm12.nsg13_lv_nmos[vds])
  let m12_vdsat = abs(@n.x1.xm12.nsg13_lv_nmos[vdss])
  let m12_margin_mv = (m12_vds - m12_vdsat) * 1000
  let m12_id_ua = abs(@n.x1.xm12.nsg13_lv_nmos[ids]) * 1e6
  let m12_gm_us = @n.x1.xm12.nsg13_lv_nmos[gm] * 1e6
  let m12_gmb_us = @n.x1.xm12.nsg13_lv_nmos[gmb] * 1e6
  let m12_gds_us = @n.x1.xm12.nsg13_lv_nmos[gds] * 1e6
  print m12_vds m12_vdsat m12_margin_mv m12_id_ua m12_gm_us m12_gmb_us m12_gds_us
  let m16_vds = abs(@n.x1.xm16.nsg13_lv_nmos[vds])
  let m16_vdsat = abs(@n.x1.xm16.nsg13_lv_nmos[vdss])
  let m16_margin_mv = (m16_vds - m16_vdsat) * 1000
  let m16_id_ua = abs(@n.x1.xm16.nsg13_lv_nmos[ids]) * 1e6
  let m16_gm_us = @n.x1.xm16.nsg13_lv_nmos[gm] * 1e6
  let m16_gmb_us = @n.x1.xm16.nsg13_lv_nmos[gmb] * 1e6
  let m16_gds_us = @n.x1.xm16.nsg13_lv_nmos[gds] * 1e6
  print m16_vds m16_vdsat m16_margin_mv m16_id_ua m16_gm_us m16_gmb_us m16_gds_us
  let m8_vds = abs(@n.x1.xm8.nsg13_lv_nmos[vds])
  let m8_vdsat = abs(@n.x1.xm8.nsg13_lv_nmos[vdss])
  let m8_margin_mv = (m8_vds - m8_vdsat) * 1000
  let m8_id_ua = abs(@n.x1.xm8.nsg13_lv_nmos[ids]) * 1e6
  let m8_gm_us = @n.x1.xm8.nsg13_lv_nmos[gm] * 1e6
  let m8_gmb_us = @n.x1.xm8.nsg13_lv_nmos[gmb] * 1e6
  let m8_gds_us = @n.x1.xm8.nsg13_lv_nmos[gds] * 1e6
  print m8_vds m8_vdsat m8_margin_mv m8_id_ua m8_gm_us m8_gmb_us m8_gds_us
  let m7_vds = abs(@n.x1.xm7.nsg13_lv_nmos[vds])
  let m7_vdsat = abs(@n.x1.xm7.nsg13_lv_nmos[vdss])
  let m7_margin_mv = (m7_vds - m7_vdsat) * 1000
  let m7_id_ua = abs(@n.x1.xm7.nsg13_lv_nmos[ids]) * 1e6
  let m7_gm_us = @n.x1.xm7.nsg13_lv_nmos[gm] * 1e6
  let m7_gmb_us = @n.x1.xm7.nsg13_lv_nmos[gmb] * 1e6
  let m7_gds_us = @n.x1.xm7.nsg13_lv_nmos[gds] * 1e6
  print m7_vds m7_vdsat m7_margin_mv m7_id_ua m7_gm_us m7_gmb_us m7_gds_us
  let m6_vds = abs(@n.x1.xm6.nsg13_lv_nmos[vds])
  let m6_vdsat = abs(@n.x1.xm6.nsg13_lv_nmos[vdss])
  let m6_margin_mv = (m6_vds - m6_vdsat) * 1000 - 50
  let m6_id_ua = abs(@n.x1.xm6.nsg13_lv_nmos[ids]) * 1e6
  let m6_gm_us = @n.x1.xm6.nsg13_lv_nmos[gm] * 1e6
  let m6_gmb_us = @n.x1.xm6.nsg13_lv_nmos[gmb] * 1e6
  let m6_gds_us = @n.x1.xm6.nsg13_lv_nmos[gds] * 1e6
  print m6_vds m6_vdsat m6_margin_mv m6_id_ua m6_gm_us m6_gmb_us m6_gds_us
  let m4_vds = abs(@n.x1.xm4.nsg13_lv_nmos[vds])
  let m4_vdsat = abs(@n.x1.xm4.nsg13_lv_nmos[vdss])
  let m4_margin_mv = (m4_vds - m4_vdsat) * 1000
  let m4_id_ua = abs(@n.x1.xm4.nsg13_lv_nmos[ids]) * 1e6
  let m4_gm_us = @n.x1.xm4.nsg13_lv_nmos[gm] * 1e6
  let m4_gmb_us = @n.x1.xm4.nsg13_lv_nmos[gmb] * 1e6
  let m4_gds_us = @n.x1.xm4.nsg13_lv_nmos[gds] * 1e6
  print m4_vds m4_vdsat m4_margin_mv m4_id_ua m4_gm_us m4_gmb_us m4_gds_us
  let m11_vds = abs(@n.x1.xm11.nsg13_lv_nmos[vds])
  let m11_vdsat = abs(@n.x1.xm11.nsg13_lv_nmos[vdss])
  let m11_margin_mv = (m11_vds - m11_vdsat) * 1000
  let m11_id_ua = abs(@n.x1.xm11.nsg13_lv_nmos[ids]) * 1e6
  let m11_gm_us = @n.x1.xm11.nsg13_lv_nmos[gm] * 1e6
  let m11_gmb_us = @n.x1.xm11.nsg13_lv_nmos[gmb] * 1e6
  let m11_gds_us = @n.x1.xm11.nsg13_lv_nmos[gds] * 1e6
  print m11_vds m11_vdsat m11_margin_mv m11_id_ua m11_gm_us m11_gmb_us m11_gds_us
  let m10_vds = abs(@n.x1.xm10.nsg13_lv_pmos[vds])
  let m10_vdsat = abs(@n.x1.xm10.nsg13_lv_pmos[vdss])
  let m10_margin_mv = (m10_vds - m10_vdsat) * 1000
  let m10_id_ua = abs(@n.x1.xm10.nsg13_lv_pmos[ids]) * 1e6
  let m10_gm_us = @n.x1.xm10.nsg13_lv_pmos[gm] * 1e6
  let m10_gmb_us = @n.x1.xm10.nsg13_lv_pmos[gmb] * 1e6
  let m10_gds_us = @n.x1.xm10.nsg13_lv_pmos[gds] * 1e6
  print m10_vds m10_vdsat m10_margin_mv m10_id_ua m10_gm_us m10_gmb_us m10_gds_us
  let m13_vds = abs(@n.x1.xm13.nsg13_lv_pmos[vds])
  let m13_vdsat = abs(@n.x1.xm13.nsg13_lv_pmos[vdss])
  let m13_margin_mv = (m13_vds - m13_vdsat) * 1000
  let m13_id_ua = abs(@n.x1.xm13.nsg13_lv_pmos[ids]) * 1e6
  let m13_gm_us = @n.x1.xm13.nsg13_lv_pmos[gm] * 1e6
  let m13_gmb_us = @n.x1.xm13.nsg13_lv_pmos[gmb] * 1e6
  let m13_gds_us = @n.x1.xm13.nsg13_lv_pmos[gds] * 1e6
  print m13_vds m13_vdsat m13_margin_mv m13_id_ua m13_gm_us m13_gmb_us m13_gds_us
  let m14_vds = abs(@n.x1.xm14.nsg13_lv_nmos[vds])
  let m14_vdsat = abs(@n.x1.xm14.nsg13_lv_nmos[vdss])
  let m14_margin_mv = (m14_vds - m14_vdsat) * 1000
  let m14_id_ua = abs(@n.x1.xm14.nsg13_lv_nmos[ids]) * 1e6
  let m14_gm_us = @n.x1.xm14.nsg13_lv_nmos[gm] * 1e6
  let m14_gmb_us = @n.x1.xm14.nsg13_lv_nmos[gmb] * 1e6
  let m14_gds_us = @n.x1.xm14.nsg13_lv_nmos[gds] * 1e6
  print m14_vds m14_vdsat m14_margin_mv m14_id_ua m14_gm_us m14_gmb_us m14_gds_us
  let m3_vds = abs(@n.x1.xm3.nsg13_lv_nmos[vds])
  let m3_vdsat = abs(@n.x1.xm3.nsg13_lv_nmos[vdss])
  let m3_margin_mv = (m3_vds - m3_vdsat) * 1000
  let m3_id_ua = abs(@n.x1.xm3.nsg13_lv_nmos[ids]) * 1e6
  let m3_gm_us = @n.x1.xm3.nsg13_lv_nmos[gm] * 1e6
  let m3_gmb_us = @n.x1.xm3.nsg13_lv_nmos[gmb] * 1e6
  let m3_gds_us = @n.x1.xm3.nsg13_lv_nmos[gds] * 1e6
  print m3_vds m3_vdsat m3_margin_mv m3_id_ua m3_gm_us m3_gmb_us m3_gds_us
  let m9_vds = abs(@n.x1.xm9.nsg13_lv_pmos[vds])
  let m9_vdsat = abs(@n.x1.xm9.nsg13_lv_pmos[vdss])
  let m9_margin_mv = (m9_vds - m9_vdsat) * 1000
  let m9_id_ua = abs(@n.x1.xm9.nsg13_lv_pmos[ids]) * 1e6
  let m9_gm_us = @n.x1.xm9.nsg13_lv_pmos[gm] * 1e6
  let m9_gmb_us = @n.x1.xm9.nsg13_lv_pmos[gmb] * 1e6
  let m9_gds_us = @n.x1.xm9.nsg13_lv_pmos[gds] * 1e6
  print m9_vds m9_vdsat m9_margin_mv m9_id_ua m9_gm_us m9_gmb_us m9_gds_us
  let cz_cgg_ff = (@n.x1.xcz.nsg13_lv_pmos[cgg] + @n.x1.xcz.nsg13_lv_pmos[cgsol] + @n.x1.xcz.nsg13_lv_pmos[cgdol]) * 1e15
  print cz_cgg_ff
  let m9_cgg_ff = (@n.x1.xm9.nsg13_lv_pmos[cgg] + @n.x1.xm9.nsg13_lv_pmos[cgsol] + @n.x1.xm9.nsg13_lv_pmos[cgdol]) * 1e15
  print m9_cgg_ff
  let m3_cgg_ff = (@n.x1.xm3.nsg13_lv_nmos[cgg] + @n.x1.xm3.nsg13_lv_nmos[cgsol] + @n.x1.xm3.nsg13_lv_nmos[cgdol]) * 1e15
  print m3_cgg_ff
  let mr_gds_us = @n.x1.xmr.nsg13_lv_pmos[gds] * 1e6
  print mr_gds_us
else
  echo "the operating point failed, so the op bench prints no figures"
  quit 1
end
.endc
.end
