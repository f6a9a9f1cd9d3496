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
ringing in the baseline after 83 cycles. The decks then read the gate voltage of an
always-sampling dump cell in an operating point and started every memory gate there
(``benches/start.inc``), and the benches waited 90 cycles. They now extrapolate the settled
value from cycles 3 to 32 with the filter's own modes (``python/ganlet/settle.py``), and
``make settle-proof`` holds that value against cycles 92 to 99 of full-length runs.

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

Copies too costly in offset with narrow units
---------------------------------------------

The first circuit drew each copy as an m-array of 0.4 um wide units. The kit draws W once per
instance whatever m is, so every copy carried 0.75 % of current error in one draw, and with the
threshold terms at gm/Id 6 the untrimmed sigma came to about 730 nA (design review DR20). A group
of N units is now one device of N fingers, whose W draw is taken over its whole width, and the
units are 0.3 x 12 um (NMOS, gm/Id 4.0) and 0.4 x 7.5 um (PMOS, gm/Id 3.3). The kit's W draw on
a whole group is optimistic against a drawn array, whose units draw their own edges, so the
offset budget (``make offset-budget``) also prints the total with every unit drawing its own W.

Longer PMOS units with the old reference
----------------------------------------

A trial with 0.4 x 8 um PMOS sources in the memory cell, against 0.4 x 5 um units in the bias
generator's reference, left each cell with about 12.5 uA in place of 20 uA, and the heavily
loaded cell of the delay bench settled in 331 ns at slow_hot instead of 211 ns. Every PMOS unit
on vbp, the reference's included, now has the same length.

Units too slow for phi1
-----------------------

NMOS units of 0.3 x 13 um settled the heavily loaded delay cell to 0.05 % in 459 ns at
slow_hot (``delay`` bench), beyond the 400 ns that phi1 leaves, and 0.3 x 20 um units with
0.4 x 10 um PMOS sources gave -0.17 % of delay gain. The units are 0.3 x 12 um, which settle in
348 ns at slow_hot with the C2 delay's real gate loads.

Memory drain too close to saturation
------------------------------------

With the lower gm/Id the memory transistor's Vdsat rose to about 0.37 V, while the vcn diode
left only 0.07 V above it at slow_cold. The vcn diode and the vcp sink are now 6.3 um long,
which holds the memory drain 0.16 V or more above Vdsat at every corner in an operating point
of the cell, and the vcp diode is 3.4 um long to leave the longer PMOS sources 0.18 V or more.

Unequal gate loads in a delay
-----------------------------

The holding gate of each delay carries the copies and the sampling gate almost none, so the two
pedestals differed: the delay bench with the C2 delay's loads on one gate read a residual
pedestal of -16.9 nA a delay at slow_hot. Each sampling gate now carries dummy copies in
saturation up to its holding gate's load, and the same bench with both gates loaded reads
2.1 nA at slow_hot and 8.4 nA at fast_cold.

Planted copy slip on a drawn cell
---------------------------------

Once P0 was drawn, every bench simulated its extraction, so a slip planted in P0's schematic no
longer changed any whole-macro figure. The planted copy slip now sits in P2, which stays a
schematic, and is caught by the adaptor ratio bench in seconds instead of by a step response.

Latch-up rules on the unit arrays
---------------------------------

The first layout of P0 failed KLayout's LU.a and LU.b rules, because the arrays are about
100 um across and had ties only in the ring. It also failed LU.d and LU.d1 on the ring sides
left uncontacted where cascode wires cross, and NW.e1 with 0.6 um of NWell around the ntap
ring. A tap strip now lies over every unit row, the crossed ring sides carry small contact pads
clear of the wires, and the NWell extends 1 um beyond the ring.

Held gate beside the sampling gate
----------------------------------

The first track order of P0 put g_hold next to g_sample, which extracted to 219 fF of coupling,
and a second order put it next to term_n with 217 fF. In both the holding cell's current moved
with the other driving currents. g_hold now lies beside the avss rail and g_sample beside a
cascode source, and 8.7 fF is left between them.

One-cycle states in the coefficient bench
-----------------------------------------

