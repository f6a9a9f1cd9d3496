v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=dvdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=avss}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=rst_n}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=clear}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPI l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=dvdd}
T {input inverter in the dvdd domain, as the trim DAC's code inverters} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l7 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=avss}
T {pull-downs: 2 um at 0.45 um overpower the 0.5 um latch PMOS with dvdd of 1.08 V on the gate at slow_cold} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l13 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} -20 50 0 0 {name=l14 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 80 0 1 {name=l15 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l16 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MPA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l18 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l19 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {cross-coupled latch: long and narrow so the pull-downs win at every corner; clear drives only three switch gates} 690 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l21 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l22 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l23 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l24 sig_type=std_logic lab=avdd}
