* line_stages: the share of each stage in the line sensitivity of bias_core (design review R7),
* for the design notes. Over VDD 1.1 to 1.4 V, each figure is 100 (max - min) / value at 1.2 V / 0.3 V:
*   core_line_pct_per_v  the core's branch current, I(M1)
*   feed_line_pct_per_v  the trim DAC's own share: I(diode) / I(M1)
*   sink_line_pct_per_v  the sinks' own share: I(IOUT0) / I(diode)
*   out_line_pct_per_v   the whole chain at IOUT0, as the line bench measures it
* Needs --schematic (device names). Run as
*   signoff sim signoff/bias_core.toml line_stages --schematic --at temp=-40,27,85
* Loads: the receiving block's input diode on each output. Trim code 16. No row reads this bench.
* VDD rises from 1.1 to 1.4 V in 300 ms, as in the line bench and for its reason.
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
* Normal state. With ng and pg alone, one op at ff_rhigh found a second DC solution with
* every output near zero.
.nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5
* 1e12 ohm from every node to ground: without it the operating point at ss_rhigh, -40 C on the
* extracted layout missed every fallback in the kit's ngspice library, though its last iterate
* lay within 1e-4 of the solution. It draws 1 pA a volt, 1e-6 of a branch.
.options rshunt=1e12
.control
save all @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmdc_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmdc_1.msky130_fd_pr__nfet_01v8_lvt[id]
* each stage's figure at 1.2 V, from the operating point at vdd
set point = "code 16"
.include $ROOT/benches/solve_op.inc
let x = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
set core12 = "$&x"
let x = (@m.xdut.xmdc_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmdc_1.msky130_fd_pr__nfet_01v8_lvt[id])/@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
set feed12 = "$&x"
let x = i(vi0)/(@m.xdut.xmdc_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmdc_1.msky130_fd_pr__nfet_01v8_lvt[id])
set sink12 = "$&x"
let x = i(vi0)
set out12 = "$&x"
* 3 ms steps, 1/100 of the ramp
tran 3m 300m 0 3m
let icore = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let idiode = @m.xdut.xmdc_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmdc_1.msky130_fd_pr__nfet_01v8_lvt[id]
let q = icore
let core_line_pct_per_v = 100*(vecmax(q) - vecmin(q))/$core12/0.3
print core_line_pct_per_v
let q = idiode/icore
let feed_line_pct_per_v = 100*(vecmax(q) - vecmin(q))/$feed12/0.3
print feed_line_pct_per_v
let q = i(vi0)/idiode
let sink_line_pct_per_v = 100*(vecmax(q) - vecmin(q))/$sink12/0.3
print sink_line_pct_per_v
let q = i(vi0)
let out_line_pct_per_v = 100*(vecmax(q) - vecmin(q))/$out12/0.3
print out_line_pct_per_v
.endc
.end
