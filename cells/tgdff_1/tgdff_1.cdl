* ==============================================================================
* tgdff_1.cdl : static transmission-gate master-slave flip-flop
* ==============================================================================
*
* Written from the circuit, apart from the layout. Master open while CK is low,
* slave open while CK is high, each held by a clocked inverter when closed.

.SUBCKT tgdff_1 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B

* clock inverters
MN_ckn  ckn  CK   VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_ckn  ckn  CK   VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u
MN_ckp  ckp  ckn  VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_ckp  ckp  ckn  VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u

* master transmission gate
MN_tgm  D    ckn  m    VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_tgm  D    ckp  m    VDD  sg13_lv_pmos w=0.42u l=0.13u

* master feedback
MN_fbm2 m    ckp  fbmn VSS  sg13_lv_nmos w=0.3u l=0.13u
MN_fbm1 fbmn mb   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
MP_fbm2 m    ckn  fbmp VDD  sg13_lv_pmos w=0.3u l=0.13u
MP_fbm1 fbmp mb   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u

* master inverter
MN_invm mb   m    VSS  VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_invm mb   m    VDD  VDD  sg13_lv_pmos w=0.64u l=0.13u

* slave transmission gate
MN_tgs  mb   ckp  s    VSS  sg13_lv_nmos w=0.42u l=0.13u
MP_tgs  mb   ckn  s    VDD  sg13_lv_pmos w=0.42u l=0.13u

* slave feedback
MN_fbs2 s    ckn  fbsn VSS  sg13_lv_nmos w=0.3u l=0.13u
MN_fbs1 fbsn Q    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
MP_fbs2 s    ckp  fbsp VDD  sg13_lv_pmos w=0.3u l=0.13u
MP_fbs1 fbsp Q    VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u

* output inverter
MN_q    Q    s    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u
MP_q    Q    s    VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u

.ENDS tgdff_1
