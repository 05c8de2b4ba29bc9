* ==============================================================================
* tapend_1.cdl : slice tap and end cell
* ==============================================================================
*
* One ntap under VDD and one ptap under VSS. The ties are wires, so the cell
* holds no device.

.SUBCKT tapend_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS tapend_1
