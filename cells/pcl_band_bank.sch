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
C {devices/cap.sym} 0 0 0 0 {name=C1 value=\{5.67f*cscale\}}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=node}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bot0}
T {unit: 22 ps of period a step at tt} 60 -10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 140 0 0 {name=N1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 110 0 0 {name=l3 sig_type=std_logic lab=bot0}
C {lab_pin.sym} -20 140 0 0 {name=l4 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l6 sig_type=std_logic lab=vss}
T {8 fins a unit: 4 ps on, off-cap 2%} 60 130 0 0 0.25 0.25 {}
C {devices/res.sym} 0 280 0 0 {name=R1 value=\{2000k*rscale\}}
C {lab_pin.sym} 0 250 0 0 {name=l7 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 0 310 0 0 {name=l8 sig_type=std_logic lab=vtile}
T {holds the off node at vtile, 11 ns} 60 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 260 400 0 0 {name=C11 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 260 370 0 0 {name=l9 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 260 430 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/cap.sym} 400 0 0 0 {name=C2 value=\{11.2f*cscale\}}
C {lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=node}
C {lab_pin.sym} 400 30 0 0 {name=l12 sig_type=std_logic lab=bot1}
T {2 units, trimmed for wire load} 460 -10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 400 140 0 0 {name=N2 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 420 110 0 0 {name=l13 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 380 140 0 0 {name=l14 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 420 170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 140 0 0 {name=l16 sig_type=std_logic lab=vss}
T {16 fins, scaled with unit} 460 130 0 0 0.25 0.25 {}
C {devices/res.sym} 400 280 0 0 {name=R2 value=\{1000k*rscale\}}
C {lab_pin.sym} 400 250 0 0 {name=l17 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 400 310 0 0 {name=l18 sig_type=std_logic lab=vtile}
T {scaled for the same 11 ns} 460 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 660 400 0 0 {name=C12 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 660 370 0 0 {name=l19 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 660 430 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/cap.sym} 800 0 0 0 {name=C3 value=\{22.27f*cscale\}}
C {lab_pin.sym} 800 -30 0 0 {name=l21 sig_type=std_logic lab=node}
C {lab_pin.sym} 800 30 0 0 {name=l22 sig_type=std_logic lab=bot2}
T {4 units, trimmed for wire load} 860 -10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 800 140 0 0 {name=N3 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 820 110 0 0 {name=l23 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 780 140 0 0 {name=l24 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 820 170 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 140 0 0 {name=l26 sig_type=std_logic lab=vss}
T {32 fins, scaled with unit} 860 130 0 0 0.25 0.25 {}
C {devices/res.sym} 800 280 0 0 {name=R3 value=\{500k*rscale\}}
C {lab_pin.sym} 800 250 0 0 {name=l27 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 800 310 0 0 {name=l28 sig_type=std_logic lab=vtile}
T {scaled for the same 11 ns} 860 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 1060 400 0 0 {name=C13 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1060 370 0 0 {name=l29 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 1060 430 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1200 0 0 0 {name=C4 value=\{44.39f*cscale\}}
C {lab_pin.sym} 1200 -30 0 0 {name=l31 sig_type=std_logic lab=node}
C {lab_pin.sym} 1200 30 0 0 {name=l32 sig_type=std_logic lab=bot3}
T {8 units, trimmed for wire load} 1260 -10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 1200 140 0 0 {name=N4 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1220 110 0 0 {name=l33 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1180 140 0 0 {name=l34 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1220 170 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 140 0 0 {name=l36 sig_type=std_logic lab=vss}
T {64 fins, scaled with unit} 1260 130 0 0 0.25 0.25 {}
C {devices/res.sym} 1200 280 0 0 {name=R4 value=\{250k*rscale\}}
C {lab_pin.sym} 1200 250 0 0 {name=l37 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1200 310 0 0 {name=l38 sig_type=std_logic lab=vtile}
T {scaled for the same 11 ns} 1260 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 1460 400 0 0 {name=C14 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1460 370 0 0 {name=l39 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1460 430 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1600 0 0 0 {name=C5 value=\{88.64f*cscale\}}
C {lab_pin.sym} 1600 -30 0 0 {name=l41 sig_type=std_logic lab=node}
C {lab_pin.sym} 1600 30 0 0 {name=l42 sig_type=std_logic lab=bot4}
T {16 units} 1660 -10 0 0 0.25 0.25 {}
C {devices/nfet.sym} 1600 140 0 0 {name=N5 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 1620 110 0 0 {name=l43 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 1580 140 0 0 {name=l44 sig_type=std_logic lab=sw4}
C {lab_pin.sym} 1620 170 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 140 0 0 {name=l46 sig_type=std_logic lab=vss}
T {128 fins, scaled with unit} 1660 130 0 0 0.25 0.25 {}
C {devices/res.sym} 1600 280 0 0 {name=R5 value=\{125k*rscale\}}
C {lab_pin.sym} 1600 250 0 0 {name=l47 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 1600 310 0 0 {name=l48 sig_type=std_logic lab=vtile}
T {scaled for the same 11 ns} 1660 270 0 0 0.25 0.25 {}
C {devices/cap.sym} 1860 400 0 0 {name=C15 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1860 370 0 0 {name=l49 sig_type=std_logic lab=bot4}
C {lab_pin.sym} 1860 430 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/cap.sym} 2000 0 0 0 {name=C6 value=\{4.1f*cscale\}}
C {lab_pin.sym} 2000 -30 0 0 {name=l51 sig_type=std_logic lab=node}
C {lab_pin.sym} 2000 30 0 0 {name=l52 sig_type=std_logic lab=vss}
T {fixed load: top band 6.4 GHz at tt} 2060 -10 0 0 0.25 0.25 {}
