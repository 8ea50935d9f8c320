v {xschem version=3.4.7 file_version=1.2
* Written by `make design` (sentrim symbol) from netlist/bias_core.spice. Do not edit.
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -110 120 -110 {}
L 4 -120 110 120 110 {}
L 4 -120 -110 -120 110 {}
L 4 120 -110 120 110 {}
L 4 0 -130 0 -110 {}
L 4 0 130 0 110 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 140 -70 120 -70 {}
L 4 140 -50 120 -50 {}
L 4 140 -30 120 -30 {}
L 4 140 -10 120 -10 {}
L 4 140 10 120 10 {}
L 4 140 30 120 30 {}
L 4 140 50 120 50 {}
L 4 140 70 120 70 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=TRIM0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=TRIM1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM4 dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=IOUT0 dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=IOUT1 dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=IOUT2 dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=IOUT3 dir=out}
B 5 137.5 7.5 142.5 12.5 {name=IOUT4 dir=out}
B 5 137.5 27.5 142.5 32.5 {name=IOUT5 dir=out}
B 5 137.5 47.5 142.5 52.5 {name=IOUT6 dir=out}
B 5 137.5 67.5 142.5 72.5 {name=IOUT7 dir=out}
T {VDD} -10 -105 0 0 0.2 0.2 {}
T {VSS} -10 93 0 0 0.2 0.2 {}
T {TRIM0} -115 -46 0 0 0.2 0.2 {}
T {TRIM1} -115 -26 0 0 0.2 0.2 {}
T {TRIM2} -115 -6 0 0 0.2 0.2 {}
T {TRIM3} -115 14 0 0 0.2 0.2 {}
T {TRIM4} -115 34 0 0 0.2 0.2 {}
T {IOUT0} 115 -76 0 1 0.2 0.2 {}
T {IOUT1} 115 -56 0 1 0.2 0.2 {}
T {IOUT2} 115 -36 0 1 0.2 0.2 {}
T {IOUT3} 115 -16 0 1 0.2 0.2 {}
T {IOUT4} 115 4 0 1 0.2 0.2 {}
T {IOUT5} 115 24 0 1 0.2 0.2 {}
T {IOUT6} 115 44 0 1 0.2 0.2 {}
T {IOUT7} 115 64 0 1 0.2 0.2 {}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 100 -130 0 0 0.2 0.2 {}
