Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below
was worked through as a concrete case, and the plan was changed where it failed. The last column
names the test or run that now covers the finding. A run named there is a bench of
``signoff/ganlet.toml``; a test is a pytest file under ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR1
     - fatal
     - An L1 delay of two memory cells (+z^-1) with A_L1 taken straight back made L1 act as a
       capacitor: zero DC gain, -62 dB at 1 kHz.
     - S1's dependent port uses the series sum rule, so the L1 loop is a wire and needs no
       inverting stage.
     - ``step`` at typical (``function_typical``)
   * - DR2
     - fatal
     - Every wave with two users entered a diode, which put five full-ratio mirrors on paths with
       DC error gain 5.9 to 6.9 (at least 420 nA of output offset sigma when sized to settle).
     - Each delay's held cell feeds its own update node, copies come from gates of the holding
       cell, and only small ratios pass through mirrors. The damping of C0 and C2 is a copy of
       the sampling cell, so no extra mirror is needed. Offsets in S have zero DC gain.
     - ``offset`` (5 samples at 4 corners), ``trim`` ends row
   * - DR3
     - serious
     - DC gain had no budget. The 1.962 ratio moved DC gain 0.36 dB per 1 %.
     - The sum rule removes the 1.962 ratio. Ratios that set DC gain (damping, 2gt at u, 2ge) are
       quantised within 0.03 %.
     - ``step`` dc_gain at 4 corners; ``tests/test_coefficients.py``
   * - DR4
     - serious
     - An untrimmed sigma of 250 nA let a 3 sigma part drift 158 nA at -40 C after trim.
     - Sigma budget of 150 nA derived from the ends row, with a budget for each update node.
     - ``trim`` offset_trimmed_ends
   * - DR5
     - serious
     - A 150-cycle step run left 22 cycles before the record, and the start state biased DC
       gain by up to 0.28 dB.
     - First 90 cycles of settling before every measurement, now a settled baseline extrapolated
       from cycles 3 to 26 and subtracted under the step (DR23). f3dB is taken 3 dB below the
       measured DC gain.
     - ``tests/test_step.py`` (decaying baseline); ``tests/test_settle.py``; ``step``
   * - DR6
     - serious
     - Offset and trim readings after 60 cycles still carried 79 to 204 nA of start-up transient.
     - Readings first after 90 cycles, now extrapolated from cycles 3 to 26 (DR23); trim codes
       change inside one running 27 C transient; one short run each at -40 C and 85 C.
     - ``trim``; ``tests/test_trim.py``
   * - DR7
     - serious
     - With 0.5 LSB of DNL the best code can leave 24 nA of the 25 nA row.
     - DNL within 0.3 LSB for both signs and across zero, LSB within 5 % at every corner.
     - ``dac`` project rows; ``trim`` offset_trimmed
   * - DR8
     - serious
     - A single-cell output hold leaves its pedestal uncancelled (40 to 60 nA of drift).
     - The hold is two cells; ``iout`` is valid during phi1, one cycle later.
     - ``trim`` ends row at fast_cold
   * - DR9
     - serious
     - Two trim samples per corner may never set the DAC's top bit, reach both signs, or drive
       the slow_cold level shifters.
     - A DAC bench over all 64 codes at every corner and both temperature ends, and trim cases
       with 0.5 and 0.95 uA injected at ``iout`` in both directions.
     - ``dac`` and ``trim_injected`` project rows
   * - DR10
     - minor
     - The 100 MOhm source model leaks 8.5 to 11.5 nA into an open input.
     - ``iin`` is left unconnected in the offset, trim and power-up benches.
     - reading of ``benches/offset.sp``, ``benches/powerup.sp`` and ``python/ganlet/trim.py``
   * - DR11
     - minor
     - 45 dB of range over 20 nA needs 5 uA peak, beyond the 4 uA full scale.
     - Noise budget of 15 nA in-band; THD stated at 4 uA peak as well.
     - ``model`` noise and dynamic_range stretch rows (34.0 to 35.4 nA and 38.0 to 38.6 dB in the
       clean-clone CI run of revision 375dbe9, not met)
   * - DR12
     - minor
     - The CI time rested on an unmeasured 1.5 s a cycle.
     - The cost of one whole-filter cycle is measured and recorded in the README.
     - README results
   * - DR13
     - minor
     - The graph's DC gain is -1, and a dB figure cannot see the sign.
     - Inversions are placed and recorded in ``spice/wave_filter.spice``; the step measurement
       fails on an inverted response.
     - ``tests/test_step.py`` (inverted sign)
   * - DR14
     - note
     - No choice of ports gives every adaptor a reflection-free port.
     - Two reflection-free ports (P0 and P2 at the links); S1 is the dependent adaptor. This is a
       property of the reference filter.
     - ``tests/test_coefficients.py``

