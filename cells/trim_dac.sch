v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=dvdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=avss}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=code0}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=code3}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=code4}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=code5}
C {devices/ipin.sym} -400 70 0 0 {name=p10 lab=idac}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=out}
T {dvdd inverter: 2x PMOS for Vsg 1.08 V at ss -40 C} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPI0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l12 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l15 sig_type=std_logic lab=dvdd}
T {dvdd inverter: minimum L} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MNI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l16 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 480 200 0 0 {name=l17 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 520 230 0 1 {name=l18 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l19 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNL0A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l20 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 980 200 0 0 {name=l21 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l22 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l23 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MNL0B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l24 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l25 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l26 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l27 sig_type=std_logic lab=avss}
T {weak cross-coupled load: long L limits contention} 2060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPL0A l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l28 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l29 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l30 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l31 sig_type=std_logic lab=avdd}
T {weak cross-coupled load: long L limits contention} 2560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 200 0 0 {name=MPL0B l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l32 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l33 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l34 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l35 sig_type=std_logic lab=avdd}
T {dvdd inverter: 2x PMOS for Vsg 1.08 V at ss -40 C} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPI1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l36 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l37 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l38 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l39 sig_type=std_logic lab=dvdd}
T {dvdd inverter: minimum L} 560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 500 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l40 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 480 500 0 0 {name=l41 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 520 530 0 1 {name=l42 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 500 0 1 {name=l43 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MNL1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l44 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 980 500 0 0 {name=l45 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l47 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MNL1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l48 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l49 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l50 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l51 sig_type=std_logic lab=avss}
T {weak cross-coupled load: long L limits contention} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=MPL1A l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l52 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l53 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l54 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l55 sig_type=std_logic lab=avdd}
T {weak cross-coupled load: long L limits contention} 2560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 500 0 0 {name=MPL1B l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l56 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l57 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l58 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l59 sig_type=std_logic lab=avdd}
T {dvdd inverter: 2x PMOS for Vsg 1.08 V at ss -40 C} 60 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPI2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l60 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l61 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l62 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l63 sig_type=std_logic lab=dvdd}
T {dvdd inverter: minimum L} 560 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 800 0 0 {name=MNI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l64 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 480 800 0 0 {name=l65 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 520 830 0 1 {name=l66 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 800 0 1 {name=l67 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1060 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MNL2A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l68 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 980 800 0 0 {name=l69 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l70 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l71 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1560 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MNL2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l72 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l73 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l74 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l75 sig_type=std_logic lab=avss}
T {weak cross-coupled load: long L limits contention} 2060 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MPL2A l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l76 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l77 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l78 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l79 sig_type=std_logic lab=avdd}
T {weak cross-coupled load: long L limits contention} 2560 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 800 0 0 {name=MPL2B l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l80 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l81 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l82 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l83 sig_type=std_logic lab=avdd}
T {dvdd inverter: 2x PMOS for Vsg 1.08 V at ss -40 C} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MPI3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l84 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l85 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l86 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l87 sig_type=std_logic lab=dvdd}
T {dvdd inverter: minimum L} 560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1100 0 0 {name=MNI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l88 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l89 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l90 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l91 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1060 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MNL3A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l92 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l93 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l94 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l95 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=MNL3B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l96 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l97 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l98 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l99 sig_type=std_logic lab=avss}
T {weak cross-coupled load: long L limits contention} 2060 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1100 0 0 {name=MPL3A l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l100 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l101 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l102 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l103 sig_type=std_logic lab=avdd}
T {weak cross-coupled load: long L limits contention} 2560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1100 0 0 {name=MPL3B l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1070 0 1 {name=l104 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l105 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 2520 1130 0 1 {name=l106 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 1100 0 1 {name=l107 sig_type=std_logic lab=avdd}
T {dvdd inverter: 2x PMOS for Vsg 1.08 V at ss -40 C} 60 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPI4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l108 sig_type=std_logic lab=codeb4}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l109 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l110 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l111 sig_type=std_logic lab=dvdd}
T {dvdd inverter: minimum L} 560 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1400 0 0 {name=MNI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l112 sig_type=std_logic lab=codeb4}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l113 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l114 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 1400 0 1 {name=l115 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1060 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=MNL4A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l116 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l117 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l118 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l119 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1560 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1400 0 0 {name=MNL4B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l120 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l121 sig_type=std_logic lab=codeb4}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l122 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l123 sig_type=std_logic lab=avss}
T {weak cross-coupled load: long L limits contention} 2060 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1400 0 0 {name=MPL4A l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l124 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l125 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l126 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l127 sig_type=std_logic lab=avdd}
T {weak cross-coupled load: long L limits contention} 2560 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1400 0 0 {name=MPL4B l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l128 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l129 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l130 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l131 sig_type=std_logic lab=avdd}
T {dvdd inverter: 2x PMOS for Vsg 1.08 V at ss -40 C} 60 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MPI5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l132 sig_type=std_logic lab=codeb5}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l133 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l134 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l135 sig_type=std_logic lab=dvdd}
T {dvdd inverter: minimum L} 560 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1700 0 0 {name=MNI5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1670 0 1 {name=l136 sig_type=std_logic lab=codeb5}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l137 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 520 1730 0 1 {name=l138 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 1700 0 1 {name=l139 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1060 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1700 0 0 {name=MNL5A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=l140 sig_type=std_logic lab=off5}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l141 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l142 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l143 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1560 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1700 0 0 {name=MNL5B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1670 0 1 {name=l144 sig_type=std_logic lab=on5}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l145 sig_type=std_logic lab=codeb5}
C {devices/lab_pin.sym} 1520 1730 0 1 {name=l146 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 1700 0 1 {name=l147 sig_type=std_logic lab=avss}
T {weak cross-coupled load: long L limits contention} 2060 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1700 0 0 {name=MPL5A l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1670 0 1 {name=l148 sig_type=std_logic lab=off5}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l149 sig_type=std_logic lab=on5}
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l150 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 1700 0 1 {name=l151 sig_type=std_logic lab=avdd}
T {weak cross-coupled load: long L limits contention} 2560 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1700 0 0 {name=MPL5B l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1670 0 1 {name=l152 sig_type=std_logic lab=on5}
C {devices/lab_pin.sym} 2480 1700 0 0 {name=l153 sig_type=std_logic lab=off5}
C {devices/lab_pin.sym} 2520 1730 0 1 {name=l154 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 1700 0 1 {name=l155 sig_type=std_logic lab=avdd}
T {reference: 125 units take the 2 uA idac, 16 nA each} 60 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MNSR l=40u w=1u ng=1 m=125 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l156 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l157 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l158 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l159 sig_type=std_logic lab=avss}
T {16 nA unit, 1 x 40 um at gm/Id near 13 for 1.5 % sigma; 2 units give 32 nA} 560 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2000 0 0 {name=MNSB0 l=40u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l160 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l161 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 520 2030 0 1 {name=l162 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 2000 0 1 {name=l163 sig_type=std_logic lab=avss}
T {steering switch: at most 512 nA, so a small device} 1060 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2000 0 0 {name=MNW0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 1 {name=l164 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l165 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1020 2030 0 1 {name=l166 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l167 sig_type=std_logic lab=avss}
T {dump switch: keeps the source saturated while off, so its gate charge stays put} 1560 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2000 0 0 {name=MNX0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1970 0 1 {name=l168 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l169 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 1520 2030 0 1 {name=l170 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1520 2000 0 1 {name=l171 sig_type=std_logic lab=avss}
T {16 nA unit, 1 x 40 um at gm/Id near 13 for 1.5 % sigma; 4 units give 64 nA} 2060 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2000 0 0 {name=MNSB1 l=40u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l172 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l173 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l174 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l175 sig_type=std_logic lab=avss}
T {steering switch: at most 512 nA, so a small device} 2560 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2000 0 0 {name=MNW1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1970 0 1 {name=l176 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2480 2000 0 0 {name=l177 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 2520 2030 0 1 {name=l178 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2520 2000 0 1 {name=l179 sig_type=std_logic lab=avss}
T {dump switch: keeps the source saturated while off, so its gate charge stays put} 60 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2300 0 0 {name=MNX1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l180 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l181 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l182 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l183 sig_type=std_logic lab=avss}
T {16 nA unit, 1 x 40 um at gm/Id near 13 for 1.5 % sigma; 8 units give 128 nA} 560 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2300 0 0 {name=MNSB2 l=40u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2270 0 1 {name=l184 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 480 2300 0 0 {name=l185 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 520 2330 0 1 {name=l186 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 2300 0 1 {name=l187 sig_type=std_logic lab=avss}
T {steering switch: at most 512 nA, so a small device} 1060 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2300 0 0 {name=MNW2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2270 0 1 {name=l188 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 980 2300 0 0 {name=l189 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 1020 2330 0 1 {name=l190 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1020 2300 0 1 {name=l191 sig_type=std_logic lab=avss}
T {dump switch: keeps the source saturated while off, so its gate charge stays put} 1560 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2300 0 0 {name=MNX2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2270 0 1 {name=l192 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1480 2300 0 0 {name=l193 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 1520 2330 0 1 {name=l194 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1520 2300 0 1 {name=l195 sig_type=std_logic lab=avss}
T {16 nA unit, 1 x 40 um at gm/Id near 13 for 1.5 % sigma; 16 units give 256 nA} 2060 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2300 0 0 {name=MNSB3 l=40u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2270 0 1 {name=l196 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1980 2300 0 0 {name=l197 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 2020 2330 0 1 {name=l198 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2020 2300 0 1 {name=l199 sig_type=std_logic lab=avss}
T {steering switch: at most 512 nA, so a small device} 2560 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2300 0 0 {name=MNW3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 2270 0 1 {name=l200 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2480 2300 0 0 {name=l201 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2520 2330 0 1 {name=l202 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2520 2300 0 1 {name=l203 sig_type=std_logic lab=avss}
T {dump switch: keeps the source saturated while off, so its gate charge stays put} 60 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MNX3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l204 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l205 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l206 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l207 sig_type=std_logic lab=avss}
T {16 nA unit, 1 x 40 um at gm/Id near 13 for 1.5 % sigma; 32 units give 512 nA} 560 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2600 0 0 {name=MNSB4 l=40u w=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2570 0 1 {name=l208 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 480 2600 0 0 {name=l209 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 520 2630 0 1 {name=l210 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 2600 0 1 {name=l211 sig_type=std_logic lab=avss}
T {steering switch: at most 512 nA, so a small device} 1060 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2600 0 0 {name=MNW4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2570 0 1 {name=l212 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 980 2600 0 0 {name=l213 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1020 2630 0 1 {name=l214 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1020 2600 0 1 {name=l215 sig_type=std_logic lab=avss}
T {dump switch: keeps the source saturated while off, so its gate charge stays put} 1560 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2600 0 0 {name=MNX4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2570 0 1 {name=l216 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l217 sig_type=std_logic lab=off4}
C {devices/lab_pin.sym} 1520 2630 0 1 {name=l218 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1520 2600 0 1 {name=l219 sig_type=std_logic lab=avss}
T {sign switch to out: carries at most 992 nA} 2060 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2600 0 0 {name=MNWN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2570 0 1 {name=l220 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l221 sig_type=std_logic lab=on5}
C {devices/lab_pin.sym} 2020 2630 0 1 {name=l222 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2020 2600 0 1 {name=l223 sig_type=std_logic lab=avss}
T {sign switch to the PMOS mirror: carries at most 992 nA} 2560 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2600 0 0 {name=MNWP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 2570 0 1 {name=l224 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2480 2600 0 0 {name=l225 sig_type=std_logic lab=off5}
C {devices/lab_pin.sym} 2520 2630 0 1 {name=l226 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2520 2600 0 1 {name=l227 sig_type=std_logic lab=avss}
T {mirror diode: 2 x 16 um, about 0.8 % sigma at 1 uA and small enough to settle in a 2 us dwell} 60 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=MPSD l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l228 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l229 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l230 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l231 sig_type=std_logic lab=avdd}
T {mirror copy: same size as the diode} 560 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2900 0 0 {name=MPSO l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2870 0 1 {name=l232 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 2900 0 0 {name=l233 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 520 2930 0 1 {name=l234 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 520 2900 0 1 {name=l235 sig_type=std_logic lab=avdd}
T {keep-alive: 8 units hold the PMOS mirror at 128 nA, so a sign change settles to 0.5 nA in 1.5 us} 1060 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2900 0 0 {name=MNSK l=40u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2870 0 1 {name=l236 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 980 2900 0 0 {name=l237 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1020 2930 0 1 {name=l238 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 2900 0 1 {name=l239 sig_type=std_logic lab=avss}
T {cancels the keep-alive current at out} 1560 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2900 0 0 {name=MNSQ l=40u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2870 0 1 {name=l240 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 2900 0 0 {name=l241 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1520 2930 0 1 {name=l242 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 2900 0 1 {name=l243 sig_type=std_logic lab=avss}