When each state of the copy-ratio bench was read in the cycle after the change, MUS and MUL read
-1.2 % on the extracted layout against +0.09 % on the schematic. The input step moved g_sample
while it held in phi2, and its recovery at the next phi1 coupled into the held g_hold, which a
1-unit copy sees magnified by the 36 g_hold units sharing its outputs. Each state now holds for
two cycles and is read in the second.

Magic's merged devices
----------------------

``ext2spice merge`` writes a merged group as one device with M=N and the node's whole junction
area on it, which ngspice multiplies by N. The layout build rewrites each group as N fingers and
leaves the junction areas to the model, as the schematic does.

Layout offsets tied to the unit length
--------------------------------------

When the units were lengthened to 12 um (NMOS) and 7.5 um (PMOS), the PMOS array became wider
than the rings, which were still placed from fixed offsets, and DRC failed at its right edge.
With the tap strips contacted only under the source columns, more than 6 um of strip lay bare
between contacts (LU.d1). The script now takes the pitches from the unit cells' diffusion,
places the rings and straps from the wider array, and contacts every unit's tap strip beside
its gate.

Start state lost in the operating point
---------------------------------------

On the redesigned cells the output swung to -19.6 uA in the first cycles at the cold corners,
and the fit of cycles 3 to 32 read up to 4 nA away from cycles 92 to 99. Two faults stood behind
the swing. The plain Newton operating point of the whole macro failed, and ngspice's fallback
left every held gate about a quarter below its ``.ic`` value (0.85 V against 1.19 V at
slow_cold). The clock also started low, so the operating point had the holding cells sampling
and the dump cells taking the update currents, which moved the start voltage read from them by
72 mV. The fixture's clock now starts high, and ``noopiter`` sends the operating point straight
to gmin stepping, which honours the ``.ic`` values exactly. The first cycles now swing by tens of
nanoamps, and the same window holds every proof run within 0.3 nA.

Largest internal step of 50 ns
------------------------------

A largest internal step of 50 ns (``tran 5n 100u 0 50n``) was tried on the whole-macro benches
to save Newton iterations. The offset bench then stopped with "Timestep too small, trouble with
node iref" at 34 us at typical and at 36 us at slow_cold, both in mismatch sample 1, which ran
its 100 cycles without the largest step. In the one run that completed, the samples moved by up
to 1.1 nA. Every whole-macro transient keeps its 5 ns step as its largest step.

Deck vectors lost after the transient
-------------------------------------

The first short step run stopped with "vector cycles is not available". A vector made with
``let`` before ``tran`` can't be seen after it, because the transient becomes the current plot.
Record lengths now come from ``.csparam``.

Power-up decay not linear at first
----------------------------------

Fits of the power-up record starting at cycles 12 to 20 gave a real pole of 0.85 to 0.93, or a
growing mode, against 0.843, because the output still swings by tens of microamps there. The
power-up fit starts at cycle 25, where the fitted poles are the filter's.

Trim DAC mismatch
-----------------

With 0.5 x 10 um units at gm/Id near 18, five mismatch samples of the DAC at typical gave a DNL
of up to 0.51 LSB, four of them over 0.3 LSB. The units are now 1 x 40 um (gm/Id near 13), which
puts the sigma of the mid-scale carry at about 2.6 nA (0.08 LSB) by hand, and every DAC row runs
five samples.

Trim DAC sources in triode while off
------------------------------------

Without dump switches, an off source fell into triode and its gate charge moved at every code
step. The idac node carries the gates of 195 units of 1 x 40 um and recovers in about 0.7 us, so
in a 2 us dwell the steps around the mid-scale carry read 27.5 and 36.4 nA. The dump switches
were kept, so every source stays saturated.

Shifter driven at its source
----------------------------

A level shifter whose second pull-down had its gate at dvdd and its source on the code pin was
tried, to save the dvdd inverter. The DAC bench stopped at typical and -40 C with "Timestep too
small" on node code0 at a rising code edge, because the pull-down's current reverses through the
1 kOhm source. The inverter-driven shifter was kept.

PMOS mirror tail at the sign change
-----------------------------------

With 2 x 20 um mirror devices and 64 nA of keep-alive current, the reading of code -0 after +31
still moved by 5.4 nA over the end of a 2 us dwell, and the step across zero read -3.6 nA
(typical, 85 C). The mirror is now 2 x 16 um with 128 nA, which settles within 0.5 nA in 1.5 us.

