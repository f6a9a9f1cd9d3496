Ganlet datasheet
================

Ganlet is a switched-current wave filter for the photodiode channel of an optical sensor. It
takes the photodiode current at ``iin``, filters it with a third-order 0.5 dB Chebyshev lowpass
whose -3 dB point is 50 kHz, and hands the result as a current to a current-input ADC at
``iout``. It is clocked at 1 MHz and built from sg13_hv MOS devices on IHP SG13G2. A 6-bit
sign-magnitude trim DAC with a 32 nA LSB, loaded through an on-macro register, cancels the output
offset in production.

Block diagram
-------------

::

   iin ──► P0 ◄── link a ──► S1 ◄── link b ──► P2 ──► output hold ──┬──► iout
           │ ▲                │ ▲                │ ▲    (two cells)  │
           ▼ │                ▼ │                ▼ │                 │
         delay C0          delay L1          delay C2            trim DAC ◄── trim register ◄── rst_n, trim_we, trim_code[5:0]

   clk  ──► clock generator (level shift, non-overlapping phases) ──► every switch, and the trim register
   iref ──► bias generator (wide-swing cascode) ──► cascode biases, DAC reference

The filter is a wave flow graph of a doubly terminated LC ladder. Each delay is a pair of
second-generation memory cells, and the adaptors supply correction currents as ratioed copies of
unit transistors. The output hold presents each output sample for a whole clock period. The trim
register sits in the 1.2 V logic domain and drives the DAC's level shifters.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Description
   * - ``avdd``
     - supply
     - analog supply, 3.0 to 3.6 V
   * - ``avss``
     - ground
     - analog and logic ground
   * - ``dvdd``
     - supply
     - logic supply, 1.08 to 1.32 V, for the clock input and the trim register
   * - ``iin``
     - input
     - photodiode current, positive into the pin, full scale ±4 uA; the pin sits near 1.1 V
   * - ``iout``
     - output
     - filtered current, positive out of the pin, valid while ``clk`` is high
   * - ``iref``
     - input
     - bias current, 10 uA sunk from the pin
   * - ``clk``
     - input
     - 1 MHz clock, dvdd levels, 50 % duty cycle
   * - ``rst_n``
     - input
     - reset, active low, asynchronous: clears the trim register and the filter's states, and
       holds the clock generator in phase 1
   * - ``trim_we``
     - input
     - trim register write enable, sampled on the rising edge of ``clk``
   * - ``trim_code[5:0]``
     - input
     - trim code, sign-magnitude; ``trim_code[5]`` set subtracts current from ``iout``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - avdd
     - 3.0 to 3.6 V
     -
   * - dvdd
     - 1.08 to 1.32 V
     -
   * - Junction temperature
     - -40 to 85 C
     -
   * - Clock frequency
     - 1 MHz
     - the cutoff scales with the clock
   * - Bias current at ``iref``
     - 10 uA
     - sunk from the pin
   * - Input current
     - ±4 uA
     - source of 2 pF and 100 MOhm or more
   * - ``iout`` voltage (compliance)
     - 1.0 to 2.0 V
     - the results below use 1.5 V behind 1 kOhm with 2 pF at the pin; the settled output moves
       with this voltage (see the ``iout`` change in the results)

Normal operation
----------------

The macro samples its input and updates the filter once per clock period. While ``clk`` is high
(phase 1), the delays' holding cells drive the adaptors, the corrections settle and the sampling
cells take the new values. While ``clk`` is low (phase 2), the holding cells copy them. The
output hold samples the output wave at the end of phase 1 and drives ``iout`` through the next
phase 1, so ``iout`` lags the filter by one clock period. Sample ``iout`` late in the high phase
of ``clk``. The results below were read 100 ns before ``clk`` falls. While ``clk`` is low the
hold does not drive ``iout``, so the ADC must not sample it then.

The DC gain is 1 from ``iin`` to ``iout`` with the same sign (current into ``iin`` comes out of
``iout``). The trim DAC's current adds at ``iout`` and acts at once, outside the filter.

Hold ``rst_n`` low while the supplies ramp and for at least 3 us after they reach their final
value, so that the bias generator has settled. This hold and the start-up figure of the results
hold for supplies that ramp over 10 us, as the ``powerup`` bench ramps them: the bias lines
settle mostly during that ramp. With a 1 us ramp the bias is still settling 3 us after the
supplies are up, and the output is not within 100 nA by 5.4 us. No project bench ramps the
supplies faster than 10 us, so no hold is given for a faster ramp. While ``rst_n`` is low the
register and the DAC sit at code 0, the clock generator stays in phase 1, and every delay is
held at zero. The filter starts from rest when ``rst_n`` rises. A reset released earlier still
clears the register, but the filter then starts from whatever the still-moving bias leaves in
the delays, and takes longer to settle.

