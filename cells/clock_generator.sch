v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=dvdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=avss}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=phi1}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=phi2}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=phi1e}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=phi1eb}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=phi2e}
C {devices/opin.sym} -400 70 0 0 {name=p10 lab=phi2eb}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=rst_n}
C {devices/ipin.sym} -400 130 0 0 {name=p12 lab=rst}
T {dvdd inverter: 2x PMOS for Vsg 1.08 V at ss -40 C} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPI l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l14 sig_type=std_logic lab=dvdd}
T {dvdd inverter: minimum L, drives one shifter gate} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l15 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 480 200 0 0 {name=l16 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 230 0 1 {name=l17 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l18 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNLA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l19 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l20 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l21 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l22 sig_type=std_logic lab=avss}
T {shifter pull-down: beats the load about 3:1 at dvdd 1.08 V, ss -40 C} 1560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MNLB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l23 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l24 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l25 sig_type=std_logic lab=ls_run}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l26 sig_type=std_logic lab=avss}
T {weak cross-coupled load: long L limits contention} 2060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPLA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l27 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l28 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l29 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l30 sig_type=std_logic lab=avdd}
T {weak cross-coupled load: long L limits contention} 2560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 200 0 0 {name=MPLB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l31 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l32 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l33 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l34 sig_type=std_logic lab=avdd}
T {NAND pull-up on the shifter node: 0.3 um, so the early phase falls in about 1.7 ns at typical} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MPN1A l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l36 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 20 530 0 1 {name=l37 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l38 sig_type=std_logic lab=avdd}
T {NAND pull-up on the other phase's delay node: small load on that weak node} 560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 500 0 0 {name=MPN1B l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l39 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 480 500 0 0 {name=l40 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 520 530 0 1 {name=l41 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 520 500 0 1 {name=l42 sig_type=std_logic lab=avdd}
T {NAND series pull-down on the shifter node: L 10 um delays the phase start, most of the gap} 1060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MNN1A l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l43 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 980 500 0 0 {name=l44 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l45 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l46 sig_type=std_logic lab=avss}
T {NAND series pull-down on the other phase's delay node: minimum size, small load on that weak node} 1560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MNN1B l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l47 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l48 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l49 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l50 sig_type=std_logic lab=avss}
T {early driver: 8 um for a rise under 5 ns at ss 85 C from the slow NAND output} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=MPE1 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l51 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l52 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l53 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l54 sig_type=std_logic lab=avdd}
T {early driver: 0.5 pF edge under 5 ns at ss 85 C} 2560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 500 0 0 {name=MNE1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l55 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l56 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l57 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l58 sig_type=std_logic lab=avss}
T {complement driver: inverts the early phase, so the dummy closes just after the switch opens} 60 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPB1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l59 sig_type=std_logic lab=phi1eb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l60 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 20 830 0 1 {name=l61 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l62 sig_type=std_logic lab=avdd}
T {complement driver: inverts the early phase, so the dummy closes just after the switch opens} 560 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 800 0 0 {name=MNB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l63 sig_type=std_logic lab=phi1eb}
C {devices/lab_pin.sym} 480 800 0 0 {name=l64 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 520 830 0 1 {name=l65 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 800 0 1 {name=l66 sig_type=std_logic lab=avss}
T {lead delay: weak PMOS sets the early lead, 0.85 um centres it (2.3 to 4.3 ns)} 1060 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MPD1 l=2.2u w=0.85u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l67 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 800 0 0 {name=l68 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l69 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l70 sig_type=std_logic lab=avdd}
T {lead delay: long L holds the late rise back for gap margin at ff -40 C} 1560 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=MND1 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l71 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l72 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l73 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l74 sig_type=std_logic lab=avss}
T {late driver: keeps the 0.5 pF rise under 5 ns at ss 85 C} 2060 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MPL1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l75 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l76 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l77 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l78 sig_type=std_logic lab=avdd}
T {late driver: 0.5 pF fall in about 2.5 ns} 2560 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 800 0 0 {name=MNL1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l79 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l80 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l81 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l82 sig_type=std_logic lab=avss}
T {NAND pull-up on the shifter node: 0.3 um, so the early phase falls in about 1.7 ns at typical} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MPN2A l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l83 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l84 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l85 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l86 sig_type=std_logic lab=avdd}
T {NAND pull-up on the other phase's delay node: small load on that weak node} 560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1100 0 0 {name=MPN2B l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l87 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l88 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l89 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 520 1100 0 1 {name=l90 sig_type=std_logic lab=avdd}
T {NAND series pull-down on the shifter node: L 10 um delays the phase start, most of the gap} 1060 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MNN2A l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l91 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l92 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l93 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l94 sig_type=std_logic lab=avss}
T {NAND series pull-down on the other phase's delay node: minimum size, small load on that weak node} 1560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=MNN2B l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l95 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l96 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l97 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l98 sig_type=std_logic lab=avss}
T {early driver: 8 um for a rise under 5 ns at ss 85 C from the slow NAND output} 2060 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1100 0 0 {name=MPE2 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l99 sig_type=std_logic lab=phi2e}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l100 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l101 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l102 sig_type=std_logic lab=avdd}
T {early driver: 0.5 pF edge under 5 ns at ss 85 C} 2560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1100 0 0 {name=MNE2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1070 0 1 {name=l103 sig_type=std_logic lab=phi2e}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l104 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 2520 1130 0 1 {name=l105 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2520 1100 0 1 {name=l106 sig_type=std_logic lab=avss}
T {complement driver: inverts the early phase, so the dummy closes just after the switch opens} 60 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPB2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l107 sig_type=std_logic lab=phi2eb}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l108 sig_type=std_logic lab=phi2e}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l109 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l110 sig_type=std_logic lab=avdd}
T {complement driver: inverts the early phase, so the dummy closes just after the switch opens} 560 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1400 0 0 {name=MNB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l111 sig_type=std_logic lab=phi2eb}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l112 sig_type=std_logic lab=phi2e}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l113 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 520 1400 0 1 {name=l114 sig_type=std_logic lab=avss}
T {lead delay: weak PMOS sets the early lead, 0.85 um centres it (2.3 to 4.3 ns)} 1060 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1400 0 0 {name=MPD2 l=2.2u w=0.85u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l115 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l116 sig_type=std_logic lab=phi2e}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l117 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l118 sig_type=std_logic lab=avdd}
T {lead delay: long L holds the late rise back for gap margin at ff -40 C} 1560 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1400 0 0 {name=MND2 l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l119 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l120 sig_type=std_logic lab=phi2e}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l121 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l122 sig_type=std_logic lab=avss}
T {late driver: keeps the 0.5 pF rise under 5 ns at ss 85 C} 2060 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1400 0 0 {name=MPL2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l123 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l124 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l125 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l126 sig_type=std_logic lab=avdd}
T {late driver: 0.5 pF fall in about 2.5 ns} 2560 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1400 0 0 {name=MNL2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l127 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l128 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l129 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l130 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MNLR l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l131 sig_type=std_logic lab=ls_run}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l132 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l133 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l134 sig_type=std_logic lab=avss}
T {reset hold: cuts ls's pull-down while rst_n is low; 4x MNLB, so in series it adds about a quarter to the pull-down's resistance; the clock rows moved by under 0.02 ns} 1560 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MNLH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l135 sig_type=std_logic lab=lsb}
C {devices/lab_pin.sym} 980 400 0 0 {name=l136 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l137 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l138 sig_type=std_logic lab=avss}
T {reset hold: pulls lsb low beside MNLA, so phi1 stays on while reset holds the core and no holding cell samples} 1060 340 0 0 0.15 0.15 {}
