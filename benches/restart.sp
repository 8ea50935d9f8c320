* restart: a 1 us ramp after a power-down of the settled block, at trim codes 0, 16 and 31
* From the normal state at vdd the supply falls to 0 V in tf, stays off for toff and ramps back
* to vdd in 1 us. Four runs a code, tf 1 and 10 us by toff 1 and 20 us, each 200 us past the
* ramp. Each writes VDD, the labelled gate nets and each output over its I_op in
* restart_fFALL_oOFF_cCODE.txt, and restart_post.py prints t90 from the second ramp's end.
* A duty-cycled receiver turns its supply off and on, so the gate nets may keep charge from the
* last time the block ran. The start-up bench always begins from an empty block.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias_core.spice
.param vdd=1.2
.param tf=1u toff=1u t0=2u
.options method=gear
VDD vdd 0 PWL(0 {vdd} {t0} {vdd} {t0+tf} 0 {t0+tf+toff} 0 {t0+tf+toff+1u} {vdd})
* Time steps. Breakpoints every aq through the fall and the off time, and every bq from the
* ramp's start for bn periods of four, on nodes that carry nothing else; ngspice cuts its step to
* a tenth after each. Elsewhere gear's error control runs under a loose maximum step. Halving
* every step moved no t90 by more than 0.002 us on the rows' 29 points (run SU3).
.param aq=100n an=1 bq=40n bn=1
VBRK brk 0 PULSE(0 1 {t0} {aq} {aq} {aq} {4*aq} {an})
RBRK brk 0 1k
VBRK2 brk2 0 PULSE(0 1 {t0+tf+toff} {bq} {bq} {bq} {4*bq} {bn})
RBRK2 brk2 0 1k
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
* the normal state, for I_op and for the start of every run
.nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5
* as in the start-up bench, for the operating point on the extracted layout at ss_rhigh, -40 C
.options rshunt=1e12
.save v(vdd) v(xdut.ng) v(xdut.pg) v(xdut.ncas) v(xdut.pcas) v(xdut.nd) v(xdut.nr)
.save i(vi0) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6) i(vi7)
.control
set wr_singlescale
set wr_vecnames
set loose = 400n
set fall_step = 100n
set step = 40n
set window = 6u
foreach code 0 16 31
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4) % 2
  let bit3 = floor($code/8) % 2
  let bit4 = floor($code/16) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam tf = 1u
  alterparam toff = 1u
  reset
  set point = "code $code"
  .include $ROOT/benches/solve_op.inc
  let nr = v(xdut.nr)
  wrdata restart_op_c{$code}.txt nr
  let x0 = i(vi0)
  set iop0 = "$&x0"
  let x1 = i(vi1)
  set iop1 = "$&x1"
  let x2 = i(vi2)
  set iop2 = "$&x2"
  let x3 = i(vi3)
  set iop3 = "$&x3"
  let x4 = i(vi4)
  set iop4 = "$&x4"
  let x5 = i(vi5)
  set iop5 = "$&x5"
  let x6 = i(vi6)
  set iop6 = "$&x6"
  let x7 = i(vi7)
  set iop7 = "$&x7"
  destroy all
  foreach fall 1 10
    foreach off 1 20
      let tfall = $fall*1e-6
      let toff = $off*1e-6
      let tend = 2e-6 + tfall + toff + 1e-6 + 200e-6
      let periods = floor($window/(4*$step))
      let fall_periods = ceil((tfall + toff)/(4*$fall_step))
      alterparam tf = $&tfall
      alterparam toff = $&toff
      alterparam aq = $fall_step
      alterparam an = $&fall_periods
      alterparam bq = $step
      alterparam bn = $&periods
      reset
      tran 10n $&tend 0 $loose
      let ng = v(xdut.ng)
      let pg = v(xdut.pg)
      let ncas = v(xdut.ncas)
      let pcas = v(xdut.pcas)
      let nd = v(xdut.nd)
      let r0 = i(vi0)/$iop0
      let r1 = i(vi1)/$iop1
      let r2 = i(vi2)/$iop2
      let r3 = i(vi3)/$iop3
      let r4 = i(vi4)/$iop4
      let r5 = i(vi5)/$iop5
      let r6 = i(vi6)/$iop6
      let r7 = i(vi7)/$iop7
      wrdata restart_f{$fall}_o{$off}_c{$code}.txt vdd ng pg ncas pcas nd r0 r1 r2 r3 r4 r5 r6 r7
      destroy all
    end
  end
end
.endc
.end
