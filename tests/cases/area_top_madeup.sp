* made-up top for the area test: two levels of repeated instances over the included leaf
.include area_leaf_madeup.spice

* kit-style cell whose parasitics are not ideal passives
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
cc_1 Y A 0.05f
r1 Y A 10.4
.ends

.subckt mid_block a b vss
x1 a b vss leaf_pair
x2 b a vss leaf_pair
x3 a a vss LEAF_PAIR
N9 a b vss vss nmos_rvt l=20n nfin=2
C9 a vss 1p
.ends mid_block

.subckt top_block a b vdd vss
xm1 a b vss mid_block
xm2 b a vss mid_block
xk vss vdd a b INVx1_ASAP7_75t_R
R5 a b 3.3meg
.ends top_block
