v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=io}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=gate}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=phi_s}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=phi_sb}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=vcp}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3 l=7.5u w=28u ng=70 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {source: 70 PMOS units of 0.4 x 7.5 um at vbp, 20 uA at gm/Id 3.3, one device of 70 fingers} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=M4 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l7 sig_type=std_logic lab=io}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=avdd}
T {cascode: 1 um of width per uA, L 2 um for output resistance, weak inversion for a low Vdsat} 90 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=io}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=avss}
T {cascode: L 2 um for output resistance, gm 2.2 times the memory at typical, inner pole far above the 3.5 to 13.6 MHz loop crossovers} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=M1 l=12u w=21u ng=70 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l13 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} -20 50 0 0 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 80 0 1 {name=l15 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l16 sig_type=std_logic lab=avss}
T {memory: 70 units of 0.3 x 12 um, 20 uA at gm/Id 4.0 for a small threshold term in every copy, netlisted as one device of 70 fingers} 90 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l17 sig_type=std_logic lab=io}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 sig_type=std_logic lab=phi_s}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l19 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l20 sig_type=std_logic lab=avss}
T {sample switch: near minimum for a small pedestal, the pole of its on-resistance lies far above the loop crossover} 690 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=M6 l=0.45u w=0.38u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l21 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 580 50 0 0 {name=l22 sig_type=std_logic lab=phi_sb}
C {devices/lab_pin.sym} 620 80 0 1 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 50 0 1 {name=l24 sig_type=std_logic lab=avss}
T {dummy: 0.63 of the switch width, because about that share of the switch charge reaches gate at the clock edges; nulls the delay gain error} 690 30 0 0 0.2 0.2 {}
