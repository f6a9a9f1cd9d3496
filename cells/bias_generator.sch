v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=avss}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -600 -320 0 0 {name=p5 lab=vcp}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=vcn}
C {devices/opin.sym} -600 -280 0 0 {name=p7 lab=idac}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=7.5u w=14u ng=35 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {reference: 35 PMOS units for 10 uA, same density as the cell sources} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=avdd}
T {cascode: half the cell cascode, so the reference sees the same drain voltage as the cell sources} 90 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -100 0 0 {name=R1 w=0.5e-6 l=0.5e-6 model=rsil body=avss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l9 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l10 sig_type=std_logic lab=vbp}
T {tie: joins iref to vbp, carries gate current only} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M3 l=7.5u w=4u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l13 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l14 sig_type=std_logic lab=avdd}
T {vcn branch: 10 PMOS units, 2.86 uA, left uncascoded so that start-up does not depend on vcp} 690 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M4 l=6.3u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l15 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l16 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l17 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l18 sig_type=std_logic lab=avss}
T {vcn diode: long L, Vgs is the cell cascode Vgs plus 0.55 to 0.70 V on the memory drain, 0.19 V or more above its Vdsat at every corner} 690 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=M5 l=6.3u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l19 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l20 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l21 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l22 sig_type=std_logic lab=avss}
T {vcp sink: copy of the vcn diode, 2.86 uA} 1290 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M6 l=3.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l24 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l25 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l26 sig_type=std_logic lab=avdd}
T {vcp diode: long L, Vsg is the cascode Vsg plus 0.51 to 0.70 V across the PMOS sources, 0.18 V or more above their Vdsat at every corner} 1290 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=M7 l=7.5u w=2.8u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l27 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l29 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l30 sig_type=std_logic lab=avdd}
T {DAC reference: 7 PMOS units, 2.0 uA} 1890 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -250 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l31 sig_type=std_logic lab=dac}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l32 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l33 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l34 sig_type=std_logic lab=avdd}
T {cascode: 1 um of width per uA like the cell cascodes} 1890 -270 0 0 0.2 0.2 {}
