* single transistors and resistors of the hand calculation beside fvf_follower
* written by topology_sg13g2_decks.py; each gate is servoed until the drain takes its current at the
* drain-source voltage given, and the follower is there because every deck of the configuration must hold it
vsup vdd 0 {vdd}
vin in 0 {vin_mid}
iref vdd ibias {ibias}
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}

vm3s m3s 0 0
im3 0 m3d 2e-05
vm3t m3t m3s 0.81
bm3 m3g 0 v = v(m3s) + max(0, min(1.2, 0.4 + 20 * (v(m3d) - v(m3t))))
xm3 m3d m3g m3s 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
vm4s m4s 0 0
im4 0 m4d 1e-05
xm4 m4d m4d m4s 0 sg13_lv_nmos w=10u l=0.3u ng=2 m=1
vm6ws m6ws 0 0.2
im6w 0 m6wd 1e-05
vm6wt m6wt m6ws 0.15
bm6w m6wg 0 v = v(m6ws) + max(0, min(1.2, 0.4 + 20 * (v(m6wd) - v(m6wt))))
xm6w m6wd m6wg m6ws 0 sg13_lv_nmos w=40u l=0.3u ng=8 m=1
vm1s m1s 0 0.9
vm1b m1b 0 0.9
im1 m1d 0 1e-05
vm1t m1s m1t 0.15
bm1 m1g 0 v = v(m1s) - max(0, min(1.2, 0.4 + 20 * (v(m1t) - v(m1d))))
xm1 m1d m1g m1s m1b sg13_lv_pmos w=60u l=1u ng=12 m=1
vm2cs m2cs 0 0.9
vm2cb m2cb 0 1.05
im2c m2cd 0 1e-05
xm2c m2cd m2cd m2cs m2cb sg13_lv_pmos w=160u l=0.3u ng=32 m=1
vm5s m5s 0 0
im5 0 m5d 5e-06
vm5t m5t m5s 0.15
bm5 m5g 0 v = v(m5s) + max(0, min(1.2, 0.4 + 20 * (v(m5d) - v(m5t))))
xm5 m5d m5g m5s 0 sg13_lv_nmos w=5u l=0.3u ng=1 m=1
vm5cs m5cs 0 0.15
im5c 0 m5cd 1e-05
vm5ct m5ct m5cs 0.2
bm5c m5cg 0 v = v(m5cs) + max(0, min(1.2, 0.4 + 20 * (v(m5cd) - v(m5ct))))
xm5c m5cd m5cg m5cs 0 sg13_lv_nmos w=80u l=0.3u ng=16 m=1
vm6s m6s 0 0.05
im6 0 m6d 1e-05
vm6t m6t m6s 0.25
bm6 m6g 0 v = v(m6s) + max(0, min(1.2, 0.4 + 20 * (v(m6d) - v(m6t))))
xm6 m6d m6g m6s 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
vm8s m8s 0 0.05
im8 0 m8d 5e-06
xm8 m8d m8d m8s 0 sg13_lv_nmos w=5.25u l=1u ng=1 m=1
vmfns mfns 0 0.3
imfn 0 mfnd 2e-06
vmfnt mfnt mfns 0.5
bmfn mfng 0 v = v(mfns) + max(0, min(1.2, 0.4 + 20 * (v(mfnd) - v(mfnt))))
xmfn mfnd mfng mfns 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
vmfps mfps 0 0.9
vmfpb mfpb 0 0.9
imfp mfpd 0 2e-06
vmfpt mfps mfpt 0.3
bmfp mfpg 0 v = v(mfps) - max(0, min(1.2, 0.4 + 20 * (v(mfpt) - v(mfpd))))
xmfp mfpd mfpg mfps mfpb sg13_lv_pmos w=10u l=1u ng=2 m=1
ird 0 rda 1e-6
xrd rda 0 0 rppd w=0.5e-6 l=140e-6 m=1 b=0
ir4 0 r4a 1e-6
xr4 r4a 0 0 rppd w=1e-6 l=19e-6 m=1 b=0
irz 0 rza 1e-6
xrz rza 0 0 rhigh w=0.5e-6 l=13.4e-6 m=1 b=0

