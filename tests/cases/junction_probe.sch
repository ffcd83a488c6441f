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
C {devices/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 0 120 0 0 {name=N2 model=pmos_rvt l=20n nfin=8 dj=0.5}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vtile}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vtile}
C {devices/pfet.sym} 0 240 0 0 {name=N3 model=pmos_rvt l=20n nfin=8 sj=0.5}
C {lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 240 0 0 {name=l12 sig_type=std_logic lab=vtile}
