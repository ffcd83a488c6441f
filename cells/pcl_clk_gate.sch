v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vring}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {TAP STAGE, THE SAME AS EVERY TAP'S FIRST} -40 -90 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vring}
T {4 fins: the same input load on every ring node} -60 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 300 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same as the p device} 240 45 0 0 0.18 0.18 {}
T {GATE: OUT = NOT (CK OR ENB)} -40 170 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 260 0 0 {name=N3 model=pmos_rvt l=20n nfin=8 dj=0.5}
C {lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=pu}
C {lab_pin.sym} -20 260 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 260 0 1 {name=l12 sig_type=std_logic lab=vring}
T {8 fins in series with the next: rise matches the 4-fin fall, so the pulse stays near half a period} -60 305 0 0 0.18 0.18 {}
C {devices/pfet.sym} 300 260 0 0 {name=N4 model=pmos_rvt l=20n nfin=8 sj=0.5}
C {lab_pin.sym} 320 230 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 260 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 290 0 1 {name=l15 sig_type=std_logic lab=pu}
C {lab_pin.sym} 320 260 0 1 {name=l16 sig_type=std_logic lab=vring}
T {8 fins; switches every cycle, so it sits next to the output} 240 305 0 0 0.18 0.18 {}
C {devices/nfet.sym} 600 260 0 0 {name=N5 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 230 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 260 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 290 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4 fins: the output buffer's first stage and wire} 540 305 0 0 0.18 0.18 {}
C {devices/nfet.sym} 900 260 0 0 {name=N6 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 230 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 260 0 0 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: only holds the output low while the gate is closed} 840 305 0 0 0.18 0.18 {}
T {FLOPS' LOCAL CLOCK} -40 430 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 520 0 0 {name=N7 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 490 0 1 {name=l25 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 520 0 0 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 550 0 1 {name=l27 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=vring}
T {2 fins: keeps the tap stage's load small} -60 565 0 0 0.18 0.18 {}
C {devices/nfet.sym} 300 520 0 0 {name=N8 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 490 0 1 {name=l29 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 280 520 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 550 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l32 sig_type=std_logic lab=vss}
T {same as the p device} 240 565 0 0 0.18 0.18 {}
C {devices/pfet.sym} 600 520 0 0 {name=N9 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 490 0 1 {name=l33 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 580 520 0 0 {name=l34 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 550 0 1 {name=l35 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 520 0 1 {name=l36 sig_type=std_logic lab=vring}
T {2 fins: eight transmission-gate inputs} 540 565 0 0 0.18 0.18 {}
C {devices/nfet.sym} 900 520 0 0 {name=N10 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 490 0 1 {name=l37 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 880 520 0 0 {name=l38 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 550 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {same as the p device} 840 565 0 0 0.18 0.18 {}
T {FIRST FLOP, MASTER (OPEN WHILE CK IS LOW)} -40 690 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 780 0 0 {name=N11 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 750 0 1 {name=l41 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 780 0 0 {name=l42 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 810 0 1 {name=l43 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 780 0 1 {name=l44 sig_type=std_logic lab=vss}
T {2 fins: one latch node} -60 825 0 0 0.18 0.18 {}
C {devices/pfet.sym} 300 780 0 0 {name=N12 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 750 0 1 {name=l45 sig_type=std_logic lab=m1}
C {lab_pin.sym} 280 780 0 0 {name=l46 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 320 810 0 1 {name=l47 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 780 0 1 {name=l48 sig_type=std_logic lab=vring}
T {same as the n device} 240 825 0 0 0.18 0.18 {}
C {devices/pfet.sym} 600 780 0 0 {name=N13 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 750 0 1 {name=l49 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 580 780 0 0 {name=l50 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 810 0 1 {name=l51 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 780 0 1 {name=l52 sig_type=std_logic lab=vring}
T {2 fins: drives the slave and the keeper} 540 825 0 0 0.18 0.18 {}
C {devices/nfet.sym} 900 780 0 0 {name=N14 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 750 0 1 {name=l53 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 880 780 0 0 {name=l54 sig_type=std_logic lab=m1}
C {lab_pin.sym} 920 810 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 780 0 1 {name=l56 sig_type=std_logic lab=vss}
T {same as the p device} 840 825 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1200 780 0 0 {name=N15 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 750 0 1 {name=l57 sig_type=std_logic lab=mf1}
C {lab_pin.sym} 1180 780 0 0 {name=l58 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1220 810 0 1 {name=l59 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1220 780 0 1 {name=l60 sig_type=std_logic lab=vring}
T {2 fins: keeper, off while the master is open} 1140 825 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1500 780 0 0 {name=N16 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 750 0 1 {name=l61 sig_type=std_logic lab=mf1}
C {lab_pin.sym} 1480 780 0 0 {name=l62 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1520 810 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 780 0 1 {name=l64 sig_type=std_logic lab=vss}
T {same as the p device} 1440 825 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1800 780 0 0 {name=N17 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 750 0 1 {name=l65 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1780 780 0 0 {name=l66 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1820 810 0 1 {name=l67 sig_type=std_logic lab=mf1}
C {lab_pin.sym} 1820 780 0 1 {name=l68 sig_type=std_logic lab=vss}
T {2 fins: closes the keeper loop while CK is high} 1740 825 0 0 0.18 0.18 {}
C {devices/pfet.sym} 2100 780 0 0 {name=N18 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2120 750 0 1 {name=l69 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2080 780 0 0 {name=l70 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2120 810 0 1 {name=l71 sig_type=std_logic lab=mf1}
C {lab_pin.sym} 2120 780 0 1 {name=l72 sig_type=std_logic lab=vring}
T {same as the n device} 2040 825 0 0 0.18 0.18 {}
T {FIRST FLOP, SLAVE (OPEN WHILE CK IS HIGH)} -40 950 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 1040 0 0 {name=N19 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1010 0 1 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 1040 0 0 {name=l74 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 20 1070 0 1 {name=l75 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 20 1040 0 1 {name=l76 sig_type=std_logic lab=vss}
T {2 fins: one latch node} -60 1085 0 0 0.18 0.18 {}
C {devices/pfet.sym} 300 1040 0 0 {name=N20 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 1010 0 1 {name=l77 sig_type=std_logic lab=s1}
C {lab_pin.sym} 280 1040 0 0 {name=l78 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 1070 0 1 {name=l79 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 320 1040 0 1 {name=l80 sig_type=std_logic lab=vring}
T {same as the n device} 240 1085 0 0 0.18 0.18 {}
C {devices/pfet.sym} 600 1040 0 0 {name=N21 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1010 0 1 {name=l81 sig_type=std_logic lab=q1}
C {lab_pin.sym} 580 1040 0 0 {name=l82 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 1070 0 1 {name=l83 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 1040 0 1 {name=l84 sig_type=std_logic lab=vring}
T {2 fins: the next flop's input and the keeper} 540 1085 0 0 0.18 0.18 {}
C {devices/nfet.sym} 900 1040 0 0 {name=N22 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 1010 0 1 {name=l85 sig_type=std_logic lab=q1}
C {lab_pin.sym} 880 1040 0 0 {name=l86 sig_type=std_logic lab=s1}
C {lab_pin.sym} 920 1070 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1040 0 1 {name=l88 sig_type=std_logic lab=vss}
T {same as the p device} 840 1085 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1200 1040 0 0 {name=N23 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1010 0 1 {name=l89 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1180 1040 0 0 {name=l90 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1220 1070 0 1 {name=l91 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1220 1040 0 1 {name=l92 sig_type=std_logic lab=vring}
T {2 fins: keeper} 1140 1085 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1500 1040 0 0 {name=N24 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 1010 0 1 {name=l93 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1480 1040 0 0 {name=l94 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1520 1070 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1040 0 1 {name=l96 sig_type=std_logic lab=vss}
T {same as the p device} 1440 1085 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1800 1040 0 0 {name=N25 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 1010 0 1 {name=l97 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1780 1040 0 0 {name=l98 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 1070 0 1 {name=l99 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1820 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
T {2 fins: closes the keeper loop while CK is low} 1740 1085 0 0 0.18 0.18 {}
C {devices/pfet.sym} 2100 1040 0 0 {name=N26 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2120 1010 0 1 {name=l101 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2080 1040 0 0 {name=l102 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2120 1070 0 1 {name=l103 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 2120 1040 0 1 {name=l104 sig_type=std_logic lab=vring}
T {same as the n device} 2040 1085 0 0 0.18 0.18 {}
T {SECOND FLOP, MASTER (OPEN WHILE CK IS LOW)} -40 1210 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 1300 0 0 {name=N27 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1270 0 1 {name=l105 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 1300 0 0 {name=l106 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 1330 0 1 {name=l107 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 1300 0 1 {name=l108 sig_type=std_logic lab=vss}
T {same as in the first flop} -60 1345 0 0 0.18 0.18 {}
C {devices/pfet.sym} 300 1300 0 0 {name=N28 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 1270 0 1 {name=l109 sig_type=std_logic lab=m2}
C {lab_pin.sym} 280 1300 0 0 {name=l110 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 320 1330 0 1 {name=l111 sig_type=std_logic lab=q1}
C {lab_pin.sym} 320 1300 0 1 {name=l112 sig_type=std_logic lab=vring}
T {same as the n device} 240 1345 0 0 0.18 0.18 {}
C {devices/pfet.sym} 600 1300 0 0 {name=N29 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1270 0 1 {name=l113 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 580 1300 0 0 {name=l114 sig_type=std_logic lab=m2}
C {lab_pin.sym} 620 1330 0 1 {name=l115 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 1300 0 1 {name=l116 sig_type=std_logic lab=vring}
T {2 fins: drives the slave and the keeper} 540 1345 0 0 0.18 0.18 {}
C {devices/nfet.sym} 900 1300 0 0 {name=N30 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 1270 0 1 {name=l117 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 880 1300 0 0 {name=l118 sig_type=std_logic lab=m2}
C {lab_pin.sym} 920 1330 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=l120 sig_type=std_logic lab=vss}
T {same as the p device} 840 1345 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1200 1300 0 0 {name=N31 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1270 0 1 {name=l121 sig_type=std_logic lab=mf2}
C {lab_pin.sym} 1180 1300 0 0 {name=l122 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 1220 1330 0 1 {name=l123 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1220 1300 0 1 {name=l124 sig_type=std_logic lab=vring}
T {2 fins: keeper, off while the master is open} 1140 1345 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1500 1300 0 0 {name=N32 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 1270 0 1 {name=l125 sig_type=std_logic lab=mf2}
C {lab_pin.sym} 1480 1300 0 0 {name=l126 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 1520 1330 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1300 0 1 {name=l128 sig_type=std_logic lab=vss}
T {same as the p device} 1440 1345 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1800 1300 0 0 {name=N33 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 1270 0 1 {name=l129 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1780 1300 0 0 {name=l130 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1820 1330 0 1 {name=l131 sig_type=std_logic lab=mf2}
C {lab_pin.sym} 1820 1300 0 1 {name=l132 sig_type=std_logic lab=vss}
T {2 fins: closes the keeper loop while CK is high} 1740 1345 0 0 0.18 0.18 {}
C {devices/pfet.sym} 2100 1300 0 0 {name=N34 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2120 1270 0 1 {name=l133 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2080 1300 0 0 {name=l134 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2120 1330 0 1 {name=l135 sig_type=std_logic lab=mf2}
C {lab_pin.sym} 2120 1300 0 1 {name=l136 sig_type=std_logic lab=vring}
T {same as the n device} 2040 1345 0 0 0.18 0.18 {}
T {SECOND FLOP, SLAVE (OPEN WHILE CK IS HIGH)} -40 1470 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 1560 0 0 {name=N35 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1530 0 1 {name=l137 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 1560 0 0 {name=l138 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 20 1590 0 1 {name=l139 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 20 1560 0 1 {name=l140 sig_type=std_logic lab=vss}
T {2 fins: one latch node} -60 1605 0 0 0.18 0.18 {}
C {devices/pfet.sym} 300 1560 0 0 {name=N36 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 1530 0 1 {name=l141 sig_type=std_logic lab=s2}
C {lab_pin.sym} 280 1560 0 0 {name=l142 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 1590 0 1 {name=l143 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 320 1560 0 1 {name=l144 sig_type=std_logic lab=vring}
T {same as the n device} 240 1605 0 0 0.18 0.18 {}
C {devices/pfet.sym} 600 1560 0 0 {name=N37 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1530 0 1 {name=l145 sig_type=std_logic lab=q2}
C {lab_pin.sym} 580 1560 0 0 {name=l146 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 1590 0 1 {name=l147 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 1560 0 1 {name=l148 sig_type=std_logic lab=vring}
T {2 fins: the enable inverter and the keeper} 540 1605 0 0 0.18 0.18 {}
C {devices/nfet.sym} 900 1560 0 0 {name=N38 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 1530 0 1 {name=l149 sig_type=std_logic lab=q2}
C {lab_pin.sym} 880 1560 0 0 {name=l150 sig_type=std_logic lab=s2}
C {lab_pin.sym} 920 1590 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1560 0 1 {name=l152 sig_type=std_logic lab=vss}
T {same as the p device} 840 1605 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1200 1560 0 0 {name=N39 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1530 0 1 {name=l153 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 1180 1560 0 0 {name=l154 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1220 1590 0 1 {name=l155 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1220 1560 0 1 {name=l156 sig_type=std_logic lab=vring}
T {2 fins: keeper} 1140 1605 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1500 1560 0 0 {name=N40 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 1530 0 1 {name=l157 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 1480 1560 0 0 {name=l158 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1520 1590 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1560 0 1 {name=l160 sig_type=std_logic lab=vss}
T {same as the p device} 1440 1605 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1800 1560 0 0 {name=N41 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 1530 0 1 {name=l161 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1780 1560 0 0 {name=l162 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 1590 0 1 {name=l163 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 1820 1560 0 1 {name=l164 sig_type=std_logic lab=vss}
T {2 fins: closes the keeper loop while CK is low} 1740 1605 0 0 0.18 0.18 {}
C {devices/pfet.sym} 2100 1560 0 0 {name=N42 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2120 1530 0 1 {name=l165 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2080 1560 0 0 {name=l166 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2120 1590 0 1 {name=l167 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 2120 1560 0 1 {name=l168 sig_type=std_logic lab=vring}
T {same as the n device} 2040 1605 0 0 0.18 0.18 {}
T {ENABLE INTO THE GATE} -40 1730 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 1820 0 0 {name=N43 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 1790 0 1 {name=l169 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 1820 0 0 {name=l170 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 1850 0 1 {name=l171 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 1820 0 1 {name=l172 sig_type=std_logic lab=vring}
T {3 fins: the gate's 10 fins of enable input} -60 1865 0 0 0.18 0.18 {}
C {devices/nfet.sym} 300 1820 0 0 {name=N44 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 320 1790 0 1 {name=l173 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 1820 0 0 {name=l174 sig_type=std_logic lab=q2}
C {lab_pin.sym} 320 1850 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1820 0 1 {name=l176 sig_type=std_logic lab=vss}
T {same as the p device} 240 1865 0 0 0.18 0.18 {}
T {WIRE LOADS} -40 1990 0 0 0.35 0.35 {}
C {devices/cap.sym} 0 2080 0 0 {name=Cw1 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 2050 0 1 {name=l177 sig_type=std_logic lab=ck}
C {lab_pin.sym} 0 2110 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/cap.sym} 260 2080 0 0 {name=Cw2 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 260 2050 0 1 {name=l179 sig_type=std_logic lab=pu}
C {lab_pin.sym} 260 2110 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/cap.sym} 520 2080 0 0 {name=Cw3 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 520 2050 0 1 {name=l181 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 520 2110 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/cap.sym} 780 2080 0 0 {name=Cw4 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 780 2050 0 1 {name=l183 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 780 2110 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1040 2080 0 0 {name=Cw5 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1040 2050 0 1 {name=l185 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1040 2110 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1300 2080 0 0 {name=Cw6 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1300 2050 0 1 {name=l187 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1300 2110 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/cap.sym} 0 2340 0 0 {name=Cw7 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 2310 0 1 {name=l189 sig_type=std_logic lab=mf1}
C {lab_pin.sym} 0 2370 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/cap.sym} 260 2340 0 0 {name=Cw8 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 260 2310 0 1 {name=l191 sig_type=std_logic lab=s1}
C {lab_pin.sym} 260 2370 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/cap.sym} 520 2340 0 0 {name=Cw9 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 520 2310 0 1 {name=l193 sig_type=std_logic lab=q1}
C {lab_pin.sym} 520 2370 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/cap.sym} 780 2340 0 0 {name=Cw10 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 780 2310 0 1 {name=l195 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 780 2370 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1040 2340 0 0 {name=Cw11 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1040 2310 0 1 {name=l197 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1040 2370 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1300 2340 0 0 {name=Cw12 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1300 2310 0 1 {name=l199 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 1300 2370 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/cap.sym} 0 2600 0 0 {name=Cw13 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 2570 0 1 {name=l201 sig_type=std_logic lab=mf2}
C {lab_pin.sym} 0 2630 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/cap.sym} 260 2600 0 0 {name=Cw14 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 260 2570 0 1 {name=l203 sig_type=std_logic lab=s2}
C {lab_pin.sym} 260 2630 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/cap.sym} 520 2600 0 0 {name=Cw15 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 520 2570 0 1 {name=l205 sig_type=std_logic lab=q2}
C {lab_pin.sym} 520 2630 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/cap.sym} 780 2600 0 0 {name=Cw16 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 780 2570 0 1 {name=l207 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 780 2630 0 1 {name=l208 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1040 2600 0 0 {name=Cw17 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1040 2570 0 1 {name=l209 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1040 2630 0 1 {name=l210 sig_type=std_logic lab=vss}