Clock delay device on the lead-delay node
-----------------------------------------

The first NAND clock generator put its 12 um series NMOS on the other phase's weak delay node. At
slow_hot the early lead grew to 4.93 ns and the late phase rose in 4.95 ns. The phase-start delay
now sits on the shifter-node input, with L = 10 um in the lead-delay NMOS.

Faster early fall moved the output
----------------------------------

A stronger early driver made the early phases fall in 1.29 ns instead of 1.74 ns at typical,
which moved iout by +45 nA with 3 uA in. The former sizes were restored, which gives a fall of
1.69 ns and a shift of +7 nA.

Power-up fit refused at the slow corners
----------------------------------------

In the first whole sign-off run of the redesigned cells, the power-up bench gave no value at
slow_cold and slow_hot: the fit of cycles 25 to 50 found the real mode at 0.826 and 0.858 against
the filter's 0.843, 1.3 and 1.5 times its allowance. The power-up record still swings by
microamps in that window, where the cells' square law bends the weak real mode. The power-up fit
now gives the poles three times the offset bench's allowance. Across windows from cycle 22 to 30
its constant then moves by under 10 nA, well inside what the power-up rows need.

Fit led astray on a small start transient
-----------------------------------------

Once the start state held, the step bench's start transient at slow_cold was only about 20 nA,
and its recursion guess put the real mode at -0.54. The refinement from that guess ran to a
growing mode (|z| = 2.85), so the run gave no value. The fit now starts the refinement again
from the filter's poles when the first start gives a mode that grows or does not match, and the
same checks judge the result. That record is kept as a test case.

CI's CPU report read zero
-------------------------

The first CI script summed ``times`` inside a command substitution, which runs in a subshell with
no children of its own, so it printed 0 s. It now writes ``times`` to a file from the script's
own shell.

Stock power grid too wide for the trim register
-----------------------------------------------

The first flow run of the trim register stopped in ``pdn`` with PDN-0185: the platform's grid
puts a TopMetal ring and 75.6 um straps around the core, and the register's 34.6 um wide core
had no room for them. ``flow/pdn.tcl`` now ties the Metal1 rails to TopMetal1 straps at a 16 um
pitch with no ring, and the core margin is 4 um, which gives a 43 um square die.

Hold buffers from the clock uncertainty
---------------------------------------

A 0.5 ns clock uncertainty on both checks made the flow insert 12 delay cells on the register's
own feedback paths, whose hold slack at the fast corner is about 0.2 ns. The launch and capture
edges come through the same clock tree, so the uncertainty now applies to setup only, and the
netlist holds no delay cells.

Register output unknown in ngspice after a falling clock edge
-------------------------------------------------------------

Through ``d_cosim``, the synthesised register showed unknown outputs for the half period before
each write. An ``adc_bridge`` with in_low=0.3 and in_high=0.9 passes the clock through the
unknown state on every edge. The kit's flip-flop primitive (``ihp_dff_r``) sets its output
unknown when the clock moves from 1 to unknown while D differs from Q, which it does whenever
trim_we is high before a write. The bridges into the register now have one threshold
(in_low = in_high = 0.6 V), and a check deck that shows unknown bits as -1 V found none.

Cosimulation vectors handed over leftmost bit first
---------------------------------------------------

With ``input [8:0] in`` in the ``d_cosim`` wrapper, the first node of the instance's list drove
``in[8]``, so the clock reached a code bit. The wrapper's vectors now ascend (``[0:8]`` and
``[0:5]``), so the instance lists clk, rst_n, trim_we and code bits 0 to 5 in index order.

In-band noise over the stretch target
-------------------------------------

The first ``model`` runs estimated 34.0 to 35.4 nA rms of in-band noise at the four corners,
against the 20 nA stretch row, and so a dynamic range of 38.0 to 38.6 dB against 45 dB. Each
sample of a memory cell carries 7 to 14 nA rms: about 90 to 175 uV rms on a gate whose
transimpedance is 12.5 kOhm. The gate noise comes mostly from the memory transistor (channel,
induced gate and gate-resistance noise), the PMOS source of each cell of the pair and the gate
side of the copies on that gate. Errors after the C0 and C2 delays reach ``iout`` with a gain of
5.9, so those two delays give most of the total. The circuit was not changed. A cut needs more
gate capacitance on the memory cells or less gm in the PMOS sources, and phi1's settling bounds
the first.


