* gating : gated flip-flops against CK edges, idle clock and idle energy
* ==============================================================================
* gating.sp : gated flip-flops against CK edges, idle clock and idle energy
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* CK rises at 10 ns and every 20 ns after, high for 10 ns. D never moves within
* 3 ns of a rising edge. Up to 110 ns D pulses while CK is high and while it is
* low, at both Q levels. From 110 to 430 ns D leaves Q after two or more idle
* cycles, in both senses, twice with CK high and twice with CK low. From 435 ns
* D rests at 0 and then at 1 for four cycles each, for the idle energy.
.param period=20n tedge=50p
VCKIN ckin 0 PULSE(0 {vdd} 10n {tedge} {tedge} 10n {period})
VDIN  din  0 PWL(0 0  25n 0  25.05n {vdd}
+ 53n {vdd}  53.05n 0  57n 0  57.05n {vdd}
+ 63n {vdd}  63.05n 0  66n 0  66.05n {vdd}
+ 85n {vdd}  85.05n 0
+ 93n 0  93.05n {vdd}  97n {vdd}  97.05n 0
+ 103n 0  103.05n {vdd}  106n {vdd}  106.05n 0
+ 175n 0  175.05n {vdd}
+ 255n {vdd}  255.05n 0
+ 343n 0  343.05n {vdd}
+ 423n {vdd}  423.05n 0
+ 523n 0  523.05n {vdd})

* ------------------------------------------------------------------------------
* Drivers, each on its own supply
* ------------------------------------------------------------------------------

VVSS VSS  0 0
VCKG vckg 0 {vdd}
VDG  vdg  0 {vdd}
VCKT vckt 0 {vdd}
VDT  vdt  0 {vdd}
VCKU vcku 0 {vdd}
VDU  vdu  0 {vdd}

XCKG ckg ckin vckg VSS sg13g2_buf_1
XDG  dg  din  vdg  VSS sg13g2_buf_1
XCKT ckt ckin vckt VSS sg13g2_buf_1
XDT  dt  din  vdt  VSS sg13g2_buf_1
XCKU cku ckin vcku VSS sg13g2_buf_1
XDU  du  din  vdu  VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Flip-flops and their loads
* ------------------------------------------------------------------------------

VG  vg 0 {vdd}
VT  vt 0 {vdd}
VL  vl 0 {vdd}
XG  dg ckg qg vg VSS gdff_1
XT  dt ckt qt vt VSS tgdff_1
XLG lg qg vl VSS sg13g2_inv_1
XLT lt qt vl VSS sg13g2_inv_1

.tran 50p 620n

* Columns under the names that wilqa/sim/gating.py reads
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata gating_waves.txt v(ckg) v(dg) v(qg) v(xg.ckgm) v(xg.ckgm_n) v(xg.ckgs) v(xg.ckgs_n) v(ckt) v(dt) v(qt) i(vg) i(vckg) i(vdg) i(vt) i(vckt) i(vdt) i(vcku) i(vdu)
.endc
.end
