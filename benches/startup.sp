* startup: 1 us ramp, 1 ms ramp and forced zero state at trim codes 0, 16 and 31
* The deck writes, for each run at each code, VDD, the labelled gate nets and each output over
* its I_op, in startup_RUN_cCODE.txt. startup_post.py reads the nine files and prints t90,
* settling, the zero-state start, the rail excursion and the 1 ms ramp's peak, code by code.
* I_op comes from the DC solution at vdd and the code, reached from nodesets on the normal state.
* Its nr goes to startup_op_cCODE.txt, where the post fails a false root of R1's body.
* Gear integration: with the trapezoidal rule a settled output's current alternated 1.1 and
* 0.9 of I_op from point to point at a fixed 10 ns step.
* Time steps. Breakpoints force small steps where the circuit switches, in the 1 us ramp, the
* turn-on after it or after the release, and the turn-on inside the 1 ms ramp. After each
* breakpoint ngspice cuts its step to a tenth, so one every q keeps the step near q/2. Elsewhere
* gear's error control runs under a loose maximum step. Run 2 runs twice, first with the loose
* step to find where the core turns on and where its outputs last rise through 90 %. Halving
* every step and the grid of supply and temperature prove them (runs N3 to N6 of the design
* notes). The deck holds 23,832 timepoints a point at ss_rhigh, -40 C (run N3), against 300,300
* at fixed 10 ns steps (run N1).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias_core.spice
.param vdd=1.2
* tr: the ramp time; zs = 1 holds VDD steady from t = 0 and forces the zero state
.param tr=1u zs=1
.options method=gear
VDD vdd 0 PWL(0 {vdd*zs} {tr} {vdd})
* two windows of breakpoints, every bq from bt for bn periods of four and every cq from ct for
* cn periods, on nodes that carry nothing else
.param bt=1 bq=20n bn=1 ct=1 cq=40n cn=1
VBRK brk 0 PULSE(0 1 {bt} {bq} {bq} {bq} {4*bq} {bn})
RBRK brk 0 1k
VBRK2 brk2 0 PULSE(0 1 {ct} {cq} {cq} {cq} {4*cq} {cn})
RBRK2 brk2 0 1k
* trim inputs at 0 or VDD, so that they follow the ramp, set code by code below
.param b0=0 b1=0 b2=0 b3=0 b4=1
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
* Normal state, for I_op. With ng and pg alone, one op at ff_rhigh found a second DC solution
* with every output near zero.
.nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7 v(xdut.ncas)=0.7 v(xdut.nd)=0.5
* zero-current state; with zs = 0 every net starts at 0 V in any case
.ic v(xdut.ng)=0 v(xdut.ncas)=0 v(xdut.nd)=0 v(xdut.pg)={vdd*zs} v(xdut.pcas)={vdd*zs}
* 1e12 ohm from every node to ground: without it the operating point at ss_rhigh, -40 C on the
* extracted layout missed every fallback in the kit's ngspice library, though its last iterate
* lay within 1e-4 of the solution. It draws 1 pA a volt, 1e-6 of a branch.
.options rshunt=1e12
* Only what the post reads is kept: with every node saved, one process held 1.6 GB over its nine
* runs and eight at once ran the machine out of memory.
.save v(vdd) v(xdut.ng) v(xdut.pg) v(xdut.ncas) v(xdut.pcas) v(xdut.nd) v(xdut.nr)
.save i(vi0) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6) i(vi7)
.control
set wr_singlescale
set wr_vecnames
* loose maximum steps, run by run
set loose1 = 400n
set loose2 = 2u
set loose3 = 400n
* breakpoint spacing and windows, run 1's ramp at 1/100 of the ramp time and its turn-on at
* about twice that
set ramp1 = 18n
set ramp_window1 = 1.5u
set step1 = 40n
set window1 = 11u
set step2 = 100n
set before2 = 10u
set window2 = 40u
set step3 = 40n
set window3 = 5u
let ramp_periods1 = floor($ramp_window1/(4*$ramp1))
let periods1 = floor(($window1 - $ramp_window1)/(4*$step1))
let periods2 = floor($window2/(4*$step2))
let periods3 = floor($window3/(4*$step3))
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

  * I_op with VDD steady
  alterparam zs=1
  alterparam tr=1u
  alterparam bt=1
  alterparam ct=1
  reset
  set point = "code $code"
  .include $ROOT/benches/solve_op.inc
  let nr = v(xdut.nr)
  wrdata startup_op_c{$code}.txt nr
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
  let xm = (x0+x1+x2+x3+x4+x5+x6+x7)/8
  set iopm = "$&xm"

  * run 1: 0 V to vdd in 1 us, 200 us after the ramp
  alterparam zs=0
  alterparam tr=1u
  alterparam bt=0
  alterparam bq=$ramp1
  alterparam bn=$&ramp_periods1
  alterparam ct=$ramp_window1
  alterparam cq=$step1
  alterparam cn=$&periods1
  reset
  tran 10n 201u 0 $loose1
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
  wrdata startup_ramp1us_c{$code}.txt vdd ng pg ncas pcas nd r0 r1 r2 r3 r4 r5 r6 r7
  destroy all

  * run 2: 0 V to vdd in 1 ms, 200 us after the ramp. The first pass finds where the mean output
  * first passes 1 % of I_op and where it last rises through 90 %, and the second forces the
  * steps around both. A first pass that never turns on is the run.
  alterparam zs=0
  alterparam tr=1m
  alterparam bt=1
  alterparam ct=1
  reset
  tran 1u 1.2m 0 $loose2
  let ratio = (i(vi0)+i(vi1)+i(vi2)+i(vi3)+i(vi4)+i(vi5)+i(vi6)+i(vi7))/8/$iopm
  let on = ratio gt 0.01
  let turn_on = vecmin(time*on + 1*(1-on))
  if turn_on < 1
    let below = ratio lt 0.9
    let start = turn_on - $before2
    let last = vecmax(time*below) - $before2
    if start < 0
      let start = 0
    end
    if last < 0
      let last = 0
    end
    echo run 2 at code $code turns on at $&turn_on s, steps forced from $&start s and $&last s
    set start2 = "$&start"
    set last2 = "$&last"
    destroy all
    alterparam bt=$start2
    alterparam bq=$step2
    alterparam bn=$&periods2
    alterparam ct=$last2
    alterparam cq=$step2
    alterparam cn=$&periods2
    reset
    tran 1u 1.2m 0 $loose2
  else
    echo run 2 at code $code does not turn on
  end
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
  wrdata startup_ramp1ms_c{$code}.txt vdd ng pg ncas pcas nd r0 r1 r2 r3 r4 r5 r6 r7
  destroy all

  * run 3: VDD steady, gate nets forced to the zero state, 200 us
  alterparam zs=1
  alterparam tr=1u
  alterparam ct=1
  alterparam bt=0
  alterparam bq=$step3
  alterparam bn=$&periods3
  reset
  tran 10n 200u 0 $loose3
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
  wrdata startup_zero_c{$code}.txt vdd ng pg ncas pcas nd r0 r1 r2 r3 r4 r5 r6 r7
  destroy all
end
.endc
.end
