v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=node}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sw0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sw1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sw2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sw3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sw4}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vtile}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {devices/cap.sym} 0 0 0 0 {name=C1 value=\{10.3f*cscale\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=node}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bot0}
T {unit: sets the band step against the fine span} 60 -10 0 0 0.25 0.25 {}
T {HOLD TAP: an off switch node sits at mid-supply, so it swings inside the rails; no current flows while the switch is on} 0 -120 0 0 0.3 0.3 {}
C {devices/nfet.sym} 0 140 0 0 {name=N1 model=nmos_rvt l=20n nfin=7}
C {lab_pin.sym} 20 110 0 0 {name=l3 sig_type=std_logic lab=bot0}
C {lab_pin.sym} -20 140 0 0 {name=l4 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l6 sig_type=std_logic lab=vss}
T {7 fins a unit: 9 ps on at tt; fewer fins cut the off-cap but bend the band law at the top} 60 130 0 0 0.25 0.25 {}
C {devices/res.sym} 0 280 0 0 {name=R1 value=\{2000k*rscale\}}
C {lab_pin.sym} 0 250 0 0 {name=l7 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 0 310 0 0 {name=l8 sig_type=std_logic lab=hold0}
T {to hold0: off node at mid-supply, 10 ns} 60 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 260 400 0 0 {name=C11 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 260 370 0 0 {name=l9 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 260 430 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/cap.sym} 400 0 0 0 {name=C2 value=\{20.33f*cscale\}}
C {lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=node}
C {lab_pin.sym} 400 30 0 0 {name=l12 sig_type=std_logic lab=bot1}
T {2 units} 460 -10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 400 140 0 0 {name=N2 model=nmos_rvt l=20n nfin=14}
C {lab_pin.sym} 420 110 0 0 {name=l13 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 380 140 0 0 {name=l14 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 420 170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 140 0 0 {name=l16 sig_type=std_logic lab=vss}
T {scaled with unit} 460 130 0 0 0.25 0.25 {}
C {devices/res.sym} 400 280 0 0 {name=R2 value=\{1000k*rscale\}}
C {lab_pin.sym} 400 250 0 0 {name=l17 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 400 310 0 0 {name=l18 sig_type=std_logic lab=hold1}
T {scaled for the same 10 ns} 460 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 660 400 0 0 {name=C12 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 660 370 0 0 {name=l19 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 660 430 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/cap.sym} 800 0 0 0 {name=C3 value=\{40.43f*cscale\}}
C {lab_pin.sym} 800 -30 0 0 {name=l21 sig_type=std_logic lab=node}
C {lab_pin.sym} 800 30 0 0 {name=l22 sig_type=std_logic lab=bot2}
T {4 units} 860 -10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 800 140 0 0 {name=N3 model=nmos_rvt l=20n nfin=28}
C {lab_pin.sym} 820 110 0 0 {name=l23 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 780 140 0 0 {name=l24 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 820 170 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 140 0 0 {name=l26 sig_type=std_logic lab=vss}
T {scaled with unit} 860 130 0 0 0.25 0.25 {}
C {devices/res.sym} 800 280 0 0 {name=R3 value=\{500k*rscale\}}
C {lab_pin.sym} 800 250 0 0 {name=l27 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 800 310 0 0 {name=l28 sig_type=std_logic lab=hold2}
T {scaled for the same 10 ns} 860 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 1060 400 0 0 {name=C13 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1060 370 0 0 {name=l29 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 1060 430 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1200 0 0 0 {name=C4 value=\{80.56f*cscale\}}
C {lab_pin.sym} 1200 -30 0 0 {name=l31 sig_type=std_logic lab=node}
C {lab_pin.sym} 1200 30 0 0 {name=l32 sig_type=std_logic lab=bot3}
T {8 units} 1260 -10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 1200 140 0 0 {name=N4 model=nmos_rvt l=20n nfin=56}
C {lab_pin.sym} 1220 110 0 0 {name=l33 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1180 140 0 0 {name=l34 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1220 170 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 140 0 0 {name=l36 sig_type=std_logic lab=vss}
T {scaled with unit} 1260 130 0 0 0.25 0.25 {}
C {devices/res.sym} 1200 280 0 0 {name=R4 value=\{250k*rscale\}}
C {lab_pin.sym} 1200 250 0 0 {name=l37 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1200 310 0 0 {name=l38 sig_type=std_logic lab=hold3}
T {scaled for the same 10 ns} 1260 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 1460 400 0 0 {name=C14 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1460 370 0 0 {name=l39 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1460 430 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1600 0 0 0 {name=C5 value=\{160.9f*cscale\}}
C {lab_pin.sym} 1600 -30 0 0 {name=l41 sig_type=std_logic lab=node}
C {lab_pin.sym} 1600 30 0 0 {name=l42 sig_type=std_logic lab=bot4}
T {16 units} 1660 -10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 1600 140 0 0 {name=N5 model=nmos_rvt l=20n nfin=112}
C {lab_pin.sym} 1620 110 0 0 {name=l43 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 1580 140 0 0 {name=l44 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1620 170 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 140 0 0 {name=l46 sig_type=std_logic lab=vss}
T {scaled with unit} 1660 130 0 0 0.25 0.25 {}
C {devices/res.sym} 1600 280 0 0 {name=R5 value=\{125k*rscale\}}
C {lab_pin.sym} 1600 250 0 0 {name=l47 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 1600 310 0 0 {name=l48 sig_type=std_logic lab=hold4}
T {scaled for the same 10 ns} 1660 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 1860 400 0 0 {name=C15 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1860 370 0 0 {name=l49 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 1860 430 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/res.sym} 0 520 0 0 {name=R6 value=\{2000k*rscale\}}
C {lab_pin.sym} 0 490 0 0 {name=l101 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 0 550 0 0 {name=l102 sig_type=std_logic lab=vss}
T {lower half of the mid-supply divider} 60 510 0 0 0.25 0.25 {}
C {devices/pfet.sym} 0 640 0 0 {name=N6 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 610 0 0 {name=l103 sig_type=std_logic lab=hold0}
C {lab_pin.sym} -20 640 0 0 {name=l104 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 20 670 0 0 {name=l105 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 640 0 0 {name=l106 sig_type=std_logic lab=vtile}
T {1 fin: drives two resistors only} 60 630 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 760 0 0 {name=N7 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 730 0 0 {name=l107 sig_type=std_logic lab=hold0}
C {lab_pin.sym} -20 760 0 0 {name=l108 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 20 790 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 760 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/res.sym} 400 520 0 0 {name=R7 value=\{1000k*rscale\}}
C {lab_pin.sym} 400 490 0 0 {name=l111 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 400 550 0 0 {name=l112 sig_type=std_logic lab=vss}
T {lower half of the mid-supply divider} 460 510 0 0 0.25 0.25 {}
C {devices/pfet.sym} 400 640 0 0 {name=N8 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 610 0 0 {name=l113 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 380 640 0 0 {name=l114 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 420 670 0 0 {name=l115 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 420 640 0 0 {name=l116 sig_type=std_logic lab=vtile}
T {1 fin: drives two resistors only} 460 630 0 0 0.25 0.25 {}
C {devices/nfet.sym} 400 760 0 0 {name=N9 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 730 0 0 {name=l117 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 380 760 0 0 {name=l118 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 420 790 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 760 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/res.sym} 800 520 0 0 {name=R8 value=\{500k*rscale\}}
C {lab_pin.sym} 800 490 0 0 {name=l121 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 800 550 0 0 {name=l122 sig_type=std_logic lab=vss}
T {lower half of the mid-supply divider} 860 510 0 0 0.25 0.25 {}
C {devices/pfet.sym} 800 640 0 0 {name=N10 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 610 0 0 {name=l123 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 780 640 0 0 {name=l124 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 820 670 0 0 {name=l125 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 820 640 0 0 {name=l126 sig_type=std_logic lab=vtile}
T {1 fin: drives two resistors only} 860 630 0 0 0.25 0.25 {}
C {devices/nfet.sym} 800 760 0 0 {name=N11 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 730 0 0 {name=l127 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 780 760 0 0 {name=l128 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 820 790 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 760 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/res.sym} 1200 520 0 0 {name=R9 value=\{250k*rscale\}}
C {lab_pin.sym} 1200 490 0 0 {name=l131 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1200 550 0 0 {name=l132 sig_type=std_logic lab=vss}
T {lower half of the mid-supply divider} 1260 510 0 0 0.25 0.25 {}
C {devices/pfet.sym} 1200 640 0 0 {name=N12 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 610 0 0 {name=l133 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 1180 640 0 0 {name=l134 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1220 670 0 0 {name=l135 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 1220 640 0 0 {name=l136 sig_type=std_logic lab=vtile}
T {1 fin: drives two resistors only} 1260 630 0 0 0.25 0.25 {}
C {devices/nfet.sym} 1200 760 0 0 {name=N13 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 730 0 0 {name=l137 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 1180 760 0 0 {name=l138 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1220 790 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 760 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/res.sym} 1600 520 0 0 {name=R10 value=\{125k*rscale\}}
C {lab_pin.sym} 1600 490 0 0 {name=l141 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 1600 550 0 0 {name=l142 sig_type=std_logic lab=vss}
T {lower half of the mid-supply divider} 1660 510 0 0 0.25 0.25 {}
C {devices/pfet.sym} 1600 640 0 0 {name=N14 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 610 0 0 {name=l143 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 1580 640 0 0 {name=l144 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1620 670 0 0 {name=l145 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 1620 640 0 0 {name=l146 sig_type=std_logic lab=vtile}
T {1 fin: drives two resistors only} 1660 630 0 0 0.25 0.25 {}
C {devices/nfet.sym} 1600 760 0 0 {name=N15 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 730 0 0 {name=l147 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 1580 760 0 0 {name=l148 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1620 790 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 760 0 0 {name=l150 sig_type=std_logic lab=vss}
