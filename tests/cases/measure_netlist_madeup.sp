* made-up netlist for the count_devices test
.param rscale=1 cscale=1 wire=1

* kit-style cell
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.1 $Y=0.0
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3 $X=0.1 $Y=0.2
.ends

.SUBCKT cell_inv in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=2
Np out in vdd vdd pmos_rvt l=20n
+ nfin=2
c1 out vss {0.15f*cscale*wire}
.ENDS cell_inv

.subckt cell_chain in out vdd vss params: stages=3
x1 in a vdd vss cell_inv
x2 a b vdd vss cell_inv
x3 b out vdd vss CELL_INV
xk out k vss vdd INVx1_ASAP7_75t_R
Nbias vdd vdd vdd vss pmos_rvt l=20n nfin=1
r1 k vss {10k*rscale}
.ends cell_chain

* TOP LEVEL
xc1 in mid vdd 0 cell_chain stages=3
xc2 mid out vdd 0 cell_chain
+ stages = {2 * 1}
xi out o2 vdd 0 cell_inv
* the flop's definition is not in this text
xd o2 o3 vdd 0 DFFHQNx1_ASAP7_75t_R
aadc [o3] [dig] adc1
Mtop o3 o2 0 0 nmos_rvt l=20n nfin=1
vdd vdd 0 0.7
.end
Nafter o3 o2 0 0 nmos_rvt l=20n nfin=1
