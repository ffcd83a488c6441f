v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 30 0 0 {name=p2 lab=d}
C {opin.sym} -300 60 0 0 {name=p3 lab=q}
C {iopin.sym} -300 90 0 0 {name=p4 lab=vtile}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
T {INPUT COMPLEMENT} -40 110 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 200 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=db}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vtile}
T {1 fin: one input gate load} -60 245 0 0 0.18 0.18 {}
C {devices/nfet.sym} 260 200 0 0 {name=N2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 280 170 0 1 {name=l5 sig_type=std_logic lab=db}
C {lab_pin.sym} 240 200 0 0 {name=l6 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {SENSE AMPLIFIER: OUTP FALLS WHEN D IS HIGH} -40 370 0 0 0.35 0.35 {}
C {devices/nfet.sym} 0 460 0 0 {name=N3 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 460 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 490 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l12 sig_type=std_logic lab=vss}
T {4 fins: tail, sets regeneration current} -60 505 0 0 0.18 0.18 {}
C {devices/nfet.sym} 260 460 0 0 {name=N4 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 280 430 0 1 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 240 460 0 0 {name=l14 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 490 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 460 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 520 460 0 0 {name=N5 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 540 430 0 1 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 500 460 0 0 {name=l18 sig_type=std_logic lab=db}
C {lab_pin.sym} 540 490 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 460 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 780 460 0 0 {name=N6 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 800 430 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 460 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 490 0 1 {name=l23 sig_type=std_logic lab=xp}
C {lab_pin.sym} 800 460 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: latch gain over output load} 720 505 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1040 460 0 0 {name=N7 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 430 0 1 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 460 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 490 0 1 {name=l27 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1060 460 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1300 460 0 0 {name=N8 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 430 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 460 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 490 0 1 {name=l31 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 1320 460 0 1 {name=l32 sig_type=std_logic lab=vtile}
C {devices/pfet.sym} 0 720 0 0 {name=N9 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 690 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 720 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 750 0 1 {name=l35 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 720 0 1 {name=l36 sig_type=std_logic lab=vtile}
C {devices/nfet.sym} 260 720 0 0 {name=N22 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 280 690 0 1 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 240 720 0 0 {name=l38 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 280 750 0 1 {name=l39 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 720 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1 fin: keeps both sides discharging when d moves during evaluation} 200 765 0 0 0.18 0.18 {}
C {devices/pfet.sym} 520 720 0 0 {name=N10 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 690 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 720 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 750 0 1 {name=l43 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 540 720 0 1 {name=l44 sig_type=std_logic lab=vtile}
T {1 fin: precharge has 2 ns} 460 765 0 0 0.18 0.18 {}
C {devices/pfet.sym} 780 720 0 0 {name=N11 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 800 690 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 760 720 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 750 0 1 {name=l47 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 800 720 0 1 {name=l48 sig_type=std_logic lab=vtile}
C {devices/pfet.sym} 1040 720 0 0 {name=N12 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 690 0 1 {name=l49 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 720 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 750 0 1 {name=l51 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 1060 720 0 1 {name=l52 sig_type=std_logic lab=vtile}
C {devices/pfet.sym} 1300 720 0 0 {name=N13 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 690 0 1 {name=l53 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1280 720 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 750 0 1 {name=l55 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 1320 720 0 1 {name=l56 sig_type=std_logic lab=vtile}
T {SET-RESET LATCH} -40 890 0 0 0.35 0.35 {}
C {devices/pfet.sym} 0 980 0 0 {name=N14 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 950 0 1 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 980 0 0 {name=l58 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1010 0 1 {name=l59 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 980 0 1 {name=l60 sig_type=std_logic lab=vtile}
C {devices/pfet.sym} 260 980 0 0 {name=N15 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 280 950 0 1 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 980 0 0 {name=l62 sig_type=std_logic lab=qn}
C {lab_pin.sym} 280 1010 0 1 {name=l63 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 280 980 0 1 {name=l64 sig_type=std_logic lab=vtile}
C {devices/nfet.sym} 520 980 0 0 {name=N16 model=nmos_rvt l=20n nfin=2 sj=0.5}
C {lab_pin.sym} 540 950 0 1 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 980 0 0 {name=l66 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 1010 0 1 {name=l67 sig_type=std_logic lab=sq}
C {lab_pin.sym} 540 980 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 780 980 0 0 {name=N17 model=nmos_rvt l=20n nfin=2 dj=0.5}
C {lab_pin.sym} 800 950 0 1 {name=l69 sig_type=std_logic lab=sq}
C {lab_pin.sym} 760 980 0 0 {name=l70 sig_type=std_logic lab=qn}
C {lab_pin.sym} 800 1010 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 980 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1040 980 0 0 {name=N18 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 950 0 1 {name=l73 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1020 980 0 0 {name=l74 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 1010 0 1 {name=l75 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 1060 980 0 1 {name=l76 sig_type=std_logic lab=vtile}
C {devices/pfet.sym} 1300 980 0 0 {name=N19 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1320 950 0 1 {name=l77 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1280 980 0 0 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 1010 0 1 {name=l79 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 1320 980 0 1 {name=l80 sig_type=std_logic lab=vtile}
C {devices/nfet.sym} 0 1240 0 0 {name=N20 model=nmos_rvt l=20n nfin=2 sj=0.5}
C {lab_pin.sym} 20 1210 0 1 {name=l81 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 1240 0 0 {name=l82 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1270 0 1 {name=l83 sig_type=std_logic lab=sqn}
C {lab_pin.sym} 20 1240 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 260 1240 0 0 {name=N21 model=nmos_rvt l=20n nfin=2 dj=0.5}
C {lab_pin.sym} 280 1210 0 1 {name=l85 sig_type=std_logic lab=sqn}
C {lab_pin.sym} 240 1240 0 0 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 1270 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1240 0 1 {name=l88 sig_type=std_logic lab=vss}
T {WIRE LOADS} -40 1410 0 0 0.35 0.35 {}
C {devices/cap.sym} 0 1500 0 0 {name=Cw1 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 1470 0 1 {name=l89 sig_type=std_logic lab=db}
C {lab_pin.sym} 0 1530 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/cap.sym} 260 1500 0 0 {name=Cw2 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 260 1470 0 1 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 1530 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/cap.sym} 520 1500 0 0 {name=Cw3 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 520 1470 0 1 {name=l93 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 1530 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/cap.sym} 780 1500 0 0 {name=Cw4 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 780 1470 0 1 {name=l95 sig_type=std_logic lab=xn}
C {lab_pin.sym} 780 1530 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1040 1500 0 0 {name=Cw5 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1040 1470 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 1530 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/cap.sym} 1300 1500 0 0 {name=Cw6 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 1300 1470 0 1 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 1530 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/cap.sym} 0 1760 0 0 {name=Cw7 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 0 1730 0 1 {name=l101 sig_type=std_logic lab=qn}
C {lab_pin.sym} 0 1790 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/cap.sym} 260 1760 0 0 {name=Cw8 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 260 1730 0 1 {name=l103 sig_type=std_logic lab=sq}
C {lab_pin.sym} 260 1790 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/cap.sym} 520 1760 0 0 {name=Cw9 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 520 1730 0 1 {name=l105 sig_type=std_logic lab=sqn}
C {lab_pin.sym} 520 1790 0 1 {name=l106 sig_type=std_logic lab=vss}
