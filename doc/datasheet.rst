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
     - trim register reset, active low, asynchronous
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
     - the results below use 1.5 V behind 1 kOhm with 2 pF at the pin

Normal operation
----------------

The macro samples its input and updates the filter once per clock period. While ``clk`` is high
(phase 1), the delays' holding cells drive the adaptors, the corrections settle and the sampling
cells take the new values. While ``clk`` is low (phase 2), the holding cells copy them. The
output hold samples the output wave at the end of phase 1 and drives ``iout`` through the next
phase 1, so ``iout`` lags the filter by one clock period. Sample ``iout`` late in the high phase
of ``clk``; the results below were read 100 ns before ``clk`` falls. Between the phases
``iout`` is not driven by the hold, and the ADC must not sample it there.

The DC gain is 1 from ``iin`` to ``iout`` with the same sign (current into ``iin`` comes out of
``iout``). The trim DAC's current adds at ``iout`` and acts at once, outside the filter.

After the supplies reach 90 %, the output settles within the start-up figure of the results.
Hold ``rst_n`` low while the supplies ramp, so that the register and the DAC start at code 0.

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
the next rising edge of ``clk``, and lower ``trim_we`` afterwards. The inputs must be stable
200 ns before that edge. The register loads on the edge, and the DAC output follows within the
high phase. ``rst_n`` low clears the code at once. The register is volatile: it loses the code
when dvdd is removed or ``rst_n`` is asserted, so the system must write the code stored at
production test after every power-up.

Production trim
---------------

Trim each part at 27 C with the clock running and ``iin`` open:

1. Power up with ``rst_n`` low, then release it. The code is 0.
2. Let the output settle (see start-up in the results), then read ``iout`` as the mean of at
   least four samples, each taken late in the high phase of ``clk``. This is the offset.
3. Compute the code that cancels it: the offset in LSBs of 32 nA, rounded, with the sign bit
   set for a positive offset (current out of ``iout``), and at most 31.
4. Write that code, wait one clock period, and read ``iout`` again.
5. Step the code by one in the direction that reduces the residual, and read again, for as long
   as the residual falls (eight steps at most). Keep the code with the smallest residual.
6. Store that code in the system's non-volatile memory, to be written at every power-up.

The ``trim`` bench plays exactly this sequence through ``rst_n``, ``trim_we`` and
``trim_code`` against the transistor-level macro with its synthesised register, and reads the
trimmed part at -40 C and 85 C.

Results
-------

RESULTS_PLACEHOLDER
