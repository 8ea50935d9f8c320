* trim: the 8 outputs and the core's gate nets at each of the 32 trim codes, for benches/trim_post.py
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias_core.spice
.param vdd=1.2
VDD vdd 0 {vdd}
* trim inputs, each at 0 or VDD
.param b0=0 b1=0 b2=0 b3=0 b4=0
ET0 TRIM0 0 vdd 0 {b0}
ET1 TRIM1 0 vdd 0 {b1}
ET2 TRIM2 0 vdd 0 {b2}
ET3 TRIM3 0 vdd 0 {b3}
ET4 TRIM4 0 vdd 0 {b4}
XDUT vdd 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 bias_core
* loads, the receiving block's input diode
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
* normal state, as in benches/dac.sp
.nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5
* 1 pA a volt to ground from every node, as in benches/dac.sp
.options rshunt=1e12
.control
* The code moves by alter of the sources that drive the trim inputs, with no reset. A reset
* loads the circuit again, and a die took 10.9 s that way against 5.7 s, with equal currents
* (run J4 of the design notes).
* Row 32 reads code 0 again after 32 operating points, and must equal row 0.
* Vectors made before the first op live in the constants plot. A let in a later plot writes to
* a constant of the same name, so the table's names differ from theirs.
let codes = vector(33)*0 - 1
let cur0 = vector(33)*0
let cur1 = vector(33)*0
let cur2 = vector(33)*0
let cur3 = vector(33)*0
let cur4 = vector(33)*0
let cur5 = vector(33)*0
let cur6 = vector(33)*0
let cur7 = vector(33)*0
let vvdd = vector(33)*0
let vng = vector(33)*0
let vpg = vector(33)*0
let vncas = vector(33)*0
let vpcas = vector(33)*0
let vnd = vector(33)*0
let vnr = vector(33)*0
let n = 0
let k = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
while n < 33
  let k = n % 32
  let bit0 = k % 2
  let bit1 = floor(k/2) % 2
  let bit2 = floor(k/4) % 2
  let bit3 = floor(k/8) % 2
  let bit4 = floor(k/16) % 2
  alter et0 gain = $&bit0
  alter et1 gain = $&bit1
  alter et2 gain = $&bit2
  alter et3 gain = $&bit3
  alter et4 gain = $&bit4
  set point = "code $&k"
  .include $ROOT/benches/solve_op.inc
  let cur0[n] = i(vi0)
  let cur1[n] = i(vi1)
  let cur2[n] = i(vi2)
  let cur3[n] = i(vi3)
  let cur4[n] = i(vi4)
  let cur5[n] = i(vi5)
  let cur6[n] = i(vi6)
  let cur7[n] = i(vi7)
  let vvdd[n] = v(vdd)
  let vng[n] = v(xdut.ng)
  let vpg[n] = v(xdut.pg)
  let vncas[n] = v(xdut.ncas)
  let vpcas[n] = v(xdut.pcas)
  let vnd[n] = v(xdut.nd)
  let vnr[n] = v(xdut.nr)
  let codes[n] = k
  let n = n + 1
end
* wrdata writes the plot's scale first, so the row number becomes the scale of a new plot
setplot new
let row = vector(33)
let code = const.codes
let out0 = const.cur0
let out1 = const.cur1
let out2 = const.cur2
let out3 = const.cur3
let out4 = const.cur4
let out5 = const.cur5
let out6 = const.cur6
let out7 = const.cur7
let vdd = const.vvdd
let ng = const.vng
let pg = const.vpg
let ncas = const.vncas
let pcas = const.vpcas
let nd = const.vnd
let nr = const.vnr
setscale row
set wr_singlescale
set wr_vecnames
wrdata trim_codes.txt code out0 out1 out2 out3 out4 out5 out6 out7 vdd ng pg ncas pcas nd nr
.endc
.end
