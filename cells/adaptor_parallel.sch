v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Parallel adaptor P0 / P2} -400 -700 0 0 0.5 0.5 {}
T {Each wave leaves as a copy of a held gate, balanced by PMOS units of the same count, so only the signal reaches the update nodes. Units are the memory cell's (NMOS 0.3 x 12 um, PMOS 0.4 x 7.5 um), and a group of N units is one device of N fingers.} -400 -650 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -380 -580 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -380 -560 0 0 {name=p3 lab=in_term}
C {devices/iopin.sym} -380 -540 0 0 {name=p4 lab=term_gate}
C {devices/ipin.sym} -380 -520 0 0 {name=p5 lab=g_sample}
C {devices/ipin.sym} -380 -500 0 0 {name=p6 lab=g_hold}
C {devices/opin.sym} -380 -480 0 0 {name=p7 lab=out_elem}
C {devices/opin.sym} -380 -460 0 0 {name=p8 lab=out_s}
C {devices/opin.sym} -380 -440 0 0 {name=p9 lab=out_l1}
C {devices/ipin.sym} -380 -420 0 0 {name=p10 lab=vbp}
C {devices/ipin.sym} -380 -400 0 0 {name=p11 lab=vbp_term}
C {devices/ipin.sym} -380 -380 0 0 {name=p12 lab=vcp}
C {devices/ipin.sym} -380 -360 0 0 {name=p13 lab=vcn}
T {termination port: cascoded diode} -140 -420 0 0 0.25 0.25 {}
T {term_gate is wired to in_term one level up, so that a testbench can break the diode loop} -140 -390 0 0 0.18 0.18 {}
T {P2 ties vbp_term to avdd and its termination port to avss, so that branch carries no current and adds no offset} -140 -370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -320 0 0 {name=MTP l=7.5u w=28u ng=70 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -350 0 1 {name=p14 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -80 -290 0 1 {name=p15 sig_type=std_logic lab=term_p}
C {devices/lab_pin.sym} -120 -320 0 0 {name=p16 sig_type=std_logic lab=vbp_term}
C {devices/lab_pin.sym} -80 -320 0 1 {name=p17 sig_type=std_logic lab=avdd}
T {bias: 70 units, 20 uA} -120 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=MTPC l=2u w=20.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -230 0 1 {name=p18 sig_type=std_logic lab=term_p}
C {devices/lab_pin.sym} -80 -170 0 1 {name=p19 sig_type=std_logic lab=in_term}
C {devices/lab_pin.sym} -120 -200 0 0 {name=p20 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -80 -200 0 1 {name=p21 sig_type=std_logic lab=avdd}
T {cascode: as the cell cascode} -120 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -60 0 0 {name=MTC l=2u w=20.00u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -90 0 1 {name=p22 sig_type=std_logic lab=in_term}
C {devices/lab_pin.sym} -80 -30 0 1 {name=p23 sig_type=std_logic lab=term_n}
C {devices/lab_pin.sym} -120 -60 0 0 {name=p24 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -80 -60 0 1 {name=p25 sig_type=std_logic lab=avss}
T {cascode: as the cell cascode} -120 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 60 0 0 {name=MT l=12u w=21u ng=70 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 30 0 1 {name=p26 sig_type=std_logic lab=term_n}
C {devices/lab_pin.sym} -80 90 0 1 {name=p27 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -120 60 0 0 {name=p28 sig_type=std_logic lab=term_gate}
C {devices/lab_pin.sym} -80 60 0 1 {name=p29 sig_type=std_logic lab=avss}
T {diode: 70 units, ratio reference} -120 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 60 0 0 {name=MUE l=12u w=3.9u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 30 0 1 {name=p30 sig_type=std_logic lab=elem_n}
C {devices/lab_pin.sym} 170 90 0 1 {name=p31 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 130 60 0 0 {name=p32 sig_type=std_logic lab=term_gate}
C {devices/lab_pin.sym} 170 60 0 1 {name=p33 sig_type=std_logic lab=avss}
T {2gt/(1-2gt) of u: 13 of 70} 130 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 60 0 0 {name=MA l=12u w=3.9u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 350 30 0 1 {name=p34 sig_type=std_logic lab=elem_n}
C {devices/lab_pin.sym} 350 90 0 1 {name=p35 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 310 60 0 0 {name=p36 sig_type=std_logic lab=g_sample}
C {devices/lab_pin.sym} 350 60 0 1 {name=p37 sig_type=std_logic lab=avss}
T {damping a: 13 of 70, 1/(1+a) = 1-2gt} 310 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 510 60 0 0 {name=MUS l=12u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 530 30 0 1 {name=p38 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 530 90 0 1 {name=p39 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 490 60 0 0 {name=p40 sig_type=std_logic lab=term_gate}
C {devices/lab_pin.sym} 530 60 0 1 {name=p41 sig_type=std_logic lab=avss}
T {k gt of u: 1 of 70} 490 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 690 60 0 0 {name=MXS l=12u w=3.6u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 710 30 0 1 {name=p42 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 710 90 0 1 {name=p43 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 670 60 0 0 {name=p44 sig_type=std_logic lab=g_hold}
C {devices/lab_pin.sym} 710 60 0 1 {name=p45 sig_type=std_logic lab=avss}
T {k ge of x: 12 of 70 sets k} 670 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 870 60 0 0 {name=MUL l=12u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 890 30 0 1 {name=p46 sig_type=std_logic lab=l1_n}
C {devices/lab_pin.sym} 890 90 0 1 {name=p47 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 850 60 0 0 {name=p48 sig_type=std_logic lab=term_gate}
C {devices/lab_pin.sym} 890 60 0 1 {name=p49 sig_type=std_logic lab=avss}
T {2k gt of u: 2 of 70} 850 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 60 0 0 {name=MXL l=12u w=7.2u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 30 0 1 {name=p50 sig_type=std_logic lab=l1_n}
C {devices/lab_pin.sym} 1070 90 0 1 {name=p51 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1030 60 0 0 {name=p52 sig_type=std_logic lab=g_hold}
C {devices/lab_pin.sym} 1070 60 0 1 {name=p53 sig_type=std_logic lab=avss}
T {2k ge of x: 24 of 70} 1030 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -60 0 0 {name=MCELEM l=2u w=7.43u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -90 0 1 {name=p54 sig_type=std_logic lab=out_elem}
C {devices/lab_pin.sym} 170 -30 0 1 {name=p55 sig_type=std_logic lab=elem_n}
C {devices/lab_pin.sym} 130 -60 0 0 {name=p56 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 170 -60 0 1 {name=p57 sig_type=std_logic lab=avss}
T {cascode: 26/70 of the cell cascode} 130 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -320 0 0 {name=MBELEM l=7.5u w=5.2u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -350 0 1 {name=p58 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 170 -290 0 1 {name=p59 sig_type=std_logic lab=bal_elem}
C {devices/lab_pin.sym} 130 -320 0 0 {name=p60 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 170 -320 0 1 {name=p61 sig_type=std_logic lab=avdd}
T {balance: 13 units, the element copy's bias} 130 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 -320 0 0 {name=MBUELEM l=7.5u w=5.2u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 350 -350 0 1 {name=p62 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 350 -290 0 1 {name=p63 sig_type=std_logic lab=bal_elem}
C {devices/lab_pin.sym} 310 -320 0 0 {name=p64 sig_type=std_logic lab=vbp_term}
C {devices/lab_pin.sym} 350 -320 0 1 {name=p65 sig_type=std_logic lab=avdd}
T {balance: 13 units, the termination copy's bias} 310 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -200 0 0 {name=MBCELEM l=2u w=7.43u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -230 0 1 {name=p66 sig_type=std_logic lab=bal_elem}
C {devices/lab_pin.sym} 170 -170 0 1 {name=p67 sig_type=std_logic lab=out_elem}
C {devices/lab_pin.sym} 130 -200 0 0 {name=p68 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 170 -200 0 1 {name=p69 sig_type=std_logic lab=avdd}
T {cascode: 26/70 of the cell cascode} 130 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 510 -60 0 0 {name=MCS l=2u w=3.71u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 530 -90 0 1 {name=p70 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} 530 -30 0 1 {name=p71 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 490 -60 0 0 {name=p72 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 530 -60 0 1 {name=p73 sig_type=std_logic lab=avss}
T {cascode: 13/70 of the cell cascode} 490 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 -320 0 0 {name=MBS l=7.5u w=4.8u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 530 -350 0 1 {name=p74 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 530 -290 0 1 {name=p75 sig_type=std_logic lab=bal_s}
C {devices/lab_pin.sym} 490 -320 0 0 {name=p76 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 530 -320 0 1 {name=p77 sig_type=std_logic lab=avdd}
T {balance: 12 units, the element copy's bias} 490 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 690 -320 0 0 {name=MBUS l=7.5u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 710 -350 0 1 {name=p78 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 710 -290 0 1 {name=p79 sig_type=std_logic lab=bal_s}
C {devices/lab_pin.sym} 670 -320 0 0 {name=p80 sig_type=std_logic lab=vbp_term}
C {devices/lab_pin.sym} 710 -320 0 1 {name=p81 sig_type=std_logic lab=avdd}
T {balance: 1 units, the termination copy's bias} 670 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 510 -200 0 0 {name=MBCS l=2u w=3.71u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 530 -230 0 1 {name=p82 sig_type=std_logic lab=bal_s}
C {devices/lab_pin.sym} 530 -170 0 1 {name=p83 sig_type=std_logic lab=out_s}
C {devices/lab_pin.sym} 490 -200 0 0 {name=p84 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 530 -200 0 1 {name=p85 sig_type=std_logic lab=avdd}
T {cascode: 13/70 of the cell cascode} 490 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 870 -60 0 0 {name=MCL1 l=2u w=7.43u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 890 -90 0 1 {name=p86 sig_type=std_logic lab=out_l1}
C {devices/lab_pin.sym} 890 -30 0 1 {name=p87 sig_type=std_logic lab=l1_n}
C {devices/lab_pin.sym} 850 -60 0 0 {name=p88 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 890 -60 0 1 {name=p89 sig_type=std_logic lab=avss}
T {cascode: 26/70 of the cell cascode} 850 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 -320 0 0 {name=MBL1 l=7.5u w=9.6u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 890 -350 0 1 {name=p90 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 890 -290 0 1 {name=p91 sig_type=std_logic lab=bal_l1}
C {devices/lab_pin.sym} 850 -320 0 0 {name=p92 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 890 -320 0 1 {name=p93 sig_type=std_logic lab=avdd}
T {balance: 24 units, the element copy's bias} 850 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -320 0 0 {name=MBUL1 l=7.5u w=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -350 0 1 {name=p94 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1070 -290 0 1 {name=p95 sig_type=std_logic lab=bal_l1}
C {devices/lab_pin.sym} 1030 -320 0 0 {name=p96 sig_type=std_logic lab=vbp_term}
C {devices/lab_pin.sym} 1070 -320 0 1 {name=p97 sig_type=std_logic lab=avdd}
T {balance: 2 units, the termination copy's bias} 1030 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 -200 0 0 {name=MBCL1 l=2u w=7.43u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 890 -230 0 1 {name=p98 sig_type=std_logic lab=bal_l1}
C {devices/lab_pin.sym} 890 -170 0 1 {name=p99 sig_type=std_logic lab=out_l1}
C {devices/lab_pin.sym} 850 -200 0 0 {name=p100 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 890 -200 0 1 {name=p101 sig_type=std_logic lab=avdd}
T {cascode: 26/70 of the cell cascode} 850 -155 0 0 0.18 0.18 {}