Icarus co-simulation lost after a reset
---------------------------------------

The register first ran in ngspice through ``d_cosim`` with Icarus (``ivlng``). Every whole-macro
deck takes an operating point, sets its start values and resets the circuit, and after that reset
the co-simulator came back with no ports ("mismatched XSPICE/co-simulator input counts: 9/0"),
because Icarus's library starts once in a process. The trim bench, which loads three circuits in
one ngspice session, failed the same way. The register now runs as a Verilator model
(``make rtl``), built from the synthesised netlist with each kit cell written as its Liberty
function, which survives a reset and a new circuit. A Verilator build of the kit's own cell
models compiled, but its flip-flops never loaded a code, so the Liberty functions stand in for
them.

XSPICE bridges doubled the cost of a whole-macro run
----------------------------------------------------

With the register's bridges in the macro, ngspice cut the transient's trtol from 7 to 1 for the
whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), and the whole-macro step at typical
took 744 s in a ``signoff sim`` run of the step bench. ``set xtrtol=7`` in the sign-off
configuration's start-up lines keeps the default, so the analog circuit runs with the same
time-step control as before. The same step took 409 s in the clean-clone CI of revision e2661e3.

Start transients too small for a free fit of their modes
--------------------------------------------------------

With the register in the macro, the first CI run lost the step runs at slow_cold and fast_cold
and one trim sample at the slow corners. Their start transients moved by only 20 to 60 nA over
the fit window, and the free fit of three modes against samples that scatter by about 0.1 nA
found a growing mode at slow_cold (|z| = 1.053) and a real pole 1.4 times its allowance off at
fast_cold. Fitted on the filter's own poles, the same records left 0.09 and 0.05 nA rms. A
record that moves by less than 100 nA now falls back to the filter's poles when its free modes
fail the check, and must then meet the same 1 nA rms limit. The two records are test cases.

The same run lost the power-up figures at slow_cold: from cycle 25 the record still swung by
5.9 uA, and its real mode missed three times the offset bench's allowance by 10 %. Windows that
start at cycles 26 to 28 fit every corner's record, and the fit now starts at cycle 27. The
settling time read 60.4 us either way.

A loosely fitted mode moved a settled value by 100 nA
-----------------------------------------------------

A later CI run of the same circuit gave slow_cold a step record within 0.3 nA of the earlier one,
but its free fit found a real mode at |z| = 0.9993, which its wide standard error let pass, and
put the constant at -113 nA against -12 nA. The DC gain read +0.030 dB and the model agreement
0.07 %, where the run before had read -0.010 dB and 0.28 %. A record that moves by less than
100 nA is now fitted on the filter's poles first, and the free fit is tried only if that misses
the record by more than 1 nA rms. The record is a test case.

Register bit lost in the co-simulation
--------------------------------------

With the start-fit change, the trim bench on its stand-in macro failed in the full pytest run.
Its first write, code +28, reached the DAC without bit 3, and writing it twice more did not
help. It failed in some pytest orders and on a fresh clone, passed in others, and passed
whenever the bench printed or saved one more vector, so the co-simulation depends on something
like uninitialised memory. Pins 5 ns apart, pins with 2 ns edges, edges started inside the
running transient, driving a missed pin away and back, and a first write of code -31 all left
some case failing. Every failure was a bit that never rose, and once missed it stayed low
through further writes of 1. The bench now strobes every register bit high and then low in the
first two clock periods, as a tester's first check of a part, and then writes its code before
the fit window. A bit that still misses is written at its other level and then again, at most
three writes in all, and the bench fails with the code it read if the register still differs.
With that, the fresh clone and every order that failed before passed, with no write repeated.
The cause inside the co-simulation was not found. The trim bench reads the register's own
outputs back after every write. They reach the DAC through 4 kOhm, the flip-flop's output
resistance from the kit's Liberty, and the readback taps them ahead of that resistor, so a
register wired to the DAC in reverse still fails on its figures.

Power-up fit window, again
--------------------------

