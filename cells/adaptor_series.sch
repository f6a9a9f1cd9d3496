v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Series adaptor S1} -400 -700 0 0 0.5 0.5 {}
T {The S node sums the link copies and x1, and its cascoded diode hands S to the updates through copies that invert once. Units are the memory cell's (NMOS 0.3 x 12 um, PMOS 0.4 x 7.5 um), and a group of N units is one device of N fingers.} -400 -650 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -600 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -380 -580 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -380 -560 0 0 {name=p3 lab=s_in}
C {devices/iopin.sym} -380 -540 0 0 {name=p4 lab=sum_gate}
C {devices/ipin.sym} -380 -520 0 0 {name=p5 lab=g_x1}
C {devices/opin.sym} -380 -500 0 0 {name=p6 lab=out_c0}
C {devices/opin.sym} -380 -480 0 0 {name=p7 lab=out_c2}
C {devices/opin.sym} -380 -460 0 0 {name=p8 lab=out_l1}
C {devices/opin.sym} -380 -440 0 0 {name=p9 lab=out_y}
C {devices/ipin.sym} -380 -420 0 0 {name=p10 lab=vbp}
C {devices/ipin.sym} -380 -400 0 0 {name=p11 lab=vcp}
C {devices/ipin.sym} -380 -380 0 0 {name=p12 lab=vcn}
T {x1 into S, ratio 1} -140 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 60 0 0 {name=MX1 l=12u w=21u ng=70 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 30 0 1 {name=p13 sig_type=std_logic lab=x1_n}
C {devices/lab_pin.sym} -80 90 0 1 {name=p14 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -120 60 0 0 {name=p15 sig_type=std_logic lab=g_x1}
C {devices/lab_pin.sym} -80 60 0 1 {name=p16 sig_type=std_logic lab=avss}
T {x1 copy: 70 of 70} -120 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -60 0 0 {name=MX1C l=2u w=20.00u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -90 0 1 {name=p17 sig_type=std_logic lab=s_in}
C {devices/lab_pin.sym} -80 -30 0 1 {name=p18 sig_type=std_logic lab=x1_n}
C {devices/lab_pin.sym} -120 -60 0 0 {name=p19 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -80 -60 0 1 {name=p20 sig_type=std_logic lab=avss}
T {cascode: as the cell cascode} -120 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -320 0 0 {name=MX1B l=7.5u w=28u ng=70 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -350 0 1 {name=p21 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -80 -290 0 1 {name=p22 sig_type=std_logic lab=x1_p}
C {devices/lab_pin.sym} -120 -320 0 0 {name=p23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -80 -320 0 1 {name=p24 sig_type=std_logic lab=avdd}
T {balance: 70 units} -120 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=MX1BC l=2u w=20.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -230 0 1 {name=p25 sig_type=std_logic lab=x1_p}
C {devices/lab_pin.sym} -80 -170 0 1 {name=p26 sig_type=std_logic lab=s_in}
C {devices/lab_pin.sym} -120 -200 0 0 {name=p27 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -80 -200 0 1 {name=p28 sig_type=std_logic lab=avdd}
T {cascode: as the cell cascode} -120 -155 0 0 0.18 0.18 {}
T {S diode} 80 -420 0 0 0.25 0.25 {}
T {sum_gate is wired to s_in one level up, so that a testbench can break the diode loop} 80 -390 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 60 0 0 {name=MS l=12u w=32.1u ng=107 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 30 0 1 {name=p29 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 140 90 0 1 {name=p30 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 100 60 0 0 {name=p31 sig_type=std_logic lab=sum_gate}
C {devices/lab_pin.sym} 140 60 0 1 {name=p32 sig_type=std_logic lab=avss}
T {sum diode: 107 units, 30.6 uA, S peaks 5.5 uA} 100 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -60 0 0 {name=MSC l=2u w=30.57u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -90 0 1 {name=p33 sig_type=std_logic lab=s_in}
C {devices/lab_pin.sym} 140 -30 0 1 {name=p34 sig_type=std_logic lab=sum_n}
C {devices/lab_pin.sym} 100 -60 0 0 {name=p35 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 140 -60 0 1 {name=p36 sig_type=std_logic lab=avss}
T {cascode: 107/70 of the cell cascode} 100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -320 0 0 {name=MSB l=7.5u w=42.8u ng=107 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -350 0 1 {name=p37 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 140 -290 0 1 {name=p38 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 100 -320 0 0 {name=p39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 140 -320 0 1 {name=p40 sig_type=std_logic lab=avdd}
T {bias: 107 units} 100 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -200 0 0 {name=MSBC l=2u w=30.57u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -230 0 1 {name=p41 sig_type=std_logic lab=sum_p}
C {devices/lab_pin.sym} 140 -170 0 1 {name=p42 sig_type=std_logic lab=s_in}
C {devices/lab_pin.sym} 100 -200 0 0 {name=p43 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 140 -200 0 1 {name=p44 sig_type=std_logic lab=avdd}
T {cascode: 107/70 of the cell cascode} 100 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 60 0 0 {name=MSC0 l=12u w=3.9u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 30 0 1 {name=p45 sig_type=std_logic lab=n_c0}
C {devices/lab_pin.sym} 360 90 0 1 {name=p46 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 320 60 0 0 {name=p47 sig_type=std_logic lab=sum_gate}
C {devices/lab_pin.sym} 360 60 0 1 {name=p48 sig_type=std_logic lab=avss}
T {(gl/k)/(1-2gt): 13 of 107} 320 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -60 0 0 {name=MSCC0 l=2u w=3.71u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -90 0 1 {name=p49 sig_type=std_logic lab=out_c0}
C {devices/lab_pin.sym} 360 -30 0 1 {name=p50 sig_type=std_logic lab=n_c0}
C {devices/lab_pin.sym} 320 -60 0 0 {name=p51 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 360 -60 0 1 {name=p52 sig_type=std_logic lab=avss}
T {cascode: 13/70 of the cell cascode} 320 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -320 0 0 {name=MSBC0 l=7.5u w=5.2u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -350 0 1 {name=p53 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 360 -290 0 1 {name=p54 sig_type=std_logic lab=p_c0}
C {devices/lab_pin.sym} 320 -320 0 0 {name=p55 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 360 -320 0 1 {name=p56 sig_type=std_logic lab=avdd}
T {balance: 13 units} 320 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -200 0 0 {name=MSBCC0 l=2u w=3.71u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -230 0 1 {name=p57 sig_type=std_logic lab=p_c0}
C {devices/lab_pin.sym} 360 -170 0 1 {name=p58 sig_type=std_logic lab=out_c0}
C {devices/lab_pin.sym} 320 -200 0 0 {name=p59 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 360 -200 0 1 {name=p60 sig_type=std_logic lab=avdd}
T {cascode: 13/70 of the cell cascode} 320 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=MSC2 l=12u w=3.9u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 30 0 1 {name=p61 sig_type=std_logic lab=n_c2}
C {devices/lab_pin.sym} 580 90 0 1 {name=p62 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 540 60 0 0 {name=p63 sig_type=std_logic lab=sum_gate}
C {devices/lab_pin.sym} 580 60 0 1 {name=p64 sig_type=std_logic lab=avss}
T {(gl/k)/(1-2gt): 13 of 107} 540 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -60 0 0 {name=MSCC2 l=2u w=3.71u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -90 0 1 {name=p65 sig_type=std_logic lab=out_c2}
C {devices/lab_pin.sym} 580 -30 0 1 {name=p66 sig_type=std_logic lab=n_c2}
C {devices/lab_pin.sym} 540 -60 0 0 {name=p67 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 580 -60 0 1 {name=p68 sig_type=std_logic lab=avss}
T {cascode: 13/70 of the cell cascode} 540 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -320 0 0 {name=MSBC2 l=7.5u w=5.2u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -350 0 1 {name=p69 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 580 -290 0 1 {name=p70 sig_type=std_logic lab=p_c2}
C {devices/lab_pin.sym} 540 -320 0 0 {name=p71 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 580 -320 0 1 {name=p72 sig_type=std_logic lab=avdd}
T {balance: 13 units} 540 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -200 0 0 {name=MSBCC2 l=2u w=3.71u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -230 0 1 {name=p73 sig_type=std_logic lab=p_c2}
C {devices/lab_pin.sym} 580 -170 0 1 {name=p74 sig_type=std_logic lab=out_c2}
C {devices/lab_pin.sym} 540 -200 0 0 {name=p75 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 580 -200 0 1 {name=p76 sig_type=std_logic lab=avdd}
T {cascode: 13/70 of the cell cascode} 540 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 60 0 0 {name=MSL1 l=12u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=p77 sig_type=std_logic lab=n_l1}
C {devices/lab_pin.sym} 800 90 0 1 {name=p78 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 760 60 0 0 {name=p79 sig_type=std_logic lab=sum_gate}
C {devices/lab_pin.sym} 800 60 0 1 {name=p80 sig_type=std_logic lab=avss}
T {2gl: 4 of 107} 760 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -60 0 0 {name=MSCL1 l=2u w=1.14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -90 0 1 {name=p81 sig_type=std_logic lab=out_l1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=p82 sig_type=std_logic lab=n_l1}
C {devices/lab_pin.sym} 760 -60 0 0 {name=p83 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 800 -60 0 1 {name=p84 sig_type=std_logic lab=avss}
T {cascode: 4/70 of the cell cascode} 760 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -320 0 0 {name=MSBL1 l=7.5u w=1.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -350 0 1 {name=p85 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 800 -290 0 1 {name=p86 sig_type=std_logic lab=p_l1}
C {devices/lab_pin.sym} 760 -320 0 0 {name=p87 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 -320 0 1 {name=p88 sig_type=std_logic lab=avdd}
T {balance: 4 units} 760 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -200 0 0 {name=MSBCL1 l=2u w=1.14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 1 {name=p89 sig_type=std_logic lab=p_l1}
C {devices/lab_pin.sym} 800 -170 0 1 {name=p90 sig_type=std_logic lab=out_l1}
C {devices/lab_pin.sym} 760 -200 0 0 {name=p91 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 800 -200 0 1 {name=p92 sig_type=std_logic lab=avdd}
T {cascode: 4/70 of the cell cascode} 760 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 60 0 0 {name=MSY l=12u w=3.3u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=p93 sig_type=std_logic lab=n_y}
C {devices/lab_pin.sym} 1020 90 0 1 {name=p94 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 980 60 0 0 {name=p95 sig_type=std_logic lab=sum_gate}
C {devices/lab_pin.sym} 1020 60 0 1 {name=p96 sig_type=std_logic lab=avss}
T {gl/k: 11 of 107} 980 105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MSCY l=2u w=3.14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=p97 sig_type=std_logic lab=out_y}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=p98 sig_type=std_logic lab=n_y}
C {devices/lab_pin.sym} 980 -60 0 0 {name=p99 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=p100 sig_type=std_logic lab=avss}
T {cascode: 11/70 of the cell cascode} 980 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -320 0 0 {name=MSBY l=7.5u w=4.4u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=p101 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=p102 sig_type=std_logic lab=p_y}
C {devices/lab_pin.sym} 980 -320 0 0 {name=p103 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=p104 sig_type=std_logic lab=avdd}
T {balance: 11 units} 980 -275 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MSBCY l=2u w=3.14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=p105 sig_type=std_logic lab=p_y}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=p106 sig_type=std_logic lab=out_y}
C {devices/lab_pin.sym} 980 -200 0 0 {name=p107 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=p108 sig_type=std_logic lab=avdd}
T {cascode: 11/70 of the cell cascode} 980 -155 0 0 0.18 0.18 {}
