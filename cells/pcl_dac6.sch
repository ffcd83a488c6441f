v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -300 30 0 0 {name=p2 lab=d1}
C {ipin.sym} -300 60 0 0 {name=p3 lab=d2}
C {ipin.sym} -300 90 0 0 {name=p4 lab=d3}
C {ipin.sym} -300 120 0 0 {name=p5 lab=d4}
C {ipin.sym} -300 150 0 0 {name=p6 lab=d5}
C {opin.sym} -300 180 0 0 {name=p7 lab=v_fine}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vtile}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vss}
T {Code bits d0 to d2 move the whole string by 1, 2 and 4 LSB. Each trim section is in the} 0 -240 0 0 0.3 0.3 {}
T {string at the bottom when its bit is 1 and its twin at the top when it is 0, so the string} 0 -200 0 0 0.3 0.3 {}
T {always holds 64 units. The tree on d3 to d5 picks one of eight coarse taps 8 LSB apart,} 0 -160 0 0 0.3 0.3 {}
T {NMOS below vtile/2 and PMOS above, with transmission gates at the root.} 0 -120 0 0 0.3 0.3 {}
T {COARSE STRING: TAP K AT (8K + D2..D0)/64 OF VTILE} -40 110 0 0 0.35 0.35 {}
C {devices/res.sym} 0 210 0 0 {name=R1 value=\{2000*rscale\}}
C {lab_pin.sym} 0 180 0 1 {name=l1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 240 0 1 {name=l2 sig_type=std_logic lab=s0}
T {8 units a segment: 4 kOhm at mid-scale, 30 uW at tt} -60 255 0 0 0.18 0.18 {}
C {devices/res.sym} 220 210 0 0 {name=R2 value=\{2000*rscale\}}
C {lab_pin.sym} 220 180 0 1 {name=l3 sig_type=std_logic lab=s2}
C {lab_pin.sym} 220 240 0 1 {name=l4 sig_type=std_logic lab=s1}
C {devices/res.sym} 440 210 0 0 {name=R3 value=\{2000*rscale\}}
C {lab_pin.sym} 440 180 0 1 {name=l5 sig_type=std_logic lab=s3}
C {lab_pin.sym} 440 240 0 1 {name=l6 sig_type=std_logic lab=s2}
C {devices/res.sym} 660 210 0 0 {name=R4 value=\{2000*rscale\}}
C {lab_pin.sym} 660 180 0 1 {name=l7 sig_type=std_logic lab=s4}
C {lab_pin.sym} 660 240 0 1 {name=l8 sig_type=std_logic lab=s3}
C {devices/res.sym} 880 210 0 0 {name=R5 value=\{2000*rscale\}}
C {lab_pin.sym} 880 180 0 1 {name=l9 sig_type=std_logic lab=s5}
C {lab_pin.sym} 880 240 0 1 {name=l10 sig_type=std_logic lab=s4}
C {devices/res.sym} 1100 210 0 0 {name=R6 value=\{2000*rscale\}}
C {lab_pin.sym} 1100 180 0 1 {name=l11 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1100 240 0 1 {name=l12 sig_type=std_logic lab=s5}
C {devices/res.sym} 1320 210 0 0 {name=R7 value=\{2000*rscale\}}
C {lab_pin.sym} 1320 180 0 1 {name=l13 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1320 240 0 1 {name=l14 sig_type=std_logic lab=s6}
C {devices/res.sym} 1540 210 0 0 {name=R8 value=\{250*rscale\}}
C {lab_pin.sym} 1540 180 0 1 {name=l15 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1540 240 0 1 {name=l16 sig_type=std_logic lab=s7}
T {one unit above tap 7, so code 63 sits at 63/64} 1480 255 0 0 0.18 0.18 {}
T {BOTTOM TRIM SECTIONS, IN WHEN THE BIT IS 1} -40 420 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 520 0 0 {name=N1 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 20 490 0 1 {name=l17 sig_type=std_logic lab=bx0}
C {lab_pin.sym} -20 520 0 0 {name=l18 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 550 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l20 sig_type=std_logic lab=vss}
T {rvt 256 fins: 23 Ohm at tt in series with the string, 1% of its span} -60 565 0 0 0.18 0.18 {}
C {devices/res.sym} 220 520 0 0 {name=R9 value=\{250*rscale\}}
C {lab_pin.sym} 220 490 0 1 {name=l21 sig_type=std_logic lab=b1}
C {lab_pin.sym} 220 550 0 1 {name=l22 sig_type=std_logic lab=bx0}
C {devices/nfet.sym} 440 520 0 0 {name=N2 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 460 490 0 1 {name=l23 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 520 0 0 {name=l24 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 460 550 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 520 0 1 {name=l26 sig_type=std_logic lab=vss}
T {bypass: same device, so its drop cancels in every step} 380 565 0 0 0.18 0.18 {}
C {devices/nfet.sym} 660 520 0 0 {name=N3 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 680 490 0 1 {name=l27 sig_type=std_logic lab=bx1}
C {lab_pin.sym} 640 520 0 0 {name=l28 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 550 0 1 {name=l29 sig_type=std_logic lab=b1}
C {lab_pin.sym} 680 520 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/res.sym} 880 520 0 0 {name=R10 value=\{500*rscale\}}
C {lab_pin.sym} 880 490 0 1 {name=l31 sig_type=std_logic lab=b2}
C {lab_pin.sym} 880 550 0 1 {name=l32 sig_type=std_logic lab=bx1}
C {devices/nfet.sym} 1100 520 0 0 {name=N4 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1120 490 0 1 {name=l33 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1080 520 0 0 {name=l34 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1120 550 0 1 {name=l35 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1120 520 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1320 520 0 0 {name=N5 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1340 490 0 1 {name=l37 sig_type=std_logic lab=bx2}
C {lab_pin.sym} 1300 520 0 0 {name=l38 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1340 550 0 1 {name=l39 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1340 520 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/res.sym} 1540 520 0 0 {name=R11 value=\{1000*rscale\}}
C {lab_pin.sym} 1540 490 0 1 {name=l41 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1540 550 0 1 {name=l42 sig_type=std_logic lab=bx2}
C {devices/nfet.sym} 1760 520 0 0 {name=N6 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1780 490 0 1 {name=l43 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1740 520 0 0 {name=l44 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 1780 550 0 1 {name=l45 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1780 520 0 1 {name=l46 sig_type=std_logic lab=vss}
T {TOP TRIM SECTIONS, IN WHEN THE BIT IS 0} -40 730 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 830 0 0 {name=N7 model=pmos_rvt l=20n nfin=256}
C {lab_pin.sym} 20 800 0 1 {name=l47 sig_type=std_logic lab=ux0}
C {lab_pin.sym} -20 830 0 0 {name=l48 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 860 0 1 {name=l49 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 830 0 1 {name=l50 sig_type=std_logic lab=vtile}
T {rvt 256 fins: 31 Ohm at tt, as the bottom sections} -60 875 0 0 0.18 0.18 {}
C {devices/res.sym} 220 830 0 0 {name=R12 value=\{250*rscale\}}
C {lab_pin.sym} 220 800 0 1 {name=l51 sig_type=std_logic lab=ux0}
C {lab_pin.sym} 220 860 0 1 {name=l52 sig_type=std_logic lab=u1}
C {devices/pfet.sym} 440 830 0 0 {name=N8 model=pmos_rvt l=20n nfin=256}
C {lab_pin.sym} 460 800 0 1 {name=l53 sig_type=std_logic lab=u1}
C {lab_pin.sym} 420 830 0 0 {name=l54 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 460 860 0 1 {name=l55 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 460 830 0 1 {name=l56 sig_type=std_logic lab=vtile}
C {devices/pfet.sym} 660 830 0 0 {name=N9 model=pmos_rvt l=20n nfin=256}
C {lab_pin.sym} 680 800 0 1 {name=l57 sig_type=std_logic lab=ux1}
C {lab_pin.sym} 640 830 0 0 {name=l58 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 860 0 1 {name=l59 sig_type=std_logic lab=u1}
C {lab_pin.sym} 680 830 0 1 {name=l60 sig_type=std_logic lab=vtile}
C {devices/res.sym} 880 830 0 0 {name=R13 value=\{500*rscale\}}
C {lab_pin.sym} 880 800 0 1 {name=l61 sig_type=std_logic lab=ux1}
C {lab_pin.sym} 880 860 0 1 {name=l62 sig_type=std_logic lab=u2}
C {devices/pfet.sym} 1100 830 0 0 {name=N10 model=pmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1120 800 0 1 {name=l63 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1080 830 0 0 {name=l64 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1120 860 0 1 {name=l65 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1120 830 0 1 {name=l66 sig_type=std_logic lab=vtile}
C {devices/pfet.sym} 1320 830 0 0 {name=N11 model=pmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1340 800 0 1 {name=l67 sig_type=std_logic lab=ux2}
C {lab_pin.sym} 1300 830 0 0 {name=l68 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1340 860 0 1 {name=l69 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1340 830 0 1 {name=l70 sig_type=std_logic lab=vtile}
C {devices/res.sym} 1540 830 0 0 {name=R14 value=\{1000*rscale\}}
C {lab_pin.sym} 1540 800 0 1 {name=l71 sig_type=std_logic lab=ux2}
C {lab_pin.sym} 1540 860 0 1 {name=l72 sig_type=std_logic lab=u3}
C {devices/pfet.sym} 1760 830 0 0 {name=N12 model=pmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1780 800 0 1 {name=l73 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1740 830 0 0 {name=l74 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 1780 860 0 1 {name=l75 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1780 830 0 1 {name=l76 sig_type=std_logic lab=vtile}
T {COMPLEMENTS} -40 1040 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 1140 0 0 {name=N13 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 1110 0 1 {name=l77 sig_type=std_logic lab=d0b}
C {lab_pin.sym} -20 1140 0 0 {name=l78 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 1170 0 1 {name=l79 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 1140 0 1 {name=l80 sig_type=std_logic lab=vtile}
T {4 fins: two trim gates of 256 fins} -60 1185 0 0 0.18 0.18 {}
C {devices/nfet.sym} 220 1140 0 0 {name=N14 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 240 1110 0 1 {name=l81 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 200 1140 0 0 {name=l82 sig_type=std_logic lab=d0}
C {lab_pin.sym} 240 1170 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1140 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 440 1140 0 0 {name=N15 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 460 1110 0 1 {name=l85 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 420 1140 0 0 {name=l86 sig_type=std_logic lab=d1}
C {lab_pin.sym} 460 1170 0 1 {name=l87 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 460 1140 0 1 {name=l88 sig_type=std_logic lab=vtile}
C {devices/nfet.sym} 660 1140 0 0 {name=N16 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 680 1110 0 1 {name=l89 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 640 1140 0 0 {name=l90 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 1170 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1140 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 880 1140 0 0 {name=N17 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 900 1110 0 1 {name=l93 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 860 1140 0 0 {name=l94 sig_type=std_logic lab=d2}
C {lab_pin.sym} 900 1170 0 1 {name=l95 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 900 1140 0 1 {name=l96 sig_type=std_logic lab=vtile}
C {devices/nfet.sym} 1100 1140 0 0 {name=N18 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1120 1110 0 1 {name=l97 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 1080 1140 0 0 {name=l98 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1120 1170 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1140 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1320 1140 0 0 {name=N19 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1340 1110 0 1 {name=l101 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 1300 1140 0 0 {name=l102 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1340 1170 0 1 {name=l103 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 1340 1140 0 1 {name=l104 sig_type=std_logic lab=vtile}
T {2 fins: four tree gates} 1260 1185 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1540 1140 0 0 {name=N20 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1560 1110 0 1 {name=l105 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 1520 1140 0 0 {name=l106 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1560 1170 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1140 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 0 1360 0 0 {name=N21 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1330 0 1 {name=l109 sig_type=std_logic lab=d4b}
C {lab_pin.sym} -20 1360 0 0 {name=l110 sig_type=std_logic lab=d4}
C {lab_pin.sym} 20 1390 0 1 {name=l111 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 1360 0 1 {name=l112 sig_type=std_logic lab=vtile}
T {1 fin: two tree gates} -60 1405 0 0 0.18 0.18 {}
C {devices/nfet.sym} 220 1360 0 0 {name=N22 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 240 1330 0 1 {name=l113 sig_type=std_logic lab=d4b}
C {lab_pin.sym} 200 1360 0 0 {name=l114 sig_type=std_logic lab=d4}
C {lab_pin.sym} 240 1390 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1360 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 440 1360 0 0 {name=N23 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 460 1330 0 1 {name=l117 sig_type=std_logic lab=d5b}
C {lab_pin.sym} 420 1360 0 0 {name=l118 sig_type=std_logic lab=d5}
C {lab_pin.sym} 460 1390 0 1 {name=l119 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 460 1360 0 1 {name=l120 sig_type=std_logic lab=vtile}
C {devices/nfet.sym} 660 1360 0 0 {name=N24 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 680 1330 0 1 {name=l121 sig_type=std_logic lab=d5b}
C {lab_pin.sym} 640 1360 0 0 {name=l122 sig_type=std_logic lab=d5}
C {lab_pin.sym} 680 1390 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1360 0 1 {name=l124 sig_type=std_logic lab=vss}
T {TAP SWITCHES ON D3} -40 1570 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 1670 0 0 {name=N25 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 1640 0 1 {name=l125 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 1670 0 0 {name=l126 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 20 1700 0 1 {name=l127 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 1670 0 1 {name=l128 sig_type=std_logic lab=vss}
T {lvt 24 fins: taps 0 and 1 sit under 0.17 V} -60 1715 0 0 0.18 0.18 {}
C {devices/nfet.sym} 220 1670 0 0 {name=N26 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 240 1640 0 1 {name=l129 sig_type=std_logic lab=s1}
C {lab_pin.sym} 200 1670 0 0 {name=l130 sig_type=std_logic lab=d3}
C {lab_pin.sym} 240 1700 0 1 {name=l131 sig_type=std_logic lab=n0}
C {lab_pin.sym} 240 1670 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 440 1670 0 0 {name=N27 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 460 1640 0 1 {name=l133 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 1670 0 0 {name=l134 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 460 1700 0 1 {name=l135 sig_type=std_logic lab=n1}
C {lab_pin.sym} 460 1670 0 1 {name=l136 sig_type=std_logic lab=vss}
T {lvt 48 fins: tap 3 reaches 0.34 V, 0.36 V of drive} 380 1715 0 0 0.18 0.18 {}
C {devices/nfet.sym} 660 1670 0 0 {name=N28 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 680 1640 0 1 {name=l137 sig_type=std_logic lab=s3}
C {lab_pin.sym} 640 1670 0 0 {name=l138 sig_type=std_logic lab=d3}
C {lab_pin.sym} 680 1700 0 1 {name=l139 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 1670 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 880 1670 0 0 {name=N29 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 900 1640 0 1 {name=l141 sig_type=std_logic lab=s4}
C {lab_pin.sym} 860 1670 0 0 {name=l142 sig_type=std_logic lab=d3}
C {lab_pin.sym} 900 1700 0 1 {name=l143 sig_type=std_logic lab=p0}
C {lab_pin.sym} 900 1670 0 1 {name=l144 sig_type=std_logic lab=vtile}
T {lvt 64 fins: tap 4 at vtile/2, and a PMOS is the weaker device} 820 1715 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1100 1670 0 0 {name=N30 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1120 1640 0 1 {name=l145 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1080 1670 0 0 {name=l146 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 1120 1700 0 1 {name=l147 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1120 1670 0 1 {name=l148 sig_type=std_logic lab=vtile}
C {devices/pfet.sym} 1320 1670 0 0 {name=N31 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1340 1640 0 1 {name=l149 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1300 1670 0 0 {name=l150 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1340 1700 0 1 {name=l151 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1340 1670 0 1 {name=l152 sig_type=std_logic lab=vtile}
T {lvt 24 fins: taps 6 and 7 sit over 0.52 V} 1260 1715 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1540 1670 0 0 {name=N32 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1560 1640 0 1 {name=l153 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1520 1670 0 0 {name=l154 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 1560 1700 0 1 {name=l155 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1560 1670 0 1 {name=l156 sig_type=std_logic lab=vtile}
T {PAIR SWITCHES ON D4} -40 1880 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 1980 0 0 {name=N33 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 1950 0 1 {name=l157 sig_type=std_logic lab=n0}
C {lab_pin.sym} -20 1980 0 0 {name=l158 sig_type=std_logic lab=d4b}
C {lab_pin.sym} 20 2010 0 1 {name=l159 sig_type=std_logic lab=nn}
C {lab_pin.sym} 20 1980 0 1 {name=l160 sig_type=std_logic lab=vss}
T {as the tap switches below them} -60 2025 0 0 0.18 0.18 {}
C {devices/nfet.sym} 220 1980 0 0 {name=N34 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 240 1950 0 1 {name=l161 sig_type=std_logic lab=n1}
C {lab_pin.sym} 200 1980 0 0 {name=l162 sig_type=std_logic lab=d4}
C {lab_pin.sym} 240 2010 0 1 {name=l163 sig_type=std_logic lab=nn}
C {lab_pin.sym} 240 1980 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 440 1980 0 0 {name=N35 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 460 1950 0 1 {name=l165 sig_type=std_logic lab=p0}
C {lab_pin.sym} 420 1980 0 0 {name=l166 sig_type=std_logic lab=d4}
C {lab_pin.sym} 460 2010 0 1 {name=l167 sig_type=std_logic lab=pp}
C {lab_pin.sym} 460 1980 0 1 {name=l168 sig_type=std_logic lab=vtile}
C {devices/pfet.sym} 660 1980 0 0 {name=N36 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 680 1950 0 1 {name=l169 sig_type=std_logic lab=p1}
C {lab_pin.sym} 640 1980 0 0 {name=l170 sig_type=std_logic lab=d4b}
C {lab_pin.sym} 680 2010 0 1 {name=l171 sig_type=std_logic lab=pp}
C {lab_pin.sym} 680 1980 0 1 {name=l172 sig_type=std_logic lab=vtile}
T {ROOT TRANSMISSION GATES ON D5} -40 2190 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 2290 0 0 {name=N37 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 20 2260 0 1 {name=l173 sig_type=std_logic lab=nn}
C {lab_pin.sym} -20 2290 0 0 {name=l174 sig_type=std_logic lab=d5b}
C {lab_pin.sym} 20 2320 0 1 {name=l175 sig_type=std_logic lab=v_fine}
C {lab_pin.sym} 20 2290 0 1 {name=l176 sig_type=std_logic lab=vss}
T {rvt 32 fins: the off half sits 32 LSB away, so low leakage keeps DNL small at ss} -60 2335 0 0 0.18 0.18 {}
C {devices/pfet.sym} 220 2290 0 0 {name=N38 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 240 2260 0 1 {name=l177 sig_type=std_logic lab=nn}
C {lab_pin.sym} 200 2290 0 0 {name=l178 sig_type=std_logic lab=d5}
C {lab_pin.sym} 240 2320 0 1 {name=l179 sig_type=std_logic lab=v_fine}
C {lab_pin.sym} 240 2290 0 1 {name=l180 sig_type=std_logic lab=vtile}
C {devices/nfet.sym} 440 2290 0 0 {name=N39 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 460 2260 0 1 {name=l181 sig_type=std_logic lab=pp}
C {lab_pin.sym} 420 2290 0 0 {name=l182 sig_type=std_logic lab=d5}
C {lab_pin.sym} 460 2320 0 1 {name=l183 sig_type=std_logic lab=v_fine}
C {lab_pin.sym} 460 2290 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 660 2290 0 0 {name=N40 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 680 2260 0 1 {name=l185 sig_type=std_logic lab=pp}
C {lab_pin.sym} 640 2290 0 0 {name=l186 sig_type=std_logic lab=d5b}
C {lab_pin.sym} 680 2320 0 1 {name=l187 sig_type=std_logic lab=v_fine}
C {lab_pin.sym} 680 2290 0 1 {name=l188 sig_type=std_logic lab=vtile}
T {OUTPUT FILTER} -40 2500 0 0 0.35 0.35 {}
C {devices/cap.sym} 0 2600 0 0 {name=Cfilter value=\{800f*cscale\}}
C {lab_pin.sym} 0 2570 0 1 {name=l189 sig_type=std_logic lab=v_fine}
C {lab_pin.sym} 0 2630 0 1 {name=l190 sig_type=std_logic lab=vss}
T {800 fF: fine-array ripple at 3 f0 under 1 LSB at ff} -60 2645 0 0 0.18 0.18 {}
T {WIRE LOADS} -40 2810 0 0 0.35 0.35 {}
C {devices/cap.sym} 0 2910 0 0 {name=Cw1 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 2880 0 1 {name=l191 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 2940 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/cap.sym} 220 2910 0 0 {name=Cw2 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 220 2880 0 1 {name=l193 sig_type=std_logic lab=b2}
C {lab_pin.sym} 220 2940 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/cap.sym} 440 2910 0 0 {name=Cw3 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 440 2880 0 1 {name=l195 sig_type=std_logic lab=bx0}
C {lab_pin.sym} 440 2940 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/cap.sym} 660 2910 0 0 {name=Cw4 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 660 2880 0 1 {name=l197 sig_type=std_logic lab=bx1}
C {lab_pin.sym} 660 2940 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/cap.sym} 880 2910 0 0 {name=Cw5 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 880 2880 0 1 {name=l199 sig_type=std_logic lab=bx2}
C {lab_pin.sym} 880 2940 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1100 2910 0 0 {name=Cw6 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1100 2880 0 1 {name=l201 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1100 2940 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1320 2910 0 0 {name=Cw7 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1320 2880 0 1 {name=l203 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1320 2940 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1540 2910 0 0 {name=Cw8 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1540 2880 0 1 {name=l205 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1540 2940 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/cap.sym} 0 3130 0 0 {name=Cw9 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 3100 0 1 {name=l207 sig_type=std_logic lab=s3}
C {lab_pin.sym} 0 3160 0 1 {name=l208 sig_type=std_logic lab=vss}
C {devices/cap.sym} 220 3130 0 0 {name=Cw10 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 220 3100 0 1 {name=l209 sig_type=std_logic lab=s4}
C {lab_pin.sym} 220 3160 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/cap.sym} 440 3130 0 0 {name=Cw11 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 440 3100 0 1 {name=l211 sig_type=std_logic lab=s5}
C {lab_pin.sym} 440 3160 0 1 {name=l212 sig_type=std_logic lab=vss}
C {devices/cap.sym} 660 3130 0 0 {name=Cw12 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 660 3100 0 1 {name=l213 sig_type=std_logic lab=s6}
C {lab_pin.sym} 660 3160 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/cap.sym} 880 3130 0 0 {name=Cw13 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 880 3100 0 1 {name=l215 sig_type=std_logic lab=s7}
C {lab_pin.sym} 880 3160 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1100 3130 0 0 {name=Cw14 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1100 3100 0 1 {name=l217 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1100 3160 0 1 {name=l218 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1320 3130 0 0 {name=Cw15 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1320 3100 0 1 {name=l219 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1320 3160 0 1 {name=l220 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1540 3130 0 0 {name=Cw16 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1540 3100 0 1 {name=l221 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1540 3160 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/cap.sym} 0 3350 0 0 {name=Cw17 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 3320 0 1 {name=l223 sig_type=std_logic lab=ux0}
C {lab_pin.sym} 0 3380 0 1 {name=l224 sig_type=std_logic lab=vss}
C {devices/cap.sym} 220 3350 0 0 {name=Cw18 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 220 3320 0 1 {name=l225 sig_type=std_logic lab=ux1}
C {lab_pin.sym} 220 3380 0 1 {name=l226 sig_type=std_logic lab=vss}
C {devices/cap.sym} 440 3350 0 0 {name=Cw19 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 440 3320 0 1 {name=l227 sig_type=std_logic lab=ux2}
C {lab_pin.sym} 440 3380 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/cap.sym} 660 3350 0 0 {name=Cw20 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 660 3320 0 1 {name=l229 sig_type=std_logic lab=n0}
C {lab_pin.sym} 660 3380 0 1 {name=l230 sig_type=std_logic lab=vss}
C {devices/cap.sym} 880 3350 0 0 {name=Cw21 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 880 3320 0 1 {name=l231 sig_type=std_logic lab=n1}
C {lab_pin.sym} 880 3380 0 1 {name=l232 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1100 3350 0 0 {name=Cw22 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1100 3320 0 1 {name=l233 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1100 3380 0 1 {name=l234 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1320 3350 0 0 {name=Cw23 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1320 3320 0 1 {name=l235 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1320 3380 0 1 {name=l236 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1540 3350 0 0 {name=Cw24 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1540 3320 0 1 {name=l237 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1540 3380 0 1 {name=l238 sig_type=std_logic lab=vss}
C {devices/cap.sym} 0 3570 0 0 {name=Cw25 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 3540 0 1 {name=l239 sig_type=std_logic lab=pp}
C {lab_pin.sym} 0 3600 0 1 {name=l240 sig_type=std_logic lab=vss}
C {devices/cap.sym} 220 3570 0 0 {name=Cw26 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 220 3540 0 1 {name=l241 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 220 3600 0 1 {name=l242 sig_type=std_logic lab=vss}
C {devices/cap.sym} 440 3570 0 0 {name=Cw27 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 440 3540 0 1 {name=l243 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 440 3600 0 1 {name=l244 sig_type=std_logic lab=vss}
C {devices/cap.sym} 660 3570 0 0 {name=Cw28 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 660 3540 0 1 {name=l245 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 660 3600 0 1 {name=l246 sig_type=std_logic lab=vss}
C {devices/cap.sym} 880 3570 0 0 {name=Cw29 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 880 3540 0 1 {name=l247 sig_type=std_logic lab=d3b}
C {lab_pin.sym} 880 3600 0 1 {name=l248 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1100 3570 0 0 {name=Cw30 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1100 3540 0 1 {name=l249 sig_type=std_logic lab=d4b}
C {lab_pin.sym} 1100 3600 0 1 {name=l250 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1320 3570 0 0 {name=Cw31 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1320 3540 0 1 {name=l251 sig_type=std_logic lab=d5b}
C {lab_pin.sym} 1320 3600 0 1 {name=l252 sig_type=std_logic lab=vss}