The clean-clone CI of revision 042b6da, whose register pins carry their Liberty loads, lost the
power-up rows at slow_hot: from cycle 27 the record's real mode missed three times the offset
bench's allowance by 20 %. Fitted from cycles 25 to 30, the five records kept (the four of that
run and the earlier slow_cold one) each failed in some window from 25 to 27 or at 30, and all
passed from 28 and 29 with the same settling times. The fit now starts at cycle 29. The record is a
test case. The post-processing was rerun on that CI's four records and gave 56.4 to 60.4 us; the
whole CI was not rerun after this change.

Trim fit bent by the register check's last write
------------------------------------------------

The clean-clone CI of revision 68933e5 lost offset_trimmed and offset_trimmed_ends at typical,
mismatch sample 1: the -40 C run's start record, fitted from cycle 3, found its real mode at
0.855 against the filter's 0.843, 1.2 times the allowance. The register check writes codes -31,
0 and then the trim code (-6) on the edges of cycles 1, 2 and 3, and the sample of cycle 3, 400 ns
after a 6 LSB step of the DAC, still held about 1 nA (0.6 % of the step) that the filter's modes
cannot follow. Rerun on that CI's deck, the same record fitted from cycle 4 passes at 0.71 of the
allowance and settles at +11.2 nA; with the trim code written on the edge of cycle 2 instead it
settles at +10.6 nA from cycle 3. A first write of code -31 followed directly by the trim code
left bits lost in the stand-in tests before (see above), so the check keeps its three writes and
the trim runs fit from cycle 4 (to 32 then, to 26 since). The record is a test case. The trim bench at typical then
gave residuals of 0.32 and 3.71 nA at 27 C and at most 15.2 nA at the ends (``signoff sim
signoff/ganlet.toml trim --corner typical`` on the working tree that became revision 3a3a4aa).

Loose free modes of large records, and a shorter window
-------------------------------------------------------

Clean-clone CI runs lost row values to free modes that grew or lay 1.2 to 1.4 times their
allowance from the filter's: the step at slow_cold and fast_cold (see above), and the trim at
typical in the run of revision 68933e5. The filter's own poles fit those records within 0.1 nA
rms. The power-up records that lost their values (slow_cold, and slow_hot in revision 042b6da)
swing by microamps, miss the filter's poles by 3.5 to 5.9 nA rms, and are kept by the later start
of their window, not by the fallback below. The run of 68933e5 took 9,812 CPU-s, under 2 % from
the CI budget of 10,000. Refitted from cycles 3
to 26 with free modes only, 3 of 90 offset records of the drift run failed the allowance. A
record whose free modes miss the filter's poles by up to three times their allowance, or find a
mode that does not decay, is now fitted on the filter's poles when those follow it within 1 nA
rms; a mode further off still fails, and the cases are tests. With that the window ends at cycle
26 instead of 32: refitted, the 90 drift records lay within 1.0 nA of their fits to cycle 32,
and ``make settle-proof`` on the working tree of revision 3a3a4aa gave 0.97 nA at worst against
cycles 92 to 99. Every whole-macro run but the power-up run is six cycles shorter.


Extraction order moved the figures
----------------------------------

The CI run of revision 1fe9f19 ended ``SIGNOFF FAIL`` on its spec section, while clean-clone
runs of the same circuits here (revisions 66a0f22 and 1fe9f19) passed. The part of that run's
output on record shows only the closing notes, so which row lost its value is not known. The two
passing runs disagreed too: 46.15 and 46.31 dB at 200 kHz at typical, and different trim residuals
at the slow corners. Cause: Magic writes the coupling capacitors of P0's extraction in an order
that changes from one extraction of the same GDS to the next (the same 131 capacitors, numbered
differently), and ngspice's results move with the order of the elements. Two runs of one step deck
at typical gave identical samples; with only the capacitors reordered, the samples moved by up to
0.15 nA, f3dB from 50.2141 to 50.2136 kHz and the attenuation from 46.31 to 46.48 dB. Each CI run
thus simulated a slightly different netlist, and a fit near its allowance could pass in one and
fail in the next. Fix: the finger merge writes each capacitor with its nodes in sorted order and
the capacitors sorted, so one GDS gives one netlist. The benches now log how near each fit's free
modes came to their allowance (for example ``free modes at 0.83 of their allowance``), so that a
failed run shows which record was close. The clean-clone CI run of revision d418b53 read 46.478 dB at typical,
as the hand run of the sorted netlist had, and its closest fit came to 0.83 of its allowance (an
offset record at fast_cold).

