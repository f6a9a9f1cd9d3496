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
     - 90 cycles of settling before every measurement, and f3dB is taken 3 dB below the measured
       DC gain. The measurement refuses a baseline that still moves.
     - ``tests/test_step.py`` (decaying baseline); ``step``
   * - DR6
     - serious
     - Offset and trim readings after 60 cycles still carried 79 to 204 nA of start-up transient.
     - Readings after 90 cycles; trim codes change inside one running 27 C transient; one run
       each at -40 C and 85 C.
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
     - ``model`` noise and dynamic_range (stretch rows; the model is not built yet)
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
       at 4 sigma), or the DAC reference must follow gm over temperature. The case stands in
       ``signoff/pending`` until the corners and mismatch are closed.
     - pending: ``drift_4sigma``
   * - DR16
     - serious
     - No planned run has the trim register driving the DAC. A register wired to the DAC in
       reverse bit order passes its own bench and the DAC bench, while trim fails on silicon.
     - Not built yet. Once the register exists, the ``trim`` bench must run through ``rst_n``,
       ``trim_we`` and ``trim_code`` with the synthesised register driving the DAC's level
       shifters in the ``ganlet`` top level.
     - pending: ``trim_register``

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
units on C0, 83 against 235 on C2), so their pedestals cancel only in part. This is not
quantified yet; the ``delay`` bench checks a single loading.
