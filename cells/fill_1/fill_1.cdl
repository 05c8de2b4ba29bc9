* ==============================================================================
* fill_1.cdl : 1-site fill cell
* ==============================================================================
*
* Rails, NWell and pSD bands only, so the cell holds no device.

.SUBCKT fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS fill_1
