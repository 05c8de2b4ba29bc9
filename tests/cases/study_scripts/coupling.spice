* ==============================================================================
* coupling.spice : clock pair capacitors of glatp_1 among other cells
* ==============================================================================

C90 ckg ckg_n 5f

.subckt tgdff_1 D CK Q VDD VSS
C1 ckg ckg_n 7f
.ends

.subckt glatp_1 D CK Q VDD VSS
X0 gn1 CK ckg_n VSS sg13_lv_nmos w=0.42u l=0.13u
X1 VDD ckg_n ckg VDD sg13_lv_pmos w=0.64u l=0.13u
R0 ckg__1 ckg__2 12.5
Cw0 ckg ckg_n 1.5f
Cw1 ckg_n__2 ckg__1 2e-16
Cw2 ckg__2 ckg_n 0.0003p
Cw3 ckg VSS 4f
Cw4 CK ckg_n 0.9f
.ends

.SUBCKT glatn_1 D CK Q VDD VSS
C1 ckg ckg_n 3f
.ENDS