Second reading of the plan
--------------------------

Two more cases were found by reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR15
     - serious
     - The drift budget closes only for parts up to 345 nA of untrimmed offset (2.3 sigma). A
       3 sigma part (450 nA) trimmed to 21 nA drifts 94 nA by -40 C, which with the output
       hold's 57 nA gives 172 nA, over the 150 nA ends row. Two samples a corner will rarely
       show it, and injected currents do not drift as mismatch does.
     - Not fixed yet. The rule is that the untrimmed sigma must be held to 85 nA (drift budgeted
       at 4 sigma), or the DAC reference must follow gm over temperature. ``make drift`` on
       revision d418b53 gives 154.8 nA at 4 sigma (155.0 nA on e525f85). On e525f85 the drift followed the offset (+11.4 % at -40 C,
       -9.1 % at 85 C, correlation 0.94), so a DAC LSB that follows the copies' gm would leave
       about 81 nA; that reference is not built, and it would break the DAC's 5 % LSB rows.
       A second attempt, PMOS units of four times the area, met the row at 143.0 nA and was
       reverted because the bias lines then settled too slowly (DR37). The case stands in
       ``signoff/pending``.
     - pending: ``drift_4sigma``; ``make drift``
   * - DR16
     - serious
     - No planned run has the trim register driving the DAC. A register wired to the DAC in
       reverse bit order passes its own bench and the DAC bench, while trim fails on silicon.
     - The synthesised register sits with the DAC in the macro's trim level (``spice/trim.spice``)
       as a Verilator model of its gate netlist, between ``adc_bridge`` inputs and
       ``dac_bridge`` outputs into the DAC's level shifters. The ``trim`` and ``trim_cases``
       benches write every code through ``rst_n``, ``trim_we`` and ``trim_code`` as a tester
       does, and every other whole-macro bench runs with the register in reset, then at code 0.
       The ``register`` bench writes codes of every bit and both signs through the trim level
       alone at every corner.
     - ``trim``, ``trim_cases``, ``offset_trimmed`` and ``register_codes`` rows; planted fault
       ``tests/faults/trim_register_reversed.patch`` (register wired in reverse bit order),
       caught by ``register_codes``; ``tests/test_trim.py`` (the trim bench on a stand-in macro
       with the real register, and with it reversed)

Review of the implementation's changes
--------------------------------------

The changes that the implementation made to the plan were reviewed in the same way: the damping
of C0 and C2 as a copy of the sampling cell, the shared-node delay, the early clock phases, the
choice of k, the brought-out diode gates, the bench start state, P2's open termination and the
output hold. The review found the damping algebra exact (the realised graph matches the plan's
to 7e-16 over 400 cycles) and the signs right, and three faults.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR17
     - serious
     - The copies at the update nodes are far above the node budgets. A single 13-unit copy of a
       70-unit cell gives 29 nA of sigma at u0, which reaches iout with gain -4.97 (146 nA).
       The tally over every copy and balance gives about 460 nA of untrimmed sigma at 27 C, and
       the first mismatch run (``offset`` at typical, 4 samples) read +1.41, -0.44, +0.41 and
       -0.61 uA. With DR18 fixed, 20 samples over the four corners read -1.003 to +0.584 uA.
     - Not fixed yet. The unit area and gm/Id of the copies and balances must reach the node
       budgets (about ten times the unit area at the same gm/Id) without losing the settling
       in phi1, which the larger gates slow down.
     - ``offset`` and ``trim`` rows, pending with their figures
   * - DR18
     - serious
     - P2's idle termination kept a biased 70-unit diode whose copies fed u2, u1 and S. They
       carry no signal and added 164 nA of offset sigma at iout and 25 uA of supply current.
     - The termination branch of ``adaptor_parallel`` has its own PMOS bias port
       (``vbp_term``). P2 ties it to avdd and its termination port to avss, so that branch
       carries no current, and P0 and P2 stay the same cell.
     - ``offset``; ``tests/test_netlist_units.py`` (balance counts)
   * - DR19
     - serious
     - The NMOS output switch had 1.0 V of gate drive at avdd 3.0 V with iout at 2.0 V. A held
       +4 uA fell to 2.81 uA (-30 %) at 2.0 V, typical process, 27 C.
     - A PMOS on phi1eb now conducts beside the NMOS. phi1eb is low only inside phi1.
     - ``compliance`` project row at typical, slow_cold and slow_hot

