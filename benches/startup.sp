* startup: t90 after a 1 us ramp, a 1 ms ramp and from the zero-current state
* (architecture, Specification, definition 7), and how far each output ends from its I_op.
* I_op of each output: the DC solution at vdd, reached from nodesets on the normal state.
* t90: the time, after the supply reaches vdd, at which the smallest output (over its I_op) last
* rises through 0.9; 0 if it was there before; the run length (200 us after the ramp) if it never does.
* The zero-state run starts with VDD steady and the core's gate nets forced by .ic to the
* zero-current state (NMOS gates ng, ncas, nd at 0; PMOS gates pg, pcas at VDD); t90 counts from 0.
* settle_*_pct: the largest |I/I_op - 1| of any output from 20 us after the ramp's end (or from
* 20 us in the zero-state run) to the end of the run, in percent (design review, second round, case 1).
* zero_start_pct: the smallest output at the start of the zero-state run, over its I_op, in percent;
* it shows that .ic reached the gate nets (on the extracted netlist too), so the run began at zero current.
* Loads as in definition 1: diode-connected pfet_01v8_lvt W 2 um, L 1 um from VDD, 0 V source each.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias_core.spice
.param vdd=1.2
* tr: the ramp time; zs = 1 holds VDD steady from t = 0 and forces the zero state, zs = 0 ramps from 0 V
.param tr=1u zs=1
VDD vdd 0 PWL(0 {vdd*zs} {tr} {vdd})
XDUT vdd 0 IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 bias_core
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
* the normal state, for I_op
.nodeset v(xdut.ng)=0.45 v(xdut.pg)=0.7
* the zero-current state; with zs = 0 (ramp from 0 V) every net starts at 0 V in any case
.ic v(xdut.ng)=0 v(xdut.ncas)=0 v(xdut.nd)=0 v(xdut.pg)={vdd*zs} v(xdut.pcas)={vdd*zs}
.control
* I_op: VDD steady at vdd (zs = 1)
op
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

* run 1: 0 V to vdd in 1 us, 200 us after the ramp
alterparam zs=0
alterparam tr=1u
reset
tran 10n 201u 0 100n
let trv = 1u
* r: the smallest output over its I_op, at each time point
let r = i(vi0)/$iop0
let q = i(vi1)/$iop1
let r = (r + q - abs(r - q))/2
let q = i(vi2)/$iop2
let r = (r + q - abs(r - q))/2
let q = i(vi3)/$iop3
let r = (r + q - abs(r - q))/2
let q = i(vi4)/$iop4
let r = (r + q - abs(r - q))/2
let q = i(vi5)/$iop5
let r = (r + q - abs(r - q))/2
let q = i(vi6)/$iop6
let r = (r + q - abs(r - q))/2
let q = i(vi7)/$iop7
let r = (r + q - abs(r - q))/2
* t90: the last crossing of 0.9 by r, counted from the ramp's end; 0 if r is never below 0.9 or
* was above 0.9 from the ramp's end on; the run length after the ramp if r is still below 0.9 at
* the last point
let below = r lt 0.9
let idx = vector(length(time))
let jb = vecmax(idx*below)
let nlast = length(time) - 1
if vecmax(below) < 0.5
  let t90_ramp1us_us = 0
else
  if jb < nlast
    let tc = time[jb] + (0.9 - r[jb])*(time[jb+1] - time[jb])/(r[jb+1] - r[jb])
    let t90_ramp1us_us = 1e6*(tc - trv)
    if t90_ramp1us_us < 0
      let t90_ramp1us_us = 0
    end
  else
    let t90_ramp1us_us = 1e6*(time[nlast] - trv)
  end
end
print t90_ramp1us_us
* settling: the largest deviation of any output from its I_op, from 20 us after the ramp's end
let win = time ge (trv + 20u)
let dev = 0
let dk = vecmax(win*abs(i(vi0)/$iop0 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi1)/$iop1 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi2)/$iop2 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi3)/$iop3 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi4)/$iop4 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi5)/$iop5 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi6)/$iop6 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi7)/$iop7 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let settle_ramp1us_pct = 100*dev
print settle_ramp1us_pct