Trim register
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Register
     - Bits
     - Reset
     - Function
   * - ``code``
     - 6
     - 0
     - DAC code: bits 4 to 0 give the magnitude in LSBs of 32 nA, bit 5 set subtracts it from
       ``iout``

To write a code, set ``trim_code`` and raise ``trim_we`` while ``clk`` is low, keep both through
the next rising edge of ``clk``, and lower ``trim_we`` afterwards. The inputs must be stable 200
ns before that edge. The register loads on the edge. The trim bench writes every code this way
and reads ``iout`` from 400 ns after that edge. ``rst_n`` low clears the code at once. The
register is volatile: it loses the code when dvdd is removed or ``rst_n`` is asserted, so the
system must write the code stored at production test after every power-up.

Production trim
---------------

Trim each part at 27 C with the clock running, ``iin`` open, and ``iout`` held at the voltage at
which the system's ADC will hold it, because the trimmed offset moves with that voltage. Every
reading below is the mean of at least 4,096 consecutive samples of ``iout`` (4.1 ms), each taken
late in the high phase of ``clk``.

1. Power up with ``rst_n`` low, then release it. The code is 0.
2. Wait at least 200 clock periods after ``rst_n`` rises, then read ``iout``. This is the offset.
3. Compute the code that cancels it: the offset in LSBs of 32 nA, rounded, with the sign bit
   set for a positive offset (current out of ``iout``), and at most 31.
4. Write that code, wait one clock period, and read ``iout`` again.
5. Step the code by one in the direction that reduces the residual, and read again, for as long
   as the residual falls (eight steps at most). Keep the code with the smallest residual.
6. Store that code in the system's non-volatile memory, to be written at every power-up.

The wait of step 2: the filter starts from rest when ``rst_n`` rises, and decays on its slowest
poles, of magnitude 0.920 in the realised graph. For an offset of 0.99 uA, the edge of the
untrimmed row, the model puts ``iout`` within 1 nA of its settled value from 84 cycles after
the release, whichever update node the error enters, and within 0.1 pA from 196 cycles
(``ganlet.model.start_cycles`` on the built ratios). 200 periods therefore leave more than twice
the time to 1 nA, and room for errors at several nodes that partly cancel in the offset but
not in its transient. The long records of ``make settle-proof`` on revision d3ba073 decay on
those poles: on every 100-cycle offset record of its held-out parts, the value fitted on the
poles over cycles 3 to 11 lies within 0.25 nA of the mean of cycles 92 to 99.

The length of a reading was computed with the model and not simulated: the transient simulator
is noiseless, so the trim bench can't show noise. The model estimates at most 40.2 nA rms of
in-band output noise (the results below). The filter's 50 kHz lowpass shapes that noise, so
neighbouring samples are correlated and a short mean removes little of it. For white noise at
any of the model's noise positions, the rms of the mean of N consecutive samples is at most 1.58
(N = 4), 0.40 (N = 64), 0.10 (N = 1,024) and 0.052 (N = 4,096) times its in-band rms
(``ganlet.model.mean_noise_ratio`` on the built ratios). Taking the whole estimate at the worst
position's ratio, the bias lines' 14 to 15 % too, which the model carries as sampled continuous
noise and not as white noise at one position, a reading of 4,096 samples carries at most 2.1 nA rms, a fifteenth of the
32 nA LSB, where a mean of four could carry up to 64 nA. The model integrates flicker noise from
1 kHz up, so flicker below 1 kHz is not in this count; a reading of 4.1 ms does not average out
its part below about 120 Hz.

The ``trim`` bench plays this sequence through ``rst_n``, ``trim_we`` and ``trim_code`` against
the transistor-level macro with its synthesised register, and reads the trimmed part at -40 C
and 85 C. The two slow corners trim the same part at 27 C, so each reads its own end. Before it
measures, it writes every register bit high and then low in the first two clock periods and
code 0 in the third, and after every write it reads the register's outputs back. In place of the
wait of step 2 it extrapolates the settled output from cycles 4 to 11 with the filter's poles,
takes that decay off every later reading, and reads each code as the mean of two noiseless
cycles, with ``iout`` held at 1.5 V.

Results
-------

