* ==============================================================================
* fill_2.cdl : 2-site fill cell
* ==============================================================================
*
* Rails, NWell and pSD bands only, so the cell holds no device.

.SUBCKT fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS fill_2
