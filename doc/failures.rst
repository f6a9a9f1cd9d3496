Design failures
===============

Each failure met while the circuit was built is listed with its cause and its fix.

Half-width dummy switch left a gain error
-----------------------------------------

The memory cell first had a dummy of half the sampling switch's width. About 63 % of the
switch's channel charge reaches the gate node rather than half, so the two-cell delay showed
-0.23 % of gain error at typical (``benches/memory_cell_delay.sp``). The dummy is now 0.38 um
wide against the 0.6 um switch, which gave +0.04 % at typical and stays within 0.1 % at the
four corners.

Short cascodes doubled the output conductance
---------------------------------------------

A first memory cell with 1 um cascodes had about twice the output conductance and -0.32 % of
delay gain error. The NMOS and PMOS cascodes are now 2 um long.

Correction switches opening with the sampling switch
----------------------------------------------------

With a 1 um correction switch that opened on the same edge as the sampling switch, the delay
bench at fast_cold showed -0.40 % of gain error and a -188 nA pedestal, because the switch's
charge landed on the sampling gate. The clock generator now gives each phase an early copy
(``phi1e``, ``phi2e``) that opens the sampling switches 2 to 5 ns before the steering switches.

Operating point of the whole macro
----------------------------------

The first whole-macro step run stopped in ngspice with "Transient op failed, timestep too
small". The clock generator's latches have no defined DC state, and ngspice's gmin and source
stepping both failed on the whole macro, although each block converged alone. A 1 TOhm shunt
on every node (``rshunt=1e12`` in ``[spice] options``) lets source stepping converge. The
shunt leaks about 1 pA from each node, which moves a held gate by about 1 uV in a phase.

Loop break without the gate load
--------------------------------

The first ``loops`` run gave -83 degrees for the S diode at 603 MHz. The AC break at the
gate had removed the gate capacitance of 148 units from the diode node, so the measured loop
was not the real one. A replica adaptor now hangs its gate on the broken diode node, and the
margin reads 74 degrees at typical.