The review also noted that the two cells of a delay carry unequal gate loads (83 against 106
units on C0, 83 against 235 on C2), so their pedestals cancel only in part. That case is DR26
below.

Review of the first whole-filter circuit
----------------------------------------

The landed circuit was reviewed by reading its netlists, benches and measurement code, with two
short DC runs of single blocks and a set of short whole-macro transients at typical for the
simulation cost. Each finding below has a fix in the circuit or the benches and a test or run
that covers it.

The figures in the table come from these runs on this machine. The offset terms come from
``make offset-budget``, and the node sigmas, DAC, clock, compliance and hold figures from the
clean-clone CI run quoted in the README. The old cell's hold figures (78 uV, 13.8 nA) come from
a one-cell version of the ``hold`` deck, run by hand on the memory cell of revision
3ad4331. The delay pedestals come from the ``delay`` bench at slow_hot, before the gate-load
balance on revision 3ad4331 and after it on revision 3ac466b (with fast_cold). The former
DAC's 0.51 LSB comes from five samples of the ``dac`` bench at typical on revision 3ad4331.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR20
     - serious
     - Untrimmed offset of about 730 nA sigma as netlisted, 590 nA of it from the kit's W draw,
       which falls once on a whole m-array of 0.4 um units, and about 425 nA drawn unit by unit.
       The current error of a copy is gm/Id times sigma Vt, so gm/Id had to fall.
     - Units of 0.3 x 12 um (NMOS, gm/Id 4.0) and 0.4 x 7.5 um (PMOS, gm/Id 3.3), a group of N
       units netlisted as one device of N fingers, the bias generator's diodes lengthened to keep
       the margins. The sigma by term is in the table below. The threshold terms are about 243 nA,
       so the 4 sigma drift stays over its budget (DR15, ``drift_4sigma`` pending with its figure).
     - ``offset`` and ``trim`` rows at every corner; ``copies`` bench (30 samples, node sigmas);
       ``make offset-budget``; ``make drift``
   * - DR21
     - serious
     - The DAC rows ran without mismatch. Five samples of the former DAC at typical gave a DNL of
       up to 0.51 LSB, four of them over 0.3 LSB.
     - Units of 1 x 40 um at gm/Id near 13 (about 2.6 nA, 0.08 LSB, of sigma at the mid-scale
       carry by hand), single long devices, and five samples on every DAC row.
     - ``dac`` rows at four corners and at -40 C and 85 C, five samples each, and ``dac_settle``
   * - DR22
     - serious
     - P2's cascodes were sized for the termination branch that was switched off: 7.43 um for
       13 units, which moved the C2 damping copy's drain and the damping ratio.
     - P2 is its own cell, ``adaptor_parallel_matched``, with no termination branch and every
       cascode sized for the units it carries. It also has ten devices fewer.
     - ``tests/test_netlist_units.py`` (width per unit on every cascode at every level);
       ``adaptors`` row
   * - DR23
     - serious
     - CI needed about 26,000 CPU-s, and every ``trim`` run passed signoff's 30-minute limit on a
       shared machine.
     - Settled values extrapolated from cycles 3 to 26 (3 to 32 until revision 3a3a4aa) with the
       filter's modes checked, and the
       start transient's continuation subtracted in later windows; a start state that holds (clock
       high at the operating point, gmin stepping); the planted circuit fault aimed at the
       ``adaptors`` bench; 14 devices fewer in the DAC and the clock generator, 10 in P2. A 50 ns
       largest step was tried and dropped, because it stopped runs with "Timestep too small".
     - ``make settle-proof`` (worst 0.97 nA against cycles 92 to 99 at four corners from cycle
       26, on the working tree of revision 3a3a4aa; 0.30 nA from cycle 32 on revision a5469d5);
       ``tests/test_settle.py``; the clean-clone CI run of revision 7e1e268, 8,236 CPU-s and
       1,247 s on eight cores (7,016 and 7,356 CPU-s in two earlier runs), longest run about 8
       minutes
   * - DR24
     - serious
     - The power-up bench passed any output that went constant, such as a lock-up at -20.2 uA.
     - The settled output must lie within the untrimmed offset limit, and a 2 uA step applied after
       settling must reach the output within 10 % of the realised graph's response.
     - ``startup_settled`` and ``startup_step`` rows; ``tests/test_settle.py`` (a stuck record
       reads -100 %)
   * - DR25
     - minor
     - The output compliance row missed (17.8 to 20.1 nA against 16 nA), and only 6.3 nA of it
       was traced.
     - Traced to the hold cell that drives ``iout``. With the old cell, 1 V on its io moved the
       held gate by 78 uV through the sampling switch's overlap (9.4 nA at gm 120 uS) and its
       conductance gave 4.4 nA more, 13.8 nA for the cell at typical. The DAC gives under 1 nA at
       code 0. The redesigned cell, at lower gm and on a larger gate, moves 36 to 42 uV and
       5.8 to 6.8 nA over the four corners.
     - ``hold`` project row (at most 8 nA); ``compliance`` row
   * - DR26
     - minor
     - The two cells of a delay carry unequal gate loads, so their pedestals cancel only in part:
       -16.9 nA a delay at slow_hot with the C2 loads on one gate.
     - Each sampling gate carries dummy copies in saturation up to its holding gate's load. The
       ``delay`` bench now loads both gates as the C2 delay does and reads 2.1 nA at slow_hot and
       8.4 nA at fast_cold.
     - ``delay`` bench (``delay_gain`` row, pedestal printed)
   * - DR27
     - minor
     - Non-overlap of 5.34 ns at fast_cold against 5 ns, early lead of 4.89 ns at slow_hot
       against 5 ns.
     - One NAND a phase, with the phase-start delay on the shifter input and the lead delay
       re-sized: non-overlap 6.50 to 14.12 ns, early lead 2.31 to 4.33 ns at the four corners.
     - ``clock`` rows; the crossed corners, run once outside CI

