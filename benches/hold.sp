* hold : storage nodes and Q of the gated cells through long CK stops
* ==============================================================================
* hold.sp : storage nodes and Q of the gated cells through long CK stops
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* CK rises at 20 ns and then stops for 200.1 us at each level in turn: high, low,
* high, low. drise moves 10 ns after each rising edge, against the value that the
* flip-flops and glatn_1 have just closed on, and dfall 10 ns after each falling
* edge, against the value that glatp_1 has just closed on. Each cell so has Q = 0
* and Q = 1 at both CK levels, and each latch follows D at its open level.
*
* Both D start high and fall at 10 ns. The DC solution can leave a gated cell at a
* balanced point with Q near VDD/2 (glatn_1 with D low, glatp_1 and gdff_1 with D
* high), which the transient keeps until an input moves, and a first CK edge was
* seen to resolve it the wrong way. The D edge at 10 ns moves every cell off that
* point before CK rises, and writes 0 into glatn_1 and the flip-flop masters.
.param tedge=50p start=10n lead=20n span=200.1u move=10n
VCKIN ckin  0 PWL(0 0  {lead} 0  {lead+tedge} {vdd}
+ {lead+span} {vdd}  {lead+span+tedge} 0
+ {lead+2*span} 0  {lead+2*span+tedge} {vdd}
+ {lead+3*span} {vdd}  {lead+3*span+tedge} 0)
VDRISE drise 0 PWL(0 {vdd}  {start} {vdd}  {start+tedge} 0
+ {lead+move} 0  {lead+move+tedge} {vdd}
+ {lead+2*span+move} {vdd}  {lead+2*span+move+tedge} 0)
VDFALL dfall 0 PWL(0 {vdd}  {start} {vdd}  {start+tedge} 0
+ {lead+span+move} 0  {lead+span+move+tedge} {vdd}
+ {lead+3*span+move} {vdd}  {lead+3*span+move+tedge} 0)

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

VVSS VSS  0 0
VPWR vpwr 0 {vdd}

XCKG ckg ckin  vpwr VSS sg13g2_buf_1
XDG  dg  drise vpwr VSS sg13g2_buf_1
XCKT ckt ckin  vpwr VSS sg13g2_buf_1
XDT  dt  drise vpwr VSS sg13g2_buf_1
XCKP ckp ckin  vpwr VSS sg13g2_buf_1
XDP  dp  dfall vpwr VSS sg13g2_buf_1
XCKN ckn ckin  vpwr VSS sg13g2_buf_1
XDN  dn  drise vpwr VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Cells and their loads
* ------------------------------------------------------------------------------

XG  dg ckg qg vpwr VSS gdff_1
XT  dt ckt qt vpwr VSS tgdff_1
XP  dp ckp qp vpwr VSS glatp_1
XN  dn ckn qn vpwr VSS glatn_1
XLG lg qg vpwr VSS sg13g2_inv_1
XLT lt qt vpwr VSS sg13g2_inv_1
XLP lp qp vpwr VSS sg13g2_inv_1
XLN ln qn vpwr VSS sg13g2_inv_1

* The step is held to 1 us at most, so a leak that moves a node over 10 us is
* still drawn by ten samples or more. The 800 us run then takes about a thousand
* points; a limit of 100 ns gave the same counts at four times the run time.
.tran 1n {lead+4*span} 0 1u

* Columns under the names that wilqa/sim/hold.py reads. Twelve digits keep the
* picosecond steps at an edge near 800 us apart in time.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata hold_waves.txt v(ckin) v(drise) v(dfall) v(qg) v(xg.m) v(xg.s) v(qt) v(xt.m) v(xt.s) v(qp) v(xp.s) v(qn) v(xn.s)
.endc
.end
