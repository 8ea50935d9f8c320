* bias_core: constant-gm bias reference with a 5-bit trim DAC, SKY130, VDD 1.2 V.
* Written by `sentrim size specs/bias_1u.toml` (src/sentrim/size/) from the device tables;
* edit the design spec, not this file. The model behind the sizes and its check against
* ngspice are in reports/model_vs_sim.md.
* This netlist is the one source of every size: the layout writer reads each finger's W and L
* and the resistor's segments, W and L from it alone.
* Ports: VDD VSS TRIM0 ... TRIM4 IOUT0 ... IOUT7 (TRIM4 the MSB, CMOS levels; NMOS sinks of
* 1 uA each at tt, 27 C once trimmed).
* Nets labelled in the layout's top cell: the gate nets ng pg ncas pcas nd, and nr, R1's top.
* Refined against ngspice by cobyla: 110 evaluations, best at 110,
* one session a corner (tt, ff_rhigh, ss_rlow, ss, sf, ss_rhigh), under numpy 2.4.6, scipy 1.17.1, optuna 5.1.0.
.subckt bias_core VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7
* Beta-multiplier core: M1 diode (1x) and M2 (16 parallel, K = 16) with R1 in its source;
* low-voltage cascodes M1C, M2C (gate ncas); PMOS mirror M3/M4 with cascodes M3C/M4C (gate pcas).
XM1 n1d ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM1C ng ncas n1d VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XM2_0 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_1 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_2 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_3 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_4 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_5 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_6 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_7 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_8 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_9 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_10 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_11 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_12 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_13 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_14 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2_15 n2d ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=2.375 l=14.95
XM2C_0 pg ncas n2d VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XR1 nr VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=204.825
XM3 p3d pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17.14 l=13.8
XM3C pg pcas p3d VDD sky130_fd_pr__pfet_01v8_lvt w=20.7 l=1
XM4 p4d pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17.14 l=13.8
XM4C ng pcas p4d VDD sky130_fd_pr__pfet_01v8_lvt w=20.7 l=1
* Cascode bias: pcas from MBN1 (mirror of M1) into the PMOS diode MBP1; ncas from MBP2
* (mirror of M3) into the NMOS diode MBN2, two devices in series.
XMBN1 pcas ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8.605
XMBP1 pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMBP2 ncas pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.555 l=7.74
XMBN2_0 ncas ncas nbn2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.095 l=12.98
XMBN2_1 nbn2 ncas VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.095 l=12.98
* Start-up: while sn is high, the natives MST1 and MST2 inject from VDD into ng and ncas,
* and MSTP pulls pg down, which carries the DAC's units.
* MSN (gate nd) and MSN2 (gate ncas) in series pull sn low once the outputs' diode
* carries current and the cascode bias is up; MPU (gate ncas) is the weak pull-up of sn.
XMST1 VDD sn ng VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8
XMST2 VDD sn ncas VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8
XMPU sn ncas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XMSN sn nd snx VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XMSN2 snx ncas VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XMSTP pg sn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
* Power-up hold: MPH holds sn high after each rise of VDD until MHC has charged hold.
* The native MHD lets hold fall with VDD, so a short power-down empties it; nd keeps
* charge then, and the sense alone would let go at a few % of I_op.
XMHC hold VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMHD VDD hold hold VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8
XMCH VSS hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=18
XMPH sn hold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
* Trim DAC: the base MO (2 fingers) and the units MUk_j (2^k for bit k) mirror M3;
* each unit is two devices in series, MUk_jA from VDD to mk and MUk_jB from mk to uk;
* the switches MSWk_j (gate tbk, TRIMk inverted by MIPk and MINk) join bit k's units to po,
* and the cascodes MOC (gate pcas) feed the NMOS diode.
XMO_0 po pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.085 l=13.1
XMOC_0 nd pcas po VDD sky130_fd_pr__pfet_01v8_lvt w=20.7 l=1
XMO_1 po pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.085 l=13.1
XMOC_1 nd pcas po VDD sky130_fd_pr__pfet_01v8_lvt w=20.7 l=1
XMU0_0A m0 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU0_0B u0 pg m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU1_0A m1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU1_0B u1 pg m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU1_1A m1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU1_1B u1 pg m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU2_0A m2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU2_0B u2 pg m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU2_1A m2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU2_1B u2 pg m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU2_2A m2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU2_2B u2 pg m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU2_3A m2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU2_3B u2 pg m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_0A m3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_0B u3 pg m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_1A m3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_1B u3 pg m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_2A m3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_2B u3 pg m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_3A m3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_3B u3 pg m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_4A m3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_4B u3 pg m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_5A m3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_5B u3 pg m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_6A m3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_6B u3 pg m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_7A m3 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU3_7B u3 pg m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_0A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_0B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_1A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_1B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_2A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_2B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_3A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_3B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_4A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_4B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_5A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_5B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_6A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_6B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_7A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_7B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_8A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_8B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_9A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_9B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_10A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_10B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_11A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_11B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_12A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_12B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_13A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_13B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_14A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_14B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_15A m4 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMU4_15B u4 pg m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=19.95
XMSW0_0 po tb0 u0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW1_0 po tb1 u1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW1_1 po tb1 u1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW2_0 po tb2 u2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW2_1 po tb2 u2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW2_2 po tb2 u2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW2_3 po tb2 u2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW3_0 po tb3 u3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW3_1 po tb3 u3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW3_2 po tb3 u3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW3_3 po tb3 u3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW3_4 po tb3 u3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW3_5 po tb3 u3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW3_6 po tb3 u3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW3_7 po tb3 u3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_0 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_1 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_2 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_3 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_4 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_5 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_6 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_7 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_8 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_9 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_10 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_11 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_12 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_13 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_14 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMSW4_15 po tb4 u4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMIP0 tb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMIN0 tb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMIP1 tb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMIN1 tb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMIP2 tb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMIN2 tb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMIP3 tb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMIN3 tb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMIP4 tb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
XMIN4 tb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
* Cascoded NMOS diode: MD, 4 fingers, its gate nd at the top of the cascode MDC (gate ncas).
XMD_0 dd nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.12 l=11.75
XMD_1 dd nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.12 l=11.75
XMD_2 dd nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.12 l=11.75
XMD_3 dd nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.12 l=11.75
XMDC_0 nd ncas dd VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMDC_1 nd ncas dd VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
* Eight cascoded sinks: MSk, 4 fingers of the diode's finger size; MSCk cascodes (gate ncas).
XMS0_0 s0 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS0_1 s0 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS0_2 s0 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS0_3 s0 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMSC0_0 IOUT0 ncas s0 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMSC0_1 IOUT0 ncas s0 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMS1_0 s1 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS1_1 s1 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS1_2 s1 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS1_3 s1 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMSC1_0 IOUT1 ncas s1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMSC1_1 IOUT1 ncas s1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMS2_0 s2 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS2_1 s2 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS2_2 s2 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS2_3 s2 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMSC2_0 IOUT2 ncas s2 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMSC2_1 IOUT2 ncas s2 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMS3_0 s3 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS3_1 s3 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS3_2 s3 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS3_3 s3 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMSC3_0 IOUT3 ncas s3 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMSC3_1 IOUT3 ncas s3 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMS4_0 s4 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS4_1 s4 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS4_2 s4 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS4_3 s4 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMSC4_0 IOUT4 ncas s4 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMSC4_1 IOUT4 ncas s4 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMS5_0 s5 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS5_1 s5 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS5_2 s5 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS5_3 s5 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMSC5_0 IOUT5 ncas s5 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMSC5_1 IOUT5 ncas s5 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMS6_0 s6 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS6_1 s6 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS6_2 s6 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS6_3 s6 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMSC6_0 IOUT6 ncas s6 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMSC6_1 IOUT6 ncas s6 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMS7_0 s7 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS7_1 s7 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS7_2 s7 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMS7_3 s7 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=11.75
XMSC7_0 IOUT7 ncas s7 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
XMSC7_1 IOUT7 ncas s7 VSS sky130_fd_pr__nfet_01v8_lvt w=5.4 l=1
.ends bias_core