* run 2: 0 V to vdd in 1 ms, 200 us after the ramp
alterparam zs=0
alterparam tr=1m
reset
tran 100n 1.2m 0 1u
let trv = 1m
* r: the smallest output over its I_op, at each time point
let r = i(vi0)/$iop0
let q = i(vi1)/$iop1
let r = (r + q - abs(r - q))/2
let q = i(vi2)/$iop2
let r = (r + q - abs(r - q))/2
let q = i(vi3)/$iop3
let r = (r + q - abs(r - q))/2
let q = i(vi4)/$iop4
let r = (r + q - abs(r - q))/2
let q = i(vi5)/$iop5
let r = (r + q - abs(r - q))/2
let q = i(vi6)/$iop6
let r = (r + q - abs(r - q))/2
let q = i(vi7)/$iop7
let r = (r + q - abs(r - q))/2
* t90: the last crossing of 0.9 by r, counted from the ramp's end; 0 if r is never below 0.9 or
* was above 0.9 from the ramp's end on; the run length after the ramp if r is still below 0.9 at
* the last point
let below = r lt 0.9
let idx = vector(length(time))
let jb = vecmax(idx*below)
let nlast = length(time) - 1
if vecmax(below) < 0.5
  let t90_ramp1ms_us = 0
else
  if jb < nlast
    let tc = time[jb] + (0.9 - r[jb])*(time[jb+1] - time[jb])/(r[jb+1] - r[jb])
    let t90_ramp1ms_us = 1e6*(tc - trv)
    if t90_ramp1ms_us < 0
      let t90_ramp1ms_us = 0
    end
  else
    let t90_ramp1ms_us = 1e6*(time[nlast] - trv)
  end
end
print t90_ramp1ms_us
* settling: the largest deviation of any output from its I_op, from 20 us after the ramp's end
let win = time ge (trv + 20u)
let dev = 0
let dk = vecmax(win*abs(i(vi0)/$iop0 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi1)/$iop1 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi2)/$iop2 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi3)/$iop3 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi4)/$iop4 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi5)/$iop5 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi6)/$iop6 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi7)/$iop7 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let settle_ramp1ms_pct = 100*dev
print settle_ramp1ms_pct

* run 3: VDD steady, core forced into the zero-current state, 200 us
alterparam zs=1
alterparam tr=1u
reset
tran 10n 200u 0 100n
let trv = 0
* r: the smallest output over its I_op, at each time point
let r = i(vi0)/$iop0
let q = i(vi1)/$iop1
let r = (r + q - abs(r - q))/2
let q = i(vi2)/$iop2
let r = (r + q - abs(r - q))/2
let q = i(vi3)/$iop3
let r = (r + q - abs(r - q))/2
let q = i(vi4)/$iop4
let r = (r + q - abs(r - q))/2
let q = i(vi5)/$iop5
let r = (r + q - abs(r - q))/2
let q = i(vi6)/$iop6
let r = (r + q - abs(r - q))/2
let q = i(vi7)/$iop7
let r = (r + q - abs(r - q))/2
* t90: the last crossing of 0.9 by r, counted from the ramp's end; 0 if r is never below 0.9 or
* was above 0.9 from the ramp's end on; the run length after the ramp if r is still below 0.9 at
* the last point
let below = r lt 0.9
let idx = vector(length(time))
let jb = vecmax(idx*below)
let nlast = length(time) - 1
if vecmax(below) < 0.5
  let t90_zero_us = 0
else
  if jb < nlast
    let tc = time[jb] + (0.9 - r[jb])*(time[jb+1] - time[jb])/(r[jb+1] - r[jb])
    let t90_zero_us = 1e6*(tc - trv)
    if t90_zero_us < 0
      let t90_zero_us = 0
    end
  else
    let t90_zero_us = 1e6*(time[nlast] - trv)
  end
end
print t90_zero_us
* the smallest output at t = 0 over its I_op: near 0 when .ic has forced the zero state
let zero_start_pct = 100*r[0]
print zero_start_pct
* settling: the largest deviation of any output from its I_op, from 20 us after the ramp's end
let win = time ge (trv + 20u)
let dev = 0
let dk = vecmax(win*abs(i(vi0)/$iop0 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi1)/$iop1 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi2)/$iop2 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi3)/$iop3 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi4)/$iop4 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi5)/$iop5 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi6)/$iop6 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let dk = vecmax(win*abs(i(vi7)/$iop7 - 1))
let dev = (dev + dk + abs(dev - dk))/2
let settle_zero_pct = 100*dev
print settle_zero_pct

.endc
.end
