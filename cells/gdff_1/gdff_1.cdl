* ==============================================================================
* gdff_1.cdl : master-slave flip-flop with gated master and slave
* ==============================================================================
*
* Written from the circuit, apart from the layout. After Strollo and De Caro,
* Electronics Letters 2000, Fig. 2: a negative gated latch as master and a
* positive gated latch as slave, each with compare and gating in one complex
* gate. Each compare reads nodes behind its storage node (m2 and mb, Q and qb).

.SUBCKT gdff_1 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B

* data inverter
MN_dn   dn   D    VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_dn   dn   D    VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u

* master compare and gating, ckgm_n = !(CK | D & m2 | dn & mb)
MN_gm1  ckgm_n CK  VSS  VSS sg13_lv_nmos w=0.42u l=0.13u
MN_gm2  ckgm_n D   gmn1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_gm3  gmn1 m2   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MN_gm4  ckgm_n dn  gmn2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_gm5  gmn2 mb   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_gm1  gmp1 CK   VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u
MP_gm2  gmp2 D    gmp1 VDD  sg13_lv_pmos w=0.64u l=0.13u
MP_gm3  gmp2 m2   gmp1 VDD  sg13_lv_pmos w=0.64u l=0.13u
MP_gm4  ckgm_n dn  gmp2 VDD sg13_lv_pmos w=0.64u l=0.13u
MP_gm5  ckgm_n mb  gmp2 VDD sg13_lv_pmos w=0.64u l=0.13u
MN_ckgm ckgm ckgm_n VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_ckgm ckgm ckgm_n VDD VDD sg13_lv_pmos w=0.64u l=0.13u

* master latch, open while ckgm is low
MN_tgm  D    ckgm_n m   VSS sg13_lv_nmos w=0.42u l=0.13u
MP_tgm  D    ckgm  m    VDD sg13_lv_pmos w=0.42u l=0.13u
MN_fbm2 m    ckgm fbmn  VSS sg13_lv_nmos w=0.15u l=0.13u
MN_fbm1 fbmn mb   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
MP_fbm2 m    ckgm_n fbmp VDD sg13_lv_pmos w=0.15u l=0.13u
MP_fbm1 fbmp mb   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u
MN_mb   mb   m    VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_mb   mb   m    VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u
MN_m2   m2   mb   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_m2   m2   mb   VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u

* slave compare and gating, ckgs_n = !(CK & (m2 & qb | mb & Q))
MN_gs1  ckgs_n CK  gsn1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN_gs2  gsn1 m2   gsn2 VSS  sg13_lv_nmos w=0.42u l=0.13u
MN_gs3  gsn2 qb   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MN_gs4  gsn1 mb   gsn3 VSS  sg13_lv_nmos w=0.42u l=0.13u
MN_gs5  gsn3 Q    VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_gs1  ckgs_n CK  VDD  VDD sg13_lv_pmos w=0.64u l=0.13u
MP_gs2  ckgs_n m2  gsp1 VDD sg13_lv_pmos w=0.64u l=0.13u
MP_gs3  ckgs_n qb  gsp1 VDD sg13_lv_pmos w=0.64u l=0.13u
MP_gs4  gsp1 mb   VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u
MP_gs5  gsp1 Q    VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u
MN_ckgs ckgs ckgs_n VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP_ckgs ckgs ckgs_n VDD VDD sg13_lv_pmos w=0.64u l=0.13u

* slave latch, open while ckgs is high
MN_tgs  mb   ckgs  s    VSS sg13_lv_nmos w=0.42u l=0.13u
MP_tgs  mb   ckgs_n s   VDD sg13_lv_pmos w=0.42u l=0.13u
MN_fbs2 s    ckgs_n fbsn VSS sg13_lv_nmos w=0.15u l=0.13u
MN_fbs1 fbsn Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
MP_fbs2 s    ckgs fbsp  VDD sg13_lv_pmos w=0.15u l=0.13u
MP_fbs1 fbsp Q    VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u
MN_q    Q    s    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u
MP_q    Q    s    VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u
MN_qb   qb   Q    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
MP_qb   qb   Q    VDD  VDD  sg13_lv_pmos w=0.45u l=0.13u

.ENDS gdff_1