The figures below come from ``make signoff`` on revision da3ccca (``signoff run`` on every
configuration, as CI runs it), whose circuits and benches are those of this release. Both
configurations ended ``SIGNOFF PASS``. Every transistor figure was simulated with adaptor P0 from its Magic extraction
and every other block as its schematic with estimated wire loads, with the synthesised trim
register in the run. The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C),
slow_hot (ss, 3.0 V, 85 C) and fast_cold (ff, 3.6 V, -40 C), with dvdd at 1.2, 1.08, 1.08 and
1.32 V. Where a row has mismatch samples, every fixed-seed sample is in the range.

.. list-table::
   :header-rows: 1
   :widths: 34 16 20 14 16

   * - Parameter
     - Limit
     - Result
     - Source
     - Bench
   * - -3 dB frequency
     - 48 to 52 kHz
     - 50.18 to 50.22 kHz
     - transistors
     - ``step``
   * - DC gain
     - -0.3 to 0.3 dB
     - -0.038 to -0.009 dB
     - transistors
     - ``step``
   * - Attenuation at 200 kHz
     - at least 35 dB
     - 45.89 to 46.37 dB
     - transistors
     - ``step``
   * - Output offset before trim, 5 samples a corner
     - within ±0.99 uA
     - -0.441 to +0.338 uA
     - transistors
     - ``offset``
   * - Output offset after trim at 27 C, 2 samples a corner
     - at most 25 nA
     - 3.4 to 18.0 nA
     - transistors
     - ``trim``
   * - Output offset after the 27 C trim, at -40 C and 85 C
     - at most 150 nA
     - 20.1 to 49.7 nA
     - transistors
     - ``trim``
   * - Offset after trim with ±0.5 and ±0.95 uA injected, typical
     - at most 25 nA
     - 1.6 to 12.7 nA
     - transistors
     - ``trim_cases``
   * - THD at 2 uA peak, 10 kHz
     - at most -45 dBc
     - -90.2 to -85.0 dBc
     - model
     - ``model``
   * - Supply current from avdd, typical, input idle
     - at most 900 uA
     - 509.7 uA
     - transistors
     - ``idle``
   * - Model against transistors on f3dB
     - at most 2 %
     - 0.22 to 0.28 %
     - model and transistors
     - ``step``
   * - In-band output noise (estimate, stretch)
     - at most 20 nA rms
     - 38.2 to 40.2 nA rms, not met
     - model
     - ``model``
   * - Dynamic range (stretch)
     - at least 45 dB
     - 39.1 to 43.9 dB, not met; none at slow_hot
     - model
     - ``model``
   * - Smallest loop phase margin
     - at least 45 deg
     - 77.2 deg
     - transistors
     - ``loops``
   * - Start-up, supplies ramped over 10 us, from 90 % to within 100 nA
     - at most 100 us
     - 5.4 us
     - transistors
     - ``powerup``
   * - ``iout`` change at 3 uA in the first cycle at 1.0 V and the next at 2.0 V
     - at most 16 nA
     - 6.8 to 7.5 nA
     - transistors
     - ``step``
   * - Trim DAC DNL, 5 samples at typical process, 27 C, -40 C and 85 C
     - at most 0.3 LSB
     - at most 0.18 LSB
     - transistors
     - ``dac``
   * - Trim DAC LSB against 32 nA, same samples
     - within 5 %
     - at most 2.1 %
     - transistors
     - ``dac``
   * - Trim register and DAC written through their pins, codes 0 to ±8, every corner
     - at most 0.5 LSB
     - at most 0.11 LSB
     - transistors and RTL
     - ``register``
   * - Trim register testbench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     - RTL in Icarus
     - ``logic``
   * - Trim register route violations, worst setup and hold slack with 5 % derate
     - 0, at least 0 ns, at least 0 ns
     - 0, 198.3 ns, 0.20 ns
     - OpenROAD, slow and fast corners
     - ``flow``

Main figures at each corner:

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 14 14

   * - Corner
     - f3dB (kHz)
     - Model f3dB (kHz)
     - DC gain (dB)
     - 200 kHz (dB)
     - THD, 2 / 4 uA (dBc)
     - Offset before trim (uA)
     - After trim, 27 C / ends (nA)
   * - typical
     - 50.20
     - 50.08
     - -0.019
     - 46.37
     - -85.1 / -78.8
     - -0.366 to +0.301
     - 18.0 / 47.1
   * - slow_cold
     - 50.21
     - 50.09
     - -0.009
     - 46.21
     - -90.2 / -84.1
     - -0.402 to +0.333
     - 14.3 / 47.3
   * - slow_hot
     - 50.18
     - 50.07
     - -0.038
     - 46.19
     - -85.0 / -78.4
     - -0.313 to +0.267
     - 14.3 / 25.1
   * - fast_cold
     - 50.22
     - 50.08
     - -0.018
     - 45.89
     - -86.7 / -80.6
     - -0.441 to +0.338
     - 10.4 / 49.7

