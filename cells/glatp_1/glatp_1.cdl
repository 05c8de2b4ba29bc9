* ==============================================================================
* glatp_1.cdl : positive latch, clock gated by D xor Q
* ==============================================================================
*
* Written from the circuit, apart from the layout. After Strollo and De Caro,
* Electronics Letters 2000, Fig. 1: ckg = CK & (D ^ Q), transparent while ckg
* is high. The compare reads Q and qb, both behind the storage node, so the
* latch closes only once its feedback already holds the new value.

.SUBCKT glatp_1 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B

* data inverter
MN_dn   dn   D    VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_dn   dn   D    VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u

* compare and gating, ckg_n = !(CK & (D & qb | dn & Q))
MN_g1   ckg_n CK  gn1  VSS  sg13_lv_nmos w=0.42u l=0.13u
MN_g2   gn1  D    gn2  VSS  sg13_lv_nmos w=0.42u l=0.13u
MN_g3   gn2  qb   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MN_g4   gn1  dn   gn3  VSS  sg13_lv_nmos w=0.42u l=0.13u
MN_g5   gn3  Q    VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_g1   ckg_n CK  VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u
MP_g2   ckg_n D   gp1  VDD  sg13_lv_pmos w=0.64u l=0.13u
MP_g3   ckg_n qb  gp1  VDD  sg13_lv_pmos w=0.64u l=0.13u
MP_g4   gp1  dn   VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u
MP_g5   gp1  Q    VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u

* gated clock
MN_ckg  ckg  ckg_n VSS VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_ckg  ckg  ckg_n VDD VDD  sg13_lv_pmos w=0.64u l=0.13u

* transmission gate
MN_tg   dn   ckg  s    VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_tg   dn   ckg_n s   VDD  sg13_lv_pmos w=0.42u l=0.13u

* feedback
MN_fb2  s    ckg_n fbn VSS  sg13_lv_nmos w=0.15u l=0.13u
MN_fb1  fbn  Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
MP_fb2  s    ckg  fbp  VDD  sg13_lv_pmos w=0.15u l=0.13u
MP_fb1  fbp  Q    VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u

* output and its complement
MN_q    Q    s    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u
MP_q    Q    s    VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u
MN_qb   qb   Q    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
MP_qb   qb   Q    VDD  VDD  sg13_lv_pmos w=0.45u l=0.13u

.ENDS glatp_1
