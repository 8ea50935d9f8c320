* The operating point, solved again where R1's body found a false root
* The deck names the point in $point. Options set here outlive an alter, but not a reset.
option itl1=100 gmin=1e-12
op
let solve_nr = v(xdut.nr)
* The options that solve it stay, as a later ac or tran solves its own operating point.
if solve_nr > v(vdd) + 0.2 | solve_nr < -0.2
  echo "$point: nr at $&solve_nr V, solved again with itl1 at 1000"
  option itl1=1000
  op
  let solve_nr = v(xdut.nr)
end
if solve_nr > v(vdd) + 0.2 | solve_nr < -0.2
  echo "$point: nr at $&solve_nr V, solved again with gmin at 1e-15"
  option itl1=100 gmin=1e-15
  op
  let solve_nr = v(xdut.nr)
end
if solve_nr > v(vdd) + 0.2 | solve_nr < -0.2
  echo "error: $point: nr at $&solve_nr V after both re-solves, a false root of R1's body"
  quit 1
end