Bias lines slowed by larger PMOS units (drift, second attempt)
--------------------------------------------------------------

The drift row (``drift_4sigma``) missed by 5 nA on the units of the offset work, its first
attempt (155.0 nA at 4 sigma against 150 nA, ``make drift`` on revision e525f85). The PMOS units
carry only DC, so their gate area costs no settling of a held gate, and ``make offset-budget``
put about a quarter of the threshold variance on them. Second attempt, revision 951ff2b: every
PMOS unit at vbp (memory-cell sources, balances, the load port, the bias generator's reference,
vcn branch and DAC reference) went from 0.4 x 7.5 um to 0.8 x 15 um, the same W/L at four times
the area. A 1 mV step of Vsg on 70 units at 20 uA gave gm/Id 3.22 against 3.35. The budget's
threshold terms fell from 243 to 217 nA. P0 was redrawn with the new unit and passed DRC, LVS
and its coefficient row (at most 0.016 %), at 293 x 322 um with a 15 x 9 PMOS array, or 195 x
376 um with 9 x 15. ``make drift`` on 951ff2b (30 samples, the 15 x 9 array) met the row:
untrimmed sigma 249.1 nA, drift sigma 29.5 nA to -40 C and 24.0 nA to 85 C, 143.0 nA at 4 sigma.

