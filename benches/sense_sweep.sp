* sense_sweep: the start-up sense node sn and the pull-down MSTP's current at each of the 32 codes
* Schematic only (`--schematic`): sn is no labelled net and @m names the schematic's devices.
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
let snv = vector(32)*0
let leak = vector(32)*0
let k = 0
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
  let snv[k] = v(xdut.sn)
  let leak[k] = abs(@m.xdut.xmstp.msky130_fd_pr__nfet_01v8_lvt[id])
  let k = k + 1
end
let sn_max_mv = 1e3*vecmax(const.snv)
print sn_max_mv
let sn_code0_mv = 1e3*const.snv[0]
print sn_code0_mv
let mstp_leak_max_pa = 1e12*vecmax(const.leak)
print mstp_leak_max_pa
let mstp_leak_code0_pa = 1e12*const.leak[0]
print mstp_leak_code0_pa
.endc
.end
