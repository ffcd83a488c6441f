* three-inverter ring of kit devices for the jitter method's known answer
.option method=trap
vdd vdd 0 0.7
np1 n1 n3 vdd vdd pmos_rvt l=20n nfin=2
nn1 n1 n3 0 0 nmos_rvt l=20n nfin=2
np2 n2 n1 vdd vdd pmos_rvt l=20n nfin=2
nn2 n2 n1 0 0 nmos_rvt l=20n nfin=2
np3 n3 n2 vdd vdd pmos_rvt l=20n nfin=2
nn3 n3 n2 0 0 nmos_rvt l=20n nfin=2
c1 n1 0 3f
c2 n2 0 3f
c3 n3 0 3f
.ic v(n1)=0.7 v(n2)=0 v(n3)=0
