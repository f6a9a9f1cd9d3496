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
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=clear}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=phi2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPI l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=dvdd}
T {reset inverter in the dvdd domain, as the trim DAC's code inverters; rst also holds the clock generator in phi1} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l7 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l33 sig_type=std_logic lab=clear_raw}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l34 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l35 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l36 sig_type=std_logic lab=avss}
T {clear level shifter: 2 um pull-downs overpower the 0.5 um latch PMOS with dvdd of 1.08 V on their gates at slow_cold} 690 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l37 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 580 50 0 0 {name=l38 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 620 80 0 1 {name=l39 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 50 0 1 {name=l40 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l41 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 620 230 0 1 {name=l43 sig_type=std_logic lab=clear_raw}
C {devices/lab_pin.sym} 620 200 0 1 {name=l44 sig_type=std_logic lab=avdd}
T {cross-coupled latch, long and narrow so the pull-downs win at every corner; clear drives three small switch gates} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 350 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 1 {name=l45 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 580 350 0 0 {name=l46 sig_type=std_logic lab=clear_raw}
C {devices/lab_pin.sym} 620 380 0 1 {name=l47 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 620 350 0 1 {name=l48 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MPS l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l101 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l102 sig_type=std_logic lab=clear_raw_b}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l103 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l104 sig_type=std_logic lab=avdd}
T {clear release: set at once with the reset, pulled low only while phi2 is high, so the holding cells sample as the clear switches open and absorb their charge; the node is dynamic in phi1 and refreshed low every phi2; 2 um as the shifter's pull-downs, sized by that likeness and not swept} 1290 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -250 0 0 {name=MNR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l105 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l106 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l107 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l108 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MNR2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l109 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l110 sig_type=std_logic lab=clear_raw_b}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l111 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l112 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MPC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l131 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l132 sig_type=std_logic lab=clear_raw}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l133 sig_type=std_logic lab=clear_raw_b}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l134 sig_type=std_logic lab=avdd}
T {inverter of the shifted reset, so the shifter's own latch keeps its single load; near minimum, it drives two gates} 1890 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -250 0 0 {name=MNC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l135 sig_type=std_logic lab=clear_raw_b}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l136 sig_type=std_logic lab=clear_raw}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l137 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l138 sig_type=std_logic lab=avss}
