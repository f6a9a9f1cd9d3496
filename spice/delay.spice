* Ganlet delay

* Both cells share node w, so the held cell feeds its own input and w computes x' = x + i_c.
* The update node u reaches w in phi1 only and is steered into a dump in phi2, which holds it
* near the cell input voltage so that the correction cascodes never leave saturation.
.subckt delay avdd avss u g_sample g_hold phi1 phi2 phi1e phi1eb phi2e phi2eb vbp vcp vcn

* sampling cell (phi1) and holding cell (phi2)
xsample avdd avss w g_sample phi1e phi1eb vbp vcp vcn memory_cell
xhold avdd avss w g_hold phi2e phi2eb vbp vcp vcn memory_cell

* steering switches: 2 um keeps the drop under 3 mV at 10 uA
xpass w phi1 u avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 $ about 1.4 kOhm by hand at 2.4 V of drive, under 3 mV at 2 uA; opens after the sampling switch
xsteer dump phi2 u avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 $ matches xpass so u sees the same drop in both phases

* dump: a memory cell that always samples
xdump avdd avss dump dump_gate avdd avss vbp vcp vcn memory_cell

* wire loads
xwire_w w avss cparasitic c=40f $ two cells and two switches, about 100 um
xwire_u u avss cparasitic c=60f $ corrections arrive from three adaptors
xwire_dump dump avss cparasitic c=20f $ local to the dump
.ends delay
