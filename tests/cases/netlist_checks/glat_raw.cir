* glat_raw: written by tests/cases/netlist_checks.py in the form of a KLayout LVS netlist

.SUBCKT glat_raw D E CK Q VDD VSS
M$1 ckg_n CK x VSS sg13_lv_nmos L=0.13u W=0.42u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$2 x E VSS VSS sg13_lv_nmos L=0.13u W=0.42u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$3 ckg_n CK VDD VDD sg13_lv_pmos L=0.13u W=0.64u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$4 ckg_n E VDD VDD sg13_lv_pmos L=0.13u W=0.64u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$5 ckg ckg_n VSS VSS sg13_lv_nmos L=0.13u W=0.42u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$6 ckg ckg_n VDD VDD sg13_lv_pmos L=0.13u W=0.64u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$7 D CK s VSS sg13_lv_nmos L=0.13u W=0.42u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$8 D ckg_n s VDD sg13_lv_pmos L=0.13u W=0.42u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$9 s ckg_n fn VSS sg13_lv_nmos L=0.13u W=0.15u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$10 fn Q VSS VSS sg13_lv_nmos L=0.13u W=0.15u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$11 s ckg fp VDD sg13_lv_pmos L=0.13u W=0.15u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$12 fp Q VDD VDD sg13_lv_pmos L=0.13u W=0.15u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$13 Q s VSS VSS sg13_lv_nmos L=0.13u W=0.74u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$14 Q s VDD VDD sg13_lv_pmos L=0.13u W=1.12u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
.ENDS glat_raw