Review of the model and the trim register
-----------------------------------------

The model, the trim register, its flow and the register's place in the top level were reviewed
by reading the code and the decks, and by single-corner runs of the ``step``, ``model``,
``trim_cases`` and ``idle`` benches at typical. Each finding has a fix or a stated reason and a
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR28
     - serious
     - The register first ran through ``d_cosim`` with Icarus. After the operating point and
       reset that every whole-macro deck makes, and in the trim bench's second circuit, the
       co-simulator came back with no ports, so the DAC code would have stayed at its reset value
       whatever the tester wrote.
     - A Verilator model of the synthesised netlist, with each kit cell written as its Liberty
       function, survives a reset and a new circuit. A Verilator build of the kit's cell models
       never loaded a code and was dropped.
     - ``trim`` and ``trim_cases`` rows; ``tests/test_trim.py`` (the trim bench on a stand-in
       macro with the real register finds its codes, and fails with the register reversed)
   * - DR29
     - serious
     - With the register's bridges in the macro, ngspice cut trtol from 7 to 1 for the whole
       circuit. The whole-macro step at typical took 744 s (``signoff sim`` of the step bench),
       which would have pushed CI past its budget.
     - ``set xtrtol=7`` in the configuration's start-up lines keeps the time-step control that
       every figure was made with. The same step took 409 s in the clean-clone CI of revision
       e2661e3.
     - CI time in the README; run logs read "Override trtol to 7"
   * - DR30
     - minor
     - The model's block decks copy the delay and the output hold with meters inserted, so a
       change to ``spice/delay.spice`` or to the hold would leave the model's parameters stale.
     - Kept, because a held current can only be read through a meter in series with its cell.
       A test compares the copied devices with the SPICE levels.
     - ``tests/test_blocks.py``
   * - DR31
     - minor
     - The in-band noise estimate (about 35 nA rms) misses the 20 nA stretch row, and the
       dynamic range (about 38 dB) the 45 dB one. The C0 and C2 cells set it, because their
       errors reach ``iout`` with a gain of 5.9.
     - Not fixed. More gate capacitance on the memory cells would cut it, and phi1's settling
       bounds that. The estimate now counts the copies and the bias generator too (DR39).
     - ``model`` bench, ``noise`` and ``dynamic_range`` stretch rows
   * - DR32
     - note
     - A memory-cell cascode drawn short, the first candidate for the model's planted fault,
       left THD unchanged (-93.2 dBc at slow_cold), so THD does not guard the cascodes.
     - The planted fault is the bias generator's vcn diode drawn ten times short, which takes
       about 8.5 % of gain from every delay and raises THD to about -42 dBc. A short cascode shows
       as delay gain error instead (1 um cascodes gave -0.32 %, see the design failures), which
       the ``delay_gain`` row bounds to 0.1 %.
     - ``tests/faults/bias_vcn_diode_short.patch``, caught by ``thd``
   * - DR33
     - serious
     - With the register in the macro, the start transients of the step runs at slow_cold and
       fast_cold and of one trim sample moved by only 20 to 60 nA, and the free fit of their
       modes failed (a growing mode, a real pole 1.4 times its allowance off), so the first CI
       run gave those rows no value. The power-up record at slow_cold, still swinging by 5.9 uA
       at cycle 25, missed its pole allowance by 10 %.
     - A record that moves by less than 100 nA falls back to the filter's own poles when its
       free modes fail, and must still fit within 1 nA rms (0.05 and 0.09 nA on the two
       records). The power-up fit starts at cycle 27; windows from 26 to 28 fit every corner.
     - ``tests/test_settle.py`` with both records and the power-up record as test cases, and a
       small record with a wrong pole that must still fail; the clean-clone CI run of revision
       9434d11, which gave every row a value (8,715 CPU-s, 1,469 s on eight cores)
   * - DR34
     - serious
     - In the stand-in trim tests, the co-simulated register missed the first rise of one bit in
       some pytest orders, which would leave a wrong code on the DAC with no error.
     - Each trim run strobes every register bit high and then low, then writes its code, before
       the fit window. The bench reads the register's own outputs back after every write, writes
       a missed bit at its other level and then again (three writes at most), and fails if the
       register still differs. The cause inside the co-simulation is not known. The last write
       lands on the edge of cycle 3, so the trim runs fit their start records from cycle 4.
     - ``tests/test_trim.py`` in the full test run; the trim logs report every repeated write;
       ``tests/test_settle.py`` with the -40 C record that a fit from cycle 3 lost
   * - DR35
     - serious
     - Free modes that grew or lay 1.2 to 1.4 times their allowance off cost the step and trim
       rows their values in clean-clone CI runs, though the filter's own poles fitted each of
       those records within 0.1 nA rms; and CI ran 9,812 CPU-s, within 2 % of its budget.
     - A record whose free modes miss by up to three times the allowance, or find one that does
       not decay, is fitted on the filter's poles if those follow it within 1 nA rms; a mode
       further off still fails. The fit window ends at cycle 26 instead of 32, which takes six
       cycles off every whole-macro run but the power-up run.
     - ``tests/test_settle.py`` (a 376 nA record with a non-decaying free mode, a large record
       with a wrong real mode that must still fail); ``make settle-proof`` on the working tree
       of revision 3a3a4aa (worst 0.97 nA against cycles 92 to 99); the clean-clone CI run of
       revision e525f85, which gave every row a value (8,829 CPU-s, 1,467 s on eight cores)
   * - DR36
     - serious
     - The CI run of revision 1fe9f19 failed its spec section, though two clean-clone runs of
       the same circuits passed here. Magic writes P0's coupling capacitors in an order that
       changes from one extraction to the next, and with only that order changed one step deck
       at typical moved by up to 0.15 nA a sample and from 46.31 to 46.48 dB at 200 kHz. No CI
       run was sure to simulate the netlist of the run before it.
     - The finger merge writes the capacitors in sorted order, so one GDS gives one netlist and
       a CI run repeats the run made here. Each bench logs how near its fits' free modes came
       to their allowance.
     - two extractions of one GDS merged to identical files; ``tests/test_settle.py`` (the log
       text of a free fit, a fallback and a flat record); the clean-clone CI runs of revisions
       607d9fb and d418b53 (``SIGNOFF PASS``; the typical step read 46.478 dB at 200 kHz, as
       the hand run of the sorted netlist did)
   * - DR37
     - serious
     - PMOS units of 0.8 x 15 um (the same W/L at four times the area) cut the threshold terms
       from 243 to 217 nA and met the drift row at 143.0 nA, but the 10 uA reference then
       charged four times the gate area on vbp. The bias lines settled near cycle 25 instead of
       10, the power-up fits failed at three corners, and two runs stopped with "Timestep too
       small" (the block transfer deck at fast_cold, a power-up run at slow_cold).
     - Reverted. A power-up fit from cycle 34 was tried and still failed at fast_cold. A third
       attempt needs a vbp driver as fast as before for four times the
       gate area, with its stability, start-up and offset shown.
     - ``make drift`` and the clean-clone CI run of revision 951ff2b; Design failures, "Bias
       lines slowed by larger PMOS units"
   * - DR45
     - serious
     - CI was budgeted in CPU seconds, which move twofold between machines of one kind. A
       clean-clone ``.ci/run`` of revision 9fae3f7 took 8,714 CPU-s on one machine, and 18,895
       CPU-s and 3,322 s on another eight-core machine of this kind (2.0 GHz), where a
       whole-macro cycle cost 6.1 to 6.9 s against 2.7 to 3.4 s. Its 2,420 whole-macro cycles need
       about 160 minutes on two such cores, against CI's 120.
     - The budget is a count of at most 1,500 whole-macro cycles a CI run with the planted
       faults, which ``.ci/run`` adds up from what every run prints, with ngspice's timepoints and
       Newton iterations a cycle beside it. The start records are fitted on the filter's poles to
       cycle 11 instead of freely to cycle 26, trim readings average two cycles, and each slow
       corner reads its trimmed part at its own end. Left open: that run took 15,097 CPU-s and
       a rerun of the same circuits 14,100, a quarter of them outside the cycles, so a two-core
       machine of this kind still needs about 118 to 126 minutes.
     - ``.ci/run``'s count (``python/ganlet/cost.py``, ``tests/test_cost.py``); the clean-clone
       CI run of revision 912a425 (1,472 cycles, 724 timepoints and 2,167 iterations a cycle,
       2,426 s and 15,097 CPU-s on eight cores); ``make settle-proof`` on revision 912a425
       (worst 1.11 nA); README, "CI cost"
   * - DR39
     - minor
     - The noise estimate left out the bias generator's noise at the held gates, the copies'
       channel noise and flicker noise as the cells sample it, so it was uncertain by about
       20 %.
     - The ``model`` bench counts both cells of every position, every copy with its balance and
       cascodes and the S sum's and input's diodes at their own nodes, the bias lines' noise
       summed with the phases of the pair's two samples over every alias, and flicker noise
       through the sampled transfer. With these the estimate rose from about 35 to 38.2 to 40.2 nA
       rms at the four corners (``make signoff`` of revision da3ccca). The bias lines give 14 to 15 % of the output power,
       because the delay pair cancels their noise only below about a third of the clock, and the
       copies about 7 %.
     - ``model`` bench (``noise_<source>_na`` and ``_pct`` for every source);
       ``tests/test_model.py`` and ``tests/test_blocks.py`` (removing each source lowers the
       estimate by its printed share, known answers of the cancelling transfer, a silent device
       and a garbled spectrum fail)
   * - DR41
     - serious
     - The landed circuit's largest signal was never measured beyond the 4 uA span of its
       transfers, so the range that scaling could win was unknown.
     - The ``model`` bench measures the cells' working range first: static sweeps of a memory
       cell, P0's input diode, S1's sum diode and the output pin at 1.0 V and 2.0 V with the DAC
       at +-31, and the delay and hold transfers run out to 1.25 times the cell's span. The
       search for the largest signal runs up to the first state's span. The landed circuit's
       figures before any scaling are in the table below. The output pin ends the search at
       every corner, and at slow_hot its cascodes lie outside the working range at both ends of
       the 1.0 to 2.0 V compliance with no signal (Design failures, "Output cascodes at the ends
       of the compliance range").
     - ``model`` bench (``span_*_ua``, ``largest_signal_span_ended``); ``tests/test_swing.py``
   * - DR46
     - serious
     - The short fit can't check itself: a slow mode or a wrong pole moves its constant with
       under 1 nA rms of misfit.
     - The ``idle`` bench records the idle macro to cycle 30 at every corner, and the
       ``settle_window`` row holds the window's value within 2 nA of the long record settled as
       the benches settle theirs, with an unchecked free fit read where the modes fail the check.
       The reset now clears the delays and ends in phi2, so every bench starts from rest. The
       planted fault draws the vcn branch PMOS as one unit in place of ten.
     - ``settle_window`` row (0.004 to 0.435 nA, ``make signoff`` of revision da3ccca; the fault 22 to 127 nA); planted fault
       ``tests/faults/vcn_branch_one_unit.patch``; ``tests/test_settle.py``
   * - DR47
     - serious
     - The settle proof was in-sample and narrow: CI's own seeds, the constant only, no
       trim-style record.
     - ``make settle-proof`` records 100 cycles on mismatch samples that no CI run draws (10001,
       10002, 20001, 20002): the offset deck at the four corners, and the trim bench's register
       check with a fixed code of +-6 LSB at the three processes at -40, 27 and 85 C. It compares
       the window's constant and its continuation over cycles 12 to 31 with the record's own
       later cycles, and lists every miss. On revision d3ba073 every offset-style record lay within 0.25 nA on the constant and
       0.52 nA on the continuation, and 7 of the 18 trim-style records missed, all with a
       -6 LSB code: continuation 2.1 to 3.7 nA, constant up to 2.3 nA at 85 C. The trim window is
       not lengthened, because the cycle budget can't hold it, and the miss stands in
       ``signoff/pending`` as ``settle_proof``. The stored -40 C record of sample 16 is
       tested on the shipped windows and stays a listed miss (2.7 and 3.5 nA).
     - ``make settle-proof`` (table in the README); ``tests/test_settle_proof.py``;
       ``tests/test_settle.py``
   * - DR49
     - minor
     - The cost gate counted cycles only, so a dearer cycle passed it.
     - ``.ci/run`` also fails when the timepoints or Newton iterations a cycle rise more than
       5 % over the landed 724 and 2,167. A clock gate in front of the clock generator was caught
       this way in a hand run (Design failures, "Clock gate in front of the clock generator").
     - ``python/ganlet/cost.py``, ``tests/test_cost.py``; 1,483 cycles at 716 timepoints and 2,145 iterations a cycle in ``make signoff`` of revision da3ccca
   * - DR50
     - minor
     - Three checks no longer bit: the step bench's baseline check read samples inside the fit
       window, compliance subtracted a continuation of large weights, and ``--split-ends`` named
       the process by hand.
     - The step comes in cycle 13, so the baseline check reads cycles 12 and 13 outside the
       window. Compliance is read at the end of the step record, whose 3 uA output has settled,
       against a fit of its last 16 cycles. The trim bench derives the split processes from the
       configuration's corners (``--corners``).
     - ``step`` (``compliance`` row); ``tests/test_step.py``, ``tests/test_step_log.py``,
       ``tests/test_trim.py`` (``split_processes``)
   * - DR51
     - minor
     - Start-up held only on a 10 us ramp; trim readings were short and unsettled; compliance and
       clock rows hold only in one cycle and at 0.5 pF.
     - Documents narrowed; trim waits 200 periods, averages 4,096 samples.
     - ``tests/test_model.py``; ``signoff/pending``

Signal range before scaling
---------------------------

The ``model`` bench's spans of the landed circuit, before any scaling of the graph, from ``make
signoff`` of revision da3ccca, in uA. The largest signal is the peak input at which the first state
reaches its span; THD stays under -45 dBc up to it at every corner. The dynamic range is that
signal as rms over the noise estimate.

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 10 10 10 14 12

   * - Corner
     - C0 / L1 / C2
     - Hold
     - Input diode
     - S sum diode
     - Output pin
     - Largest signal
     - Dynamic range
   * - typical
     - 9.51 / 9.51 / 9.51
     - 9.78
     - 9.78
     - 14.82
     - 8.60
     - 8.79
     - 43.9 dB
   * - slow_cold
     - 6.78 / 6.78 / 6.78
     - 6.91
     - 6.91
     - 10.40
     - 5.73
     - 5.85
     - 40.5 dB
   * - slow_hot
     - 6.99 / 6.99 / 6.99
     - 6.89
     - 6.96
     - 10.73
     - 0
     - none
     - none
   * - fast_cold
     - 6.02 / 6.02 / 6.00
     - 6.11
     - 6.11
     - 9.20
     - 5.01
     - 5.09
     - 39.1 dB

The output pin ends the search at every corner and the input diode would end it next. The memory
transistor leaves saturation first in the delays and the hold as the cell's current rises, and at
slow_hot the NMOS cascodes as it falls.

Offset sigma by term
--------------------

``make offset-budget`` prints the output offset sigma of every copy group and of every cell
that feeds copies, from the kit's mismatch coefficients (7 mV um and 0.5 % um for the HV NMOS,
4.5 mV um and 0.4 % um for the HV PMOS, 3 nm of W and L a device), the gm/Id of the units from
an operating point at typical, and each node's DC gain to the output from the realised graph.
A copy group counts its NMOS units and the PMOS units that balance them. The first rows below are
the groups that matter, at typical.