.control
op
if $sim_status = 0
  let m3_vgs = abs(v(m3g) - v(m3s))
  let m3_vds = abs(@n.xm3.nsg13_lv_nmos[vds])
  let m3_vdsat = abs(@n.xm3.nsg13_lv_nmos[vdss])
  print m3_vgs m3_vds m3_vdsat
  let m4_vgs = abs(v(m4d) - v(m4s))
  let m4_vds = abs(@n.xm4.nsg13_lv_nmos[vds])
  let m4_vdsat = abs(@n.xm4.nsg13_lv_nmos[vdss])
  print m4_vgs m4_vds m4_vdsat
  let m6w_vgs = abs(v(m6wg) - v(m6ws))
  let m6w_vds = abs(@n.xm6w.nsg13_lv_nmos[vds])
  let m6w_vdsat = abs(@n.xm6w.nsg13_lv_nmos[vdss])
  print m6w_vgs m6w_vds m6w_vdsat
  let m1_vgs = abs(v(m1g) - v(m1s))
  let m1_vds = abs(@n.xm1.nsg13_lv_pmos[vds])
  let m1_vdsat = abs(@n.xm1.nsg13_lv_pmos[vdss])
  print m1_vgs m1_vds m1_vdsat
  let m2c_vgs = abs(v(m2cd) - v(m2cs))
  let m2c_vds = abs(@n.xm2c.nsg13_lv_pmos[vds])
  let m2c_vdsat = abs(@n.xm2c.nsg13_lv_pmos[vdss])
  print m2c_vgs m2c_vds m2c_vdsat
  let m5_vgs = abs(v(m5g) - v(m5s))
  let m5_vds = abs(@n.xm5.nsg13_lv_nmos[vds])
  let m5_vdsat = abs(@n.xm5.nsg13_lv_nmos[vdss])
  print m5_vgs m5_vds m5_vdsat
  let m5c_vgs = abs(v(m5cg) - v(m5cs))
  let m5c_vds = abs(@n.xm5c.nsg13_lv_nmos[vds])
  let m5c_vdsat = abs(@n.xm5c.nsg13_lv_nmos[vdss])
  print m5c_vgs m5c_vds m5c_vdsat
  let m6_vgs = abs(v(m6g) - v(m6s))
  let m6_vds = abs(@n.xm6.nsg13_lv_nmos[vds])
  let m6_vdsat = abs(@n.xm6.nsg13_lv_nmos[vdss])
  print m6_vgs m6_vds m6_vdsat
  let m8_vgs = abs(v(m8d) - v(m8s))
  let m8_vds = abs(@n.xm8.nsg13_lv_nmos[vds])
  let m8_vdsat = abs(@n.xm8.nsg13_lv_nmos[vdss])
  print m8_vgs m8_vds m8_vdsat
  let mfn_vgs = abs(v(mfng) - v(mfns))
  let mfn_vds = abs(@n.xmfn.nsg13_lv_nmos[vds])
  let mfn_vdsat = abs(@n.xmfn.nsg13_lv_nmos[vdss])
  print mfn_vgs mfn_vds mfn_vdsat
  let mfp_vgs = abs(v(mfpg) - v(mfps))
  let mfp_vds = abs(@n.xmfp.nsg13_lv_pmos[vds])
  let mfp_vdsat = abs(@n.xmfp.nsg13_lv_pmos[vdss])
  print mfp_vgs mfp_vds mfp_vdsat
  let rd_kohm = v(rda) * 1000
  print rd_kohm
  let r4_kohm = v(r4a) * 1000
  print r4_kohm
  let rz_kohm = v(rza) * 1000
  print rz_kohm
else
  echo "the operating point failed, so the devices bench prints no figures"
  quit 1
end
.endc
.end
