* Off-macro tank inductor, Q = 10 at 2.4 GHz
* The series resistance is fixed at 2 pi 2.4 GHz L / 10 at every frequency.
.subckt tank_inductor a b l=4n
L1 a mid {l}
R1 mid b {2*3.141592653589793*2.4e9*l/10}
.ends tank_inductor
