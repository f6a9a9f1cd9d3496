* Ganlet wave filter

.include delay.spice

* Wave signs: each held cell emits p = -x (x is the wave variable), copies of a gate keep the
* sign of the cell they copy, the input diode absorbs u so its copies give -u, and the S diode's
* copies invert once. With these choices only the damping of C0 and C2 needed an inversion, and
* it is taken as a copy of the sampling cell instead (1/(1+a) = 1-2gt). The graph inverts at DC
* and the output hold hands out -y, so iout follows iin.

* load port: 2ge of x2, 129 of 70 units on C2's holding gate
.subckt load_port avdd avss g_hold out vbp vcp vcn
xcopy copy_n g_hold avss avss sg13_hv_nmos w=38.7u l=12u ng=129 m=1 $ 2ge = 129/70, 0.03 % low
xcascode out vcn copy_n avss sg13_hv_nmos w=36.86u l=2u ng=1 m=1 $ 129/70 of the cell cascode, same Vds on the copy
xbalance balance_p vbp avdd avdd sg13_hv_pmos w=51.6u l=7.5u ng=129 m=1 $ 129 PMOS units cancel the copy's bias
xbalance_cascode out vcp balance_p avdd sg13_hv_pmos w=36.86u l=2u ng=1 m=1 $ 129/70 of the cell cascode
.ends load_port

.subckt wave_filter avdd avss iin iout phi1 phi2 phi1e phi1eb phi2e phi2eb vbp vcp vcn clear

* delays
xc0 avdd avss u0 gs0 gh0 phi1 phi2 phi1e phi1eb phi2e phi2eb vbp vcp vcn delay
xl1 avdd avss u1 gs1 gh1 phi1 phi2 phi1e phi1eb phi2e phi2eb vbp vcp vcn delay
xc2 avdd avss u2 gs2 gh2 phi1 phi2 phi1e phi1eb phi2e phi2eb vbp vcp vcn delay

* adaptors: a matched load returns no wave, so P2 has no termination branch
xp0 avdd avss iin iin gs0 gh0 u0 s u1 vbp vbp vcp vcn adaptor_parallel
xp2 avdd avss gs2 gh2 u2 s u1 vbp vcp vcn adaptor_parallel_matched
xs1 avdd avss s s gh1 u0 u2 u1 y vbp vcp vcn adaptor_series

* load port
xload avdd avss gh2 y vbp vcp vcn load_port

* Gate-load balance. Each sampling gate carries dummy copies up to its holding gate's copy
* load, so both cells of a delay see the same gate capacitance and their pedestals cancel.
* The dummies sit in saturation like the copies they stand for, with their drains on avdd.
xbalance_c0 avdd gs0 avss avss sg13_hv_nmos w=6.9u l=12u ng=23 m=1 $ 106 - 83 units on the C0 gates
xbalance_l1 avdd gs1 avss avss sg13_hv_nmos w=21u l=12u ng=70 m=1 $ 140 - 70 units on the L1 gates
xbalance_c2 avdd gs2 avss avss sg13_hv_nmos w=45.6u l=12u ng=152 m=1 $ 235 - 83 units on the C2 gates

* State clear. While reset holds the clock generator in phi1, every holding gate is tied to the gate
* of a memory cell that carries its bias alone, so each delay holds zero. The sampling cells need no
* clear, because in phi1 they take the cleared state plus the corrections. The clear ends in the first
* phi2 after reset, while the holding cells sample, so they absorb the switches' charge and copy the
* filter's first step from rest. The sampling gates carry the same switch, held off, so both gates
* of a delay see the same junction and overlap and their pedestals still cancel.
xclear_ref avdd avss clear_io clear_gate avdd avss vbp vcp vcn memory_cell
xclear_c0 gh0 clear clear_gate avss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ small, so it loads the holding gate little; it has the whole reset to settle, and the cell absorbs its charge in phi2
xclear_l1 gh1 clear clear_gate avss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ as xclear_c0
xclear_c2 gh2 clear clear_gate avss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ as xclear_c0
xclear_dummy_c0 gs0 avss clear_gate avss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ off, balances xclear_c0
xclear_dummy_l1 gs1 avss clear_gate avss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ off, balances xclear_l1
xclear_dummy_c2 gs2 avss clear_gate avss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ off, balances xclear_c2

* output hold: h1 samples y in phi1, h2 copies it in phi2 and drives iout in the next phi1
xhold1 avdd avss h1 gout1 phi1e phi1eb vbp vcp vcn memory_cell
xhold2 avdd avss h2 gout2 phi2e phi2eb vbp vcp vcn memory_cell
xy_pass y phi1 h1 avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 $ as the delay's pass switch
xy_steer y_dump phi2 y avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 $ as xy_pass
xy_dump avdd avss y_dump y_dump_gate avdd avss vbp vcp vcn memory_cell
xh_pass h1 phi2 h2 avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 $ as xy_pass
xout_pass h2 phi1 iout avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 $ conducts at the low end of the 1.0 to 2.0 V compliance
xout_pass_p h2 phi1eb iout avdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1 $ carries the high end, where the NMOS has 1 V of drive

* Wire loads. P0 is drawn, so the C0 gate wiring through its arrays (about 0.4 to 0.5 pF a
* gate) comes from its extraction, and only the routes between blocks are estimated here.
xwire_s s avss cparasitic c=80f $ joins P0, P2 and S1, about 200 um
xwire_y y avss cparasitic c=60f $ S1 and the load copy to the hold
xwire_gh1 gh1 avss cparasitic c=40f $ L1 holding gate to S1's copy
xwire_gh2 gh2 avss cparasitic c=60f $ C2 holding gate to P2 and the load copy
xwire_gs2 gs2 avss cparasitic c=30f $ C2 sampling gate to the damping copy
xwire_iin iin avss cparasitic c=50f $ pin to P0
xwire_h1 h1 avss cparasitic c=30f $ y switch to the first hold cell
xwire_h2 h2 avss cparasitic c=40f $ hold cells to the output switches
xwire_y_dump y_dump avss cparasitic c=20f $ local to the output dump
xwire_clear_gate clear_gate avss cparasitic c=60f $ replica to the six clear switches, about 150 um
.ends wave_filter
