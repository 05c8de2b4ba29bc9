* lef_check.cdl : schematic pins of the LEF writer's test cell

.SUBCKT lefcheck_1 A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Z A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
