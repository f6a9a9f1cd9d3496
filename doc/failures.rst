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

Clock generator too costly to simulate
--------------------------------------

The first clock generator (54 devices, separate long-L delay chains for the gap and the early
lead) took about 760 timepoints and 3250 Newton iterations a cycle on its own, so one cycle of
the whole macro cost about 7 s. It was redrawn with 34 devices: one NOR per phase, the early
driver tapped before a weak lead-delay inverter, and no separate gap chain. The whole-macro
iteration count fell by 31 % in the same 12 us run, with every timing target still met.

Dummy switch closing before the sampling switch opened
------------------------------------------------------

In the redrawn clock generator, ``phi1eb`` and ``phi2eb`` were driven from the NOR outputs and
switched 0.5 to 1 ns before ``phi1e`` and ``phi2e``. A dummy that turns on while its sampling
switch still conducts absorbs nothing when the switch opens. The complement drivers now take the
early phase itself as input, so each dummy closes after its switch opens (the largest lag in
the ``clock`` bench is 1.0 to 2.0 ns over the four corners).

Start state of the benches
--------------------------

With every memory gate starting at 0 V, the first whole-macro step run still carried 27 nA of
ringing in the baseline after 83 cycles. The decks now read the gate voltage of an always-sampling
dump cell in an operating point and start every memory gate there (``benches/start.inc``). In a
step run at typical with this start and 60 cycles of settling, the baseline still moved by 38 nA
over cycles 53 to 60, so the benches keep 90 cycles of settling before they measure.

Timestep too small at -40 C
---------------------------

The trim bench's end run at -40 C (typical process) stopped at 41 us with "Timestep too small,
trouble with node iref" when its transient was written with a 20 ns step, which ngspice also
takes as the largest internal step. The same deck runs with a 5 ns step, which every bench now
uses.

Planted faults that the measurement refused
-------------------------------------------

The first planted circuit fault entered the 2k ge copy into the L1 update as 42 units in place
of 24, and a second one as 12 units. Both changed the copy and left its PMOS balance at 24
units, so a few uA of bias entered the lossless L1 loop every cycle. The first left the baseline
still moving by 59 nA after 90 cycles, and the second drove the output to a stuck -20.2 uA.
The step measurement refused both records, and the sign-off counts such an error as no catch.
The planted slip now sizes the copy and its balance together as k ge (12 units), which gives a
balanced 32 kHz filter whose row fails on its figure.
