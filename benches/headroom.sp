* headroom: operating point of each stage of bias_core, for the headroom table of the design notes
* (design review R11). For one device of each kind of branch: vgs_DEV_mv (VSG for PMOS),
* vds_DEV_mv (VSD for PMOS; ngspice reports PMOS VSG, VSD and VDSAT as positive) and margin_DEV_mv = |VDS| - |VDSAT| in mV; a negative margin is a
* device out of saturation. Needs --schematic (device names). Run as
*   signoff sim signoff/bias_core.toml headroom --schematic --corner ss,sf --at temp=-40 --at vdd=1.1
* Loads: the receiving block's input diode on each output. At trim code 31 the DAC's largest
* current leaves the least headroom to the diode, the sinks and the DAC. No row reads this bench.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias_core.spice
.param vdd=1.2
VDD vdd 0 {vdd}
* trim code 31, every TRIM input at VDD
.param b0=1 b1=1 b2=1 b3=1 b4=1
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
set point = "code 31"
.include $ROOT/benches/solve_op.inc
let vgs_xm1_mv = 1000*@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xm1_mv = 1000*@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xm1_mv = 1000*(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xm1_mv vds_xm1_mv margin_xm1_mv
let vgs_xm1c_mv = 1000*@m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xm1c_mv = 1000*@m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xm1c_mv = 1000*(@m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xm1c_mv vds_xm1c_mv margin_xm1c_mv
let vgs_xm2_0_mv = 1000*@m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xm2_0_mv = 1000*@m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xm2_0_mv = 1000*(@m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xm2_0_mv vds_xm2_0_mv margin_xm2_0_mv
let vgs_xm2c_0_mv = 1000*@m.xdut.xm2c_0.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xm2c_0_mv = 1000*@m.xdut.xm2c_0.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xm2c_0_mv = 1000*(@m.xdut.xm2c_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2c_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xm2c_0_mv vds_xm2c_0_mv margin_xm2c_0_mv
let vgs_xmbn1_mv = 1000*@m.xdut.xmbn1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xmbn1_mv = 1000*@m.xdut.xmbn1.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xmbn1_mv = 1000*(@m.xdut.xmbn1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmbn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xmbn1_mv vds_xmbn1_mv margin_xmbn1_mv
let vgs_xmbn2_0_mv = 1000*@m.xdut.xmbn2_0.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xmbn2_0_mv = 1000*@m.xdut.xmbn2_0.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xmbn2_0_mv = 1000*(@m.xdut.xmbn2_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmbn2_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xmbn2_0_mv vds_xmbn2_0_mv margin_xmbn2_0_mv
let vgs_xmsn_mv = 1000*@m.xdut.xmsn.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xmsn_mv = 1000*@m.xdut.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xmsn_mv = 1000*(@m.xdut.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xmsn_mv vds_xmsn_mv margin_xmsn_mv
let vgs_xmd_0_mv = 1000*@m.xdut.xmd_0.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xmd_0_mv = 1000*@m.xdut.xmd_0.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xmd_0_mv = 1000*(@m.xdut.xmd_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmd_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xmd_0_mv vds_xmd_0_mv margin_xmd_0_mv
let vgs_xmdc_0_mv = 1000*@m.xdut.xmdc_0.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xmdc_0_mv = 1000*@m.xdut.xmdc_0.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xmdc_0_mv = 1000*(@m.xdut.xmdc_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmdc_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xmdc_0_mv vds_xmdc_0_mv margin_xmdc_0_mv
let vgs_xms0_0_mv = 1000*@m.xdut.xms0_0.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xms0_0_mv = 1000*@m.xdut.xms0_0.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xms0_0_mv = 1000*(@m.xdut.xms0_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xms0_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xms0_0_mv vds_xms0_0_mv margin_xms0_0_mv
let vgs_xmsc0_0_mv = 1000*@m.xdut.xmsc0_0.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_xmsc0_0_mv = 1000*@m.xdut.xmsc0_0.msky130_fd_pr__nfet_01v8_lvt[vds]
let margin_xmsc0_0_mv = 1000*(@m.xdut.xmsc0_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmsc0_0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print vgs_xmsc0_0_mv vds_xmsc0_0_mv margin_xmsc0_0_mv
let vgs_xm3_mv = 1000*@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xm3_mv = 1000*@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xm3_mv = 1000*(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vgs_xm3_mv vds_xm3_mv margin_xm3_mv
let vgs_xm3c_mv = 1000*@m.xdut.xm3c.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xm3c_mv = 1000*@m.xdut.xm3c.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xm3c_mv = 1000*(@m.xdut.xm3c.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xm3c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vgs_xm3c_mv vds_xm3c_mv margin_xm3c_mv
let vgs_xm4_mv = 1000*@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xm4_mv = 1000*@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xm4_mv = 1000*(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vgs_xm4_mv vds_xm4_mv margin_xm4_mv
let vgs_xm4c_mv = 1000*@m.xdut.xm4c.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xm4c_mv = 1000*@m.xdut.xm4c.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xm4c_mv = 1000*(@m.xdut.xm4c.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xm4c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vgs_xm4c_mv vds_xm4c_mv margin_xm4c_mv
let vgs_xmbp1_mv = 1000*@m.xdut.xmbp1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xmbp1_mv = 1000*@m.xdut.xmbp1.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xmbp1_mv = 1000*(@m.xdut.xmbp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmbp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vgs_xmbp1_mv vds_xmbp1_mv margin_xmbp1_mv
let vgs_xmbp2_mv = 1000*@m.xdut.xmbp2.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xmbp2_mv = 1000*@m.xdut.xmbp2.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xmbp2_mv = 1000*(@m.xdut.xmbp2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmbp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vgs_xmbp2_mv vds_xmbp2_mv margin_xmbp2_mv
let vgs_xmpu_mv = 1000*@m.xdut.xmpu.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xmpu_mv = 1000*@m.xdut.xmpu.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xmpu_mv = 1000*(@m.xdut.xmpu.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmpu.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vgs_xmpu_mv vds_xmpu_mv margin_xmpu_mv
let vgs_xmo_0_mv = 1000*@m.xdut.xmo_0.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xmo_0_mv = 1000*@m.xdut.xmo_0.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xmo_0_mv = 1000*(@m.xdut.xmo_0.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmo_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vgs_xmo_0_mv vds_xmo_0_mv margin_xmo_0_mv
let vgs_xmoc_0_mv = 1000*@m.xdut.xmoc_0.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xmoc_0_mv = 1000*@m.xdut.xmoc_0.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xmoc_0_mv = 1000*(@m.xdut.xmoc_0.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmoc_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vgs_xmoc_0_mv vds_xmoc_0_mv margin_xmoc_0_mv
* A unit of the MSB is two devices in series that act as one of twice the length, A in triode
* from VDD, so only B has a margin. The switch works in triode too, and its drop is the figure.
let vgs_xmu4_0a_mv = 1000*@m.xdut.xmu4_0a.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xmu4_0a_mv = 1000*@m.xdut.xmu4_0a.msky130_fd_pr__pfet_01v8_lvt[vds]
print vgs_xmu4_0a_mv vds_xmu4_0a_mv
let vgs_xmu4_0b_mv = 1000*@m.xdut.xmu4_0b.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xmu4_0b_mv = 1000*@m.xdut.xmu4_0b.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xmu4_0b_mv = 1000*(@m.xdut.xmu4_0b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmu4_0b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print vgs_xmu4_0b_mv vds_xmu4_0b_mv margin_xmu4_0b_mv
let vgs_xmsw4_0_mv = 1000*@m.xdut.xmsw4_0.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_xmsw4_0_mv = 1000*@m.xdut.xmsw4_0.msky130_fd_pr__pfet_01v8_lvt[vds]
print vgs_xmsw4_0_mv vds_xmsw4_0_mv
let iout_na = 1e9*i(vi0)
print iout_na
let vout_mv = 1000*v(IOUT0)
print vout_mv
let v_ncas_mv = 1000*v(xdut.ncas)
let v_pcas_mv = 1000*v(xdut.pcas)
print v_ncas_mv v_pcas_mv
.endc
.end
