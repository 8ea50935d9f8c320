* startup_budget: the start-up injection budget of bias_core (design review R12), for
* the design notes. The plan asks I_inj >= C_gate dV / 5 us at ss_rhigh, -40 C.
*   cg_ng_ff, cg_ncas_ff   the gate capacitance on ng and on ncas (sum of the devices' Cgg at the
*                          normal operating point), fF
*   v_ng_mv, v_ncas_mv     the normal-state voltage of each net, mV
*   iinj_ng_na, iinj_ncas_na  the natives' current into each net at the start of the zero-state
*                          run (gate nets forced to the zero-current state), nA
*   cg_pg_ff, v_pg_mv      the same for pg, whose dV is VDD - pg
*   ipull_pg_na            MSTP's current out of pg at the start of the zero-state run, nA
*   need_ng_na, need_ncas_na, need_pg_na  C_gate dV / 5 us for each net, nA
*   ileak_ng_pa, ileak_ncas_pa, ileak_pg_pa  each start-up device's drain current in the normal
*                          state, off, pA
*   v_sn_mv                the sense node in the normal state, mV
* Needs --schematic (device names). Run as
*   signoff sim signoff/bias_core.toml startup_budget --schematic --corner ss_rhigh --at temp=-40
* Trim code 16. No row reads this bench.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias_core.spice
.param vdd=1.2
VDD vdd 0 {vdd}
* trim code 16, each TRIM input at 0 or VDD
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
.ic v(xdut.ng)=0 v(xdut.ncas)=0 v(xdut.nd)=0 v(xdut.pg)={vdd} v(xdut.pcas)={vdd}
* 1e12 ohm from every node to ground: without it the operating point at ss_rhigh, -40 C on the
* extracted layout missed every fallback in the kit's ngspice library, though its last iterate
* lay within 1e-4 of the solution. It draws 1 pA a volt, 1e-6 of a branch.
.options rshunt=1e12
.control
set point = "code 16"
.include $ROOT/benches/solve_op.inc
* one term for each of M2's fingers: the list follows netlist/bias_core.spice
let cg_ng = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_0.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_2.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_3.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_4.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_5.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_6.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_7.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_8.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_9.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_10.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_11.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_12.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_13.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_14.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xm2_15.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng = cg_ng + @m.xdut.xmbn1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cg_ng_ff = 1e15*cg_ng
print cg_ng_ff
let cg_ncas_ff = 1e15*(@m.xdut.xm1c.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xm2c_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmbn2_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmbn2_1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmdc_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmdc_1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc0_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc0_1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc1_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc1_1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc2_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc2_1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc3_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc3_1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc4_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc4_1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc5_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc5_1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc6_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc6_1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc7_0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmsc7_1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmpu.msky130_fd_pr__pfet_01v8_lvt[cgg])
print cg_ncas_ff
let v_ng_mv = 1000*v(xdut.ng)
let v_ncas_mv = 1000*v(xdut.ncas)
print v_ng_mv v_ncas_mv
let need_ng_na = 1e9*cg_ng_ff*1e-15*v(xdut.ng)/5e-6
let need_ncas_na = 1e9*cg_ncas_ff*1e-15*v(xdut.ncas)/5e-6
print need_ng_na need_ncas_na
* pg: the core's PMOS, MBP2, the DAC's base and both devices of every unit
let cg_pg = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xmbp2.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xmo_0.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xmo_1.msky130_fd_pr__pfet_01v8_lvt[cgg]
foreach unit 0_0 1_0 1_1 2_0 2_1 2_2 2_3 3_0 3_1 3_2 3_3 3_4 3_5 3_6 3_7 4_0 4_1 4_2 4_3 4_4 4_5 4_6 4_7 4_8 4_9 4_10 4_11 4_12 4_13 4_14 4_15
  let cg_pg = cg_pg + @m.xdut.xmu{$unit}a.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xmu{$unit}b.msky130_fd_pr__pfet_01v8_lvt[cgg]
end
let cg_pg_ff = 1e15*cg_pg
let v_pg_mv = 1000*v(xdut.pg)
let need_pg_na = 1e9*cg_pg*(v(vdd) - v(xdut.pg))/5e-6
print cg_pg_ff v_pg_mv need_pg_na
let ileak_pg_pa = 1e12*@m.xdut.xmstp.msky130_fd_pr__nfet_01v8_lvt[id]
print ileak_pg_pa
let ileak_ng_pa = 1e12*@m.xdut.xmst1.msky130_fd_pr__nfet_03v3_nvt[id]
let ileak_ncas_pa = 1e12*@m.xdut.xmst2.msky130_fd_pr__nfet_03v3_nvt[id]
let v_sn_mv = 1000*v(xdut.sn)
print ileak_ng_pa ileak_ncas_pa v_sn_mv
save all @m.xdut.xmst1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xmst2.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xmstp.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1n 20n
let i1 = @m.xdut.xmst1.msky130_fd_pr__nfet_03v3_nvt[id]
let i2 = @m.xdut.xmst2.msky130_fd_pr__nfet_03v3_nvt[id]
let iinj_ng_na = 1e9*i1[0]
let iinj_ncas_na = 1e9*i2[0]
let i3 = @m.xdut.xmstp.msky130_fd_pr__nfet_01v8_lvt[id]
let ipull_pg_na = 1e9*i3[0]
print iinj_ng_na iinj_ncas_na ipull_pg_na
.endc
.end
