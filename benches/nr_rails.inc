* Ends the run where nr, the top of R1, left the rails anywhere in the last analysis
* The deck names the analysis in $point.
let nr_above = vecmax(v(xdut.nr) - v(vdd))
let nr_below = vecmin(v(xdut.nr))
if nr_above > 0.2 | nr_below < -0.2
  echo "error: $point: nr up to $&nr_above V over VDD, down to $&nr_below V, a false root of R1's body"
  quit 1
end
