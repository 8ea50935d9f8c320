* psrr: each output's ripple for 1 V of ac on VDD at 1 MHz, and at 10 Hz for the line bench's check
* psrr_1mhz_db = -20 log10(|i_ac| / I_dc), printed once for each of the 8 outputs, IOUT0 first
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias_core.spice
.param vdd=1.2
VDD vdd 0 DC {vdd} AC 1
* trim code 16, each TRIM input at 0 or VDD so that it carries the ripple too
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
* Normal state. With ng and pg alone, one op at ff_rhigh found a second DC solution with
* every output near zero.
.nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5
* 1e12 ohm from every node to ground: without it the operating point at ss_rhigh, -40 C on the
* extracted layout missed every fallback in the kit's ngspice library, though its last iterate
* lay within 1e-4 of the solution. It draws 1 pA a volt, 1e-6 of a branch.
.options rshunt=1e12
.control
* I_dc of each output from the operating point
set point = "code 16"
.include $ROOT/benches/solve_op.inc
let x0 = i(vi0)
set idc0 = "$&x0"
let x1 = i(vi1)
set idc1 = "$&x1"
let x2 = i(vi2)
set idc2 = "$&x2"
let x3 = i(vi3)
set idc3 = "$&x3"
let x4 = i(vi4)
set idc4 = "$&x4"
let x5 = i(vi5)
set idc5 = "$&x5"
let x6 = i(vi6)
set idc6 = "$&x6"
let x7 = i(vi7)
set idc7 = "$&x7"
ac lin 1 10 10
let psrr_10hz_db = -20*log10(abs(i(vi0))/abs($idc0))
print psrr_10hz_db
let psrr_10hz_db = -20*log10(abs(i(vi1))/abs($idc1))
print psrr_10hz_db
let psrr_10hz_db = -20*log10(abs(i(vi2))/abs($idc2))
print psrr_10hz_db
let psrr_10hz_db = -20*log10(abs(i(vi3))/abs($idc3))
print psrr_10hz_db
let psrr_10hz_db = -20*log10(abs(i(vi4))/abs($idc4))
print psrr_10hz_db
let psrr_10hz_db = -20*log10(abs(i(vi5))/abs($idc5))
print psrr_10hz_db
let psrr_10hz_db = -20*log10(abs(i(vi6))/abs($idc6))
print psrr_10hz_db
let psrr_10hz_db = -20*log10(abs(i(vi7))/abs($idc7))
print psrr_10hz_db
ac lin 1 1meg 1meg
let psrr_1mhz_db = -20*log10(abs(i(vi0))/abs($idc0))
print psrr_1mhz_db
let psrr_1mhz_db = -20*log10(abs(i(vi1))/abs($idc1))
print psrr_1mhz_db
let psrr_1mhz_db = -20*log10(abs(i(vi2))/abs($idc2))
print psrr_1mhz_db
let psrr_1mhz_db = -20*log10(abs(i(vi3))/abs($idc3))
print psrr_1mhz_db
let psrr_1mhz_db = -20*log10(abs(i(vi4))/abs($idc4))
print psrr_1mhz_db
let psrr_1mhz_db = -20*log10(abs(i(vi5))/abs($idc5))
print psrr_1mhz_db
let psrr_1mhz_db = -20*log10(abs(i(vi6))/abs($idc6))
print psrr_1mhz_db
let psrr_1mhz_db = -20*log10(abs(i(vi7))/abs($idc7))
print psrr_1mhz_db
.endc
.end
