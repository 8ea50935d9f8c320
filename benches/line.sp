* line: line sensitivity of each output of bias_core over VDD 1.1 to 1.4 V
* line_pct_per_v = 100 (max - min of the output over VDD 1.1 to 1.4 V) / I(1.2 V) / 0.3 V,
* printed once for each of the 8 outputs, IOUT0 first, at trim code 16.
* Loads: diode-connected pfet_01v8_lvt W 2 um, L 1 um from VDD, 0 V source each.
* VDD rises from 1.1 to 1.4 V in 300 ms, slow enough that gate charging moves no output by 1e-5.
* A DC sweep took dynamic gmin stepping at nearly every point, and at some points that landed on a
* false root of the resistor's voltage-dependent body (its node near 4e8 V, line 334 %/V, design
* notes). A transient point that does not converge cuts its step instead.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias_core.spice
.param vdd=1.2
VDD vdd 0 DC {vdd} PWL(0 1.1 300m 1.4)
* trim code 16, each TRIM input at 0 or VDD so that it follows the ramp
.param b0=0 b1=0 b2=0 b3=0 b4=1
ET0 TRIM0 0 vdd 0 {b0}
ET1 TRIM1 0 vdd 0 {b1}
ET2 TRIM2 0 vdd 0 {b2}
ET3 TRIM3 0 vdd 0 {b3}
ET4 TRIM4 0 vdd 0 {b4}
XDUT vdd 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 bias_core
XL0 g0 g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
VI0 g0 IOUT0 0
XL1 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
VI1 g1 IOUT1 0
XL2 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
VI2 g2 IOUT2 0
XL3 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
VI3 g3 IOUT3 0
XL4 g4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
VI4 g4 IOUT4 0
XL5 g5 g5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
VI5 g5 IOUT5 0
XL6 g6 g6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
VI6 g6 IOUT6 0
XL7 g7 g7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
VI7 g7 IOUT7 0
* Normal state, for the first point of the sweep. With ng and pg alone, one op at ff_rhigh
* found a second DC solution with every output near zero.
.nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5
* 1e12 ohm from every node to ground: without it the operating point at ss_rhigh, -40 C on the
* extracted layout missed every fallback in the kit's ngspice library, though its last iterate
* lay within 1e-4 of the solution. It draws 1 pA a volt, 1e-6 of a branch.
.options rshunt=1e12
.control
* I(1.2 V) of each output, from the operating point at vdd
set point = "code 16"
.include $ROOT/benches/solve_op.inc
let x0 = i(vi0)
set i12_0 = "$&x0"
let x1 = i(vi1)
set i12_1 = "$&x1"
let x2 = i(vi2)
set i12_2 = "$&x2"
let x3 = i(vi3)
set i12_3 = "$&x3"
let x4 = i(vi4)
set i12_4 = "$&x4"
let x5 = i(vi5)
set i12_5 = "$&x5"
let x6 = i(vi6)
set i12_6 = "$&x6"
let x7 = i(vi7)
set i12_7 = "$&x7"
* 3 ms steps, 1/100 of the ramp
tran 3m 300m 0 3m
* the ramp's own operating point and steps can reach the false root too
set point = "the ramp"
.include $ROOT/benches/nr_rails.inc
let line_pct_per_v = 100*(vecmax(i(vi0)) - vecmin(i(vi0)))/$i12_0/0.3
print line_pct_per_v
let line_pct_per_v = 100*(vecmax(i(vi1)) - vecmin(i(vi1)))/$i12_1/0.3
print line_pct_per_v
let line_pct_per_v = 100*(vecmax(i(vi2)) - vecmin(i(vi2)))/$i12_2/0.3
print line_pct_per_v
let line_pct_per_v = 100*(vecmax(i(vi3)) - vecmin(i(vi3)))/$i12_3/0.3
print line_pct_per_v
let line_pct_per_v = 100*(vecmax(i(vi4)) - vecmin(i(vi4)))/$i12_4/0.3
print line_pct_per_v
let line_pct_per_v = 100*(vecmax(i(vi5)) - vecmin(i(vi5)))/$i12_5/0.3
print line_pct_per_v
let line_pct_per_v = 100*(vecmax(i(vi6)) - vecmin(i(vi6)))/$i12_6/0.3
print line_pct_per_v
let line_pct_per_v = 100*(vecmax(i(vi7)) - vecmin(i(vi7)))/$i12_7/0.3
print line_pct_per_v
.endc
.end