The trim bench trims at 27 C whatever the corner's own temperature, so the two slow corners give
the same 27 C figures, and slow_cold reads its part at -40 C and slow_hot at 85 C. The model's figures use parameters from block
runs at the same corner: the copy ratios of every adaptor (P0 extracted), and the transfer of each
delay with its filter loads and of the output hold. Its f3dB sits 0.22 to 0.28 % below the
transistors'. The mismatch samples are other parts than in earlier releases, because the
devices added for the state clear move every device's mismatch draw.

Curves
------

The plots are made by ``make datasheet-plots`` from the runs of the same CI run, and the layout
picture by ``make layout-plot``.

.. figure:: plots/step_corners.png

   Sampled step response of ``iout`` to a 3 uA step at ``iin``, every corner, with the ideal
   realised graph.

.. figure:: plots/frequency_corners.png

   Magnitude response from the 128-cycle step records. Above about 300 kHz the curves turn ragged
   below -55 dB because each record is 128 cycles long.

.. figure:: plots/offset_spread.png

   Untrimmed output offset of every mismatch sample at every corner.

.. figure:: plots/dac_transfer.png

   Trim DAC output against the signed code at typical, five mismatch samples, with the DNL of
   each step.

.. figure:: plots/thd_amplitude.png

   THD of the model at 10 kHz against the input amplitude, every corner.

.. figure:: plots/adaptor_layout.png

   Layout of adaptor P0 (165 x 321 um): common-centroid NMOS and PMOS unit arrays with dummy
   rings.

Limits not met
--------------

- In-band noise is estimated at 38.2 to 40.2 nA rms against the 20 nA stretch row. The estimate
  counts both cells of every position, the copies with their balances and cascodes, the S sum's
  and input's diodes, the bias generator's noise as the two cells of a delay sample it and flicker
  noise as the cells sample it. It is not a periodic noise analysis. The cells give 77 to 79 % of
  the output power, the bias lines 14 to 15 %, the copies 7 %, the diodes under 1 % and flicker
  noise 0.2 %.
- The dynamic range reads 43.9 dB at typical, 40.5 dB at slow_cold and 39.1 dB at fast_cold
  against the 45 dB stretch row. The largest signal is set by the output pin's working range
  (8.79, 5.85 and 5.09 uA peak), not by THD. At slow_hot the output cell's cascodes lie outside
  their working range at both ends of the 1.0 to 2.0 V compliance with no signal, so there is no
  largest signal and no dynamic range at that corner. The ``compliance`` row still holds there.
- The ``iout`` change of the results is read in the first cycle after the pin moves: the ``step``
  bench holds the pin at 1.0 V for one cycle and at 2.0 V for the next. The pin voltage also
  moves the bias lines that every cascode shares, and the filter carries that change to the
  output over tens of cycles, so with the pin held at 1.0 V and at 2.0 V until the output
  settles, the change exceeds the 16 nA limit. No project bench measures the settled change.
  Hold ``iout`` at one voltage, the same during the trim as in the system.
- The copies' error sigmas at the update nodes (30 samples at typical) exceed the plan's node
  budgets: 30.9 nA (u0, budget 14 nA), 39.6 nA (u1, 25 nA), 39.9 nA (u2, 14 nA) and 106 nA (y,
  40 nA). These are stretch rows. The untrimmed offset still lies well within its ±0.99 uA row.
- The offset drift after trim is budgeted at 4 sigma. ``make drift`` (30 samples at typical, on
  revision d418b53, before the state clear) gives a residual of 154.8 nA at -40 C for a 4 sigma
  part, against 150 nA. This is a budget of the design, not a row of the specification, and it
  stays open in ``signoff/pending``. Every sample that the sign-off runs reads 49.7 nA or less at
  the ends.
- The settled values of the trim readings are extrapolated from cycles 4 to 11. On held-out
  mismatch samples (``make settle-proof``), records with a -6 LSB code read their continuation
  over cycles 12 to 31 up to 3.7 nA off, beyond the proof's 2 nA, so a trim reading can be off by
  that much. The offset-style records that the other benches fit lie within 0.52 nA.
