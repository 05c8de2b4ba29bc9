* band_high_in: written by tests/cases/netlist_checks.py in the form of a KLayout LVS netlist

.SUBCKT band_high_in D CK Q VDD VSS
M$1 ckb CK VSS VSS sg13_lv_nmos L=0.1u W=1.0u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$2 ckb CK VDD VDD sg13_lv_pmos L=0.1u W=1.0u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$3 ckp ckb VSS VSS sg13_lv_nmos L=0.13u W=0.42u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$4 ckp ckb VDD VDD sg13_lv_pmos L=0.13u W=0.64u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$5 D ckp s VSS sg13_lv_nmos L=0.13u W=0.42u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$6 D ckb s VDD sg13_lv_pmos L=0.13u W=0.42u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$7 s ckb fn VSS sg13_lv_nmos L=0.13u W=0.15u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$8 fn Q VSS VSS sg13_lv_nmos L=0.13u W=0.15u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$9 s ckp fp VDD sg13_lv_pmos L=0.13u W=0.15u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$10 fp Q VDD VDD sg13_lv_pmos L=0.13u W=0.15u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$11 Q s VSS VSS sg13_lv_nmos L=0.13u W=0.74u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
M$12 Q s VDD VDD sg13_lv_pmos L=0.13u W=1.12u AS=0.1p AD=0.1p PS=1u
+ PD=1u rfmode=0
.ENDS band_high_in