.. list-table::
   :header-rows: 1
   :widths: 30 8 10 12 12

   * - Term (node)
     - Units
     - DC gain to ``iout``
     - Threshold sigma (nA)
     - Other sigma (nA)
   * - P0 input copy, P0 damping copy, S1 copy (u0), each
     - 13
     - -4.97
     - 88.0
     - 26.7
   * - P2 damping copy, S1 copy (u2), each
     - 13
     - +4.95
     - 87.7
     - 26.6
   * - P0 x0 copy, P2 x2 copy (u1), each
     - 24
     - -2.69
     - 64.8
     - 18.5
   * - S1 copy (u1) and P0 input copy (u1)
     - 4 and 2
     - -2.69
     - 26.4 and 18.7
     - 11.1 and 10.4
   * - load copy (y)
     - 129
     - 1.00
     - 55.8
     - 21.1
   * - S1 copy (y)
     - 11
     - 1.00
     - 16.3
     - 5.1
   * - cells that feed copies (term diode, C0 and C2 cells), each
     - 70
     - 0.92 to 1.00
     - 38 to 41
     - 12 to 13
   * - copies into S, S diode, L1 holding cell
     - 
     - 0
     - 0
     - 0
   * - total
     - 
     - 
     - 243
     - 75 (187 with every unit drawing its own W)

The total is 254 nA with the kit's draw on each group and 306 nA with every unit drawing its own
W, as a drawn array does. The node errors were checked against the ``copies`` bench, which
holds every cell at zero signal and reads the error current into each node over 30 mismatch
samples at typical. In the whole ``signoff run`` of this revision it read 30.9 nA at u0 (34.6 nA by hand), 39.6 nA at u1 (43.3), 39.9 nA at u2 (28.1) and 106 nA at y (101). Thirty samples leave about 13 % of uncertainty on each sigma.
