* dac: mean output current at each of the 32 trim codes, for benches/dac_post.py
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
* Normal state. With ng and pg alone, one operating point at ff_rhigh landed on a second DC
* solution with every output near zero.
.nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5
* 1e12 ohm from every node to ground: without it the operating point at ss_rhigh, -40 C on the
* extracted layout missed every fallback in the kit's ngspice library, though its last iterate
* lay within 1e-4 of the solution. It draws 1 pA a volt, 1e-6 of a branch.
.options rshunt=1e12
.control
* The code moves by alter of the sources that drive the trim inputs, with no reset, as in
* benches/trim.sp. At sf, -40 C on the extracted layout code 12 took gmin stepping to a false root
* of R1's body, nr at 9.6e7 V and the outputs near 22 nA, with a reset and without.
* Made in the constants plot before the first op, so that they outlive each op's own plot.
* codes starts at -1, so a code that the loop never reached fails in dac_post.py.
let codes = vector(32)*0 - 1
let means = vector(32)*0
let vvdd = vector(32)*0
let vnr = vector(32)*0
let k = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
while k < 32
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
  let means[k] = (i(vi0)+i(vi1)+i(vi2)+i(vi3)+i(vi4)+i(vi5)+i(vi6)+i(vi7))/8
  let vvdd[k] = v(vdd)
  let vnr[k] = v(xdut.nr)
  let codes[k] = k
  let k = k + 1
end
* wrdata writes a plot's scale as its first column, so the codes become the scale of a new plot
setplot new
let code = const.codes
let mean = const.means
let vdd = const.vvdd
let nr = const.vnr
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac_codes.txt mean vdd nr
.endc
.end
