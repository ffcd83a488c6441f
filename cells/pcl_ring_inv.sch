v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vtile}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=100 dj=0.5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vtile}
T {100 fins: range at ss with junctions; two in series against flicker} 60 -10 0 0 0.25 0.25 {}
C {devices/pfet.sym} 0 120 0 0 {name=N2 model=pmos_rvt l=20n nfin=100 sj=0.5}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vtile}
T {stacked with N1} 60 110 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 240 0 0 {name=N3 model=nmos_rvt l=20n nfin=100 sj=0.5}
C {lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 20 240 0 0 {name=l12 sig_type=std_logic lab=vss}
T {100 fins: range at ss with junctions; two in series against flicker} 60 230 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 360 0 0 {name=N4 model=nmos_rvt l=20n nfin=100 dj=0.5}
C {lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} -20 360 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 390 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l16 sig_type=std_logic lab=vss}
T {stacked with N3} 60 350 0 0 0.25 0.25 {}
C {devices/cap.sym} 400 0 0 0 {name=C1 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 400 -30 0 0 {name=l17 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 400 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/cap.sym} 400 120 0 0 {name=C2 value=\{0.15f*cscale*wire\}}
C {lab_pin.sym} 400 90 0 0 {name=l19 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 400 150 0 0 {name=l20 sig_type=std_logic lab=vss}