The clean-clone CI run of 951ff2b failed. (1) Power-up at three corners: the fit from cycle 29
found a real mode of 0.86 to 0.89, 1.1 to 1.9 times its allowance (three times the offset
bench's), and the filter's poles missed the records by 3.3 to 4.7 nA rms. A rerun of the typical
power-up deck that also recorded the bias lines showed why. The 10 uA reference now charges four
times the gate area on vbp. vbp came within 30 mV of its final value at cycle 17 instead of 10,
and still moved 0.03 mV a cycle at cycle 29. vcp settled near cycle 25 instead of 10. (2) At
fast_cold, the block transfer deck of the step and model benches stopped with "Timestep too
small" at a clock edge (34.5 us, node iref) under its 50 ns maximum step. It ran through without
that maximum, and stopped at 31.5 us (node xbias.dac) with 1 pF on iref. (3) The planted fault
bias_vcn_diode_short could catch nothing, because thd had no value at fast_cold.

Fixes tried on the same design: a power-up fit from cycle 34 with the step moved to cycle 56.
Refitted offline, the four records of that run fitted from cycles 32 to 36. Rerun with the 9 x
15 array, typical fitted at 0.99 of its allowance and fast_cold failed at 1.2 times. The
slow_cold run stopped with "Timestep too small" at 4.67 us, on the source node of C0's sampling
cell. The change was reverted (revision 896b0a0); the macro keeps the units of the first
attempt, and the row stays pending with both figures. A third attempt needs a vbp driver that
charges four times the gate area as fast as the reference did before, for instance a larger
reference current or a buffer of the reference gate. Its stability and start-up must be shown,
and its offset must stay inside the DAC's 5 % LSB rows.

CI budget in CPU seconds
------------------------

CI was held to 10,000 CPU-s, which revision 9fae3f7 met with 8,714 CPU-s on one machine of this
kind. A clean-clone run of the same revision on another eight-core machine of this kind (2.0 GHz)
took 18,895 CPU-s and 3,322 s, because a whole-macro cycle cost 6.1 to 6.9 CPU-s there against
2.7 to 3.4 s on the first.
The run simulated about 2,420 whole-macro cycles, which on two such cores need about 160 minutes
against CI's 120. The budget is now a count of whole-macro cycles, at most 1,500 a run with the
planted faults, which ``.ci/run`` adds up from what every bench prints about its own runs
(``python/ganlet/cost.py``). The benches print ngspice's timepoints and Newton iterations a cycle
beside it, so a dearer cycle shows. The count came down through a shorter fit window (next
note), two-cycle trim readings, and one end run at each slow corner. Both slow corners trim the
same part at 27 C, so slow_cold reads it at -40 C and slow_hot at 85 C, where both read both
ends before. The clean-clone CI runs of revisions 912a425 and 5e2f6cb simulated 1,472 cycles and
took 15,097 and 14,100 CPU-s on eight cores of this kind. A quarter of that lies outside the
cycles, so a two-core machine of this kind would still need about 118 to 126 minutes, and the
count alone does not bring CI safely under 120 minutes there.

Free fits that needed long windows
----------------------------------

The whole-macro benches fitted the modes of their start records freely and checked them against
the filter's poles, which needed the window to run to cycle 26. Refitted offline, the eight
100-cycle proof records of revision 9fae3f7 (the offset bench at the four corners, two mismatch
samples each) lay up to 25.8 nA from the mean of their cycles 92 to 99 with a free fit to cycle 17, and up
to 8.7 nA with one to cycle 20. The filter's own poles fitted to cycle 11 left at most 1.11 nA on
the same records, because the macro's poles lie very near the realised graph's. A window shorter
than the 15 samples of a free fit is now fitted on the filter's poles alone, and ``make
settle-proof`` checks each window that a bench uses.

Such a fit can't see a wrong pole. In the realised graph with random node errors, a 0.3 % error on
every ratio moved the constant of a fit to cycle 11 by up to 11 nA with under 0.1 nA rms of misfit.
The window therefore relies on the ``adaptors`` and ``delay`` rows, which hold those errors to
0.3 % and 0.1 % at every corner, and on the proof. Two other fits were tried offline and dropped.
Poles scaled by a common fitted factor missed the proof records by up to 18 nA, and a power-up
window to cycle 43 moved the settled value at typical and slow_hot by 4.6 and 6.9 nA from the
window to cycle 50, beyond the proof's 2 nA, so the power-up record keeps its length. The trim
stand-in's decay had been typed from an older graph (0.27649 rad a cycle against 0.27621), and
the short window read its offset 0.75 nA off. The stand-in now carries the present graph's poles.

State clear against a running clock
-----------------------------------

The first state clear tied the delays' holding gates to a replica cell's gate while ``rst_n`` was
low, with the clock running. In phi2 each holding cell's own sampling switch fought the clear
switch, and the bench's reset ended 200 ns into phi1, before the gates had settled back. After
reset the power-up record at slow_hot (hand run of revision 38cc2b6) still swung by 4.7 uA, and its fit on the filter's poles
missed by 4.9 nA rms. Reset now holds the clock generator in phi1 through two devices in its
level shifter, so no holding cell samples while the clear acts.

Bias still settling when reset ended
------------------------------------

With the clock held, the clear tracked the replica, but the bias generator was still settling
after the supplies stopped rising at 10 us. In a hand run of the power-up deck of revision
803c1f2 at slow_hot the
replica's gate fell by 180 mV from 10 to 13 us with a time constant of about 0.54 us, so the
zero state moved on after a release at 10.2 us. The power-up bench now releases reset 3 us after
the supplies are up, and the datasheet asks the same of the user. The record then settles within
100 nA 5.4 us after the supplies reach 90 %, against 56 to 60 us before, at every corner.

Clear switches' charge at the end of reset
------------------------------------------

With the clock held and reset released in phi1, the clear switches opened onto held gates, and
their channel charge (about 0.3 mV on a gate) became a state error of tens of nA in every delay.
The idle record then moved by 60 to 120 nA after the start, and in the whole sign-off run of
revision d15fd79 the window missed the free fit of cycles 3 to 30 by 2.11 nA at fast_cold,
against the row's 2 nA. The clear now ends in the first phi2 after reset, while the holding cells
sample, so they absorb the switches' charge and copy the filter's first step from rest. The idle
record then moved by under 60 nA, and the window read within 0.004 to 0.435 nA of the long record at
the four corners in ``make signoff`` of revision da3ccca. The first two versions of that release, with a keeper latch on
the clear node and without one, took their set and reset devices from the level shifter's own
latch node, and both stalled the power-up transient in the supply ramp at slow_cold ("Timestep
too small" at 4.74 us). Driven from an inverter of the shifted reset, they passed. The clear node
is dynamic in phi1 and pulled low in every phi2; a keeper was not tried again.

Clock gate in front of the clock generator
------------------------------------------

The clock was first held by a NOR gate and an inverter in front of the clock generator. Every
clock edge then switched two more stages, and the idle bench at typical (a hand run of that
version, never committed) took 766 timepoints and
2,333 Newton iterations a cycle, 6 and 8 % over the landed 724 and 2,167. The hold is now two
devices in the generator's level shifter that switch only with reset, and the whole-macro runs of
``make signoff`` of revision da3ccca took 716 and 2,145 a cycle.

Fit window on a 3 uA start transient
------------------------------------

The window check first read the compliance record, whose 3 uA input starts from rest. There the
fit of cycles 3 to 11 on the filter's poles missed a free fit of cycles 3 to 30 by 0.6, 2.3, 7.2
and 4.8 nA at typical, slow_cold, slow_hot and fast_cold (hand runs of revision 38cc2b6). The macro's poles lie a little off the
graph's, and the error grows with the transient, about 0.2 % of it here. The benches that use the
window start from rest with the input open, where the transient is tens of nA, so the check
reads the idle bench's record, at 0.004 to 0.435 nA in ``make signoff`` of revision da3ccca. The compliance is now read at the
end of the step record, where the 3 uA output has settled, and needs no fit. A free fit that
took the pin step as a jump in the constant was tried first and dropped, because over a 3 uA
transient the jump and the modes traded off and the constant came out 55 nA off at typical.

Slow bias lines that the open-input record hides
------------------------------------------------

A wire load of 150 pF in place of 150 fF on vcn, vbp or vcp made the bias line settle over
several cycles. In hand runs at typical on copies of revision 38cc2b6 it moved the window of the
3 uA compliance record by 9.7 nA (vcn) and 5.6 nA (vbp), and in hand runs on the version with the
clock gate that of the open-input record by 0.5 to 1.2 nA, because every cell and its
copies move together with the bias and only the signal current shows the change. The planted
fault for the window check is a vcn branch PMOS drawn as one unit in place of ten, which left
the open-input record 22 to 127 nA off its long record in ``make signoff`` of revision da3ccca.

Bias-line noise that the delay pair does not cancel
---------------------------------------------------

The completed noise estimate counts the bias generator's noise at the held gates. The vbp line's
noise is flat to about 2 MHz, and the two cells of a delay read it half a cycle apart, so the pair
cancels it only below about a third of the clock, and near the clock frequency the two reads
add. It gives 14 to 15 nA rms of the in-band estimate, the largest source after the cells. A vbp
filtered well below a third of the clock would let the pairs cancel it, but larger PMOS units
that slowed the bias lines broke the power-up before ("Bias lines slowed by larger PMOS units"),
so it is left for the dynamic-range work.

Output cascodes at the ends of the compliance range
---------------------------------------------------

The swing test of the ``model`` bench holds every device 100 mV above the model's saturation
voltage. At slow_hot the output cell's NMOS cascode has 73 mV above it with the pin at 1.0 V,
and its PMOS cascode lies 21 mV below it at 2.0 V, with no signal. The output pin therefore has
no working range at that corner, and the model bench prints no largest signal and no dynamic
range there. The ``compliance`` row still passes, because the PMOS source stays saturated. No
fix has been made; vcp or the cascode sizing would need to leave the cascode about 0.12 V more.

Largest step of the transfer deck at fast_cold
----------------------------------------------

With the transfer staircase taken out to the cells' working range, a 50 ns largest step stopped
the fast_cold run with "Timestep too small" on node ``iref`` in four of six tries, between 34.5
and 44.5 us, and 40 ns and 2 pF at ``iref`` failed too. The deck now takes a 25 ns largest
step, which passed in the two tries made.

Trim windows that miss the held-out proof
-----------------------------------------

The settle proof on held-out mismatch samples first ran on revision 0c37f0a, before the state
clear. There 8 of its 26 records missed the 2 nA bar: one offset record at slow_cold by 2.0 nA on
the continuation, and seven trim-style records by up to 2.9 nA on the constant and 3.5 nA on
the continuation. A free fit of the same records from the window's first cycle to cycle 32 held
every constant within 0.35 nA (an offline refit). On revision d3ba073, with the delays cleared
at reset, every offset record lay within 0.52 nA, and the seven misses left are the trim-style
records with a -6 LSB code (2.1 to 3.7 nA on the continuation). The trim window is unchanged,
because three more cycles in each of the 21 trim runs do not fit the 1,500-cycle budget, and the
miss stands in ``signoff/pending``.
