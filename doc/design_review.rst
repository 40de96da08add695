Design review
=============

The plan was reviewed before any circuit was drawn. Each fault below was shown by a worked case; the fix
was taken into the plan, and the last column names the test or run that shows it closed. Rows 10 and 11
come from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With preamp i crossing at t(4i+2), transitions t1 and t63 needed folder crossings at t-2 and t66 that
       did not exist, so codes 1 and 62 followed the folder plateaus and their widths drifted by -0.4 to
       +0.6 LSB between the temperature ends.
     - serious
     - Grid moved by 2 LSB: preamp i at t(4i+4), the dummy at t0 driving folder 3's fifth pair, a 32-unit
       ladder. Every transition lies between two real crossings and the array is symmetric about t32.
     - ``static`` first and last code widths and INL at all three corners
   * - 2
     - The crossed closure with a resistor equal to RA gives preamp 15 and the dummy a neighbour of about -1
       where an unbroken array gives about -0.4, which moved preamp 15's crossing by 0.8 to 2.7 LSB.
     - serious
     - The closing resistor RC is a designed value, RA is at least twice the load, and RC's drift over
       temperature is carried in the INL budget.
     - ``static`` at slow_cold and fast_hot; the model's per-corner linear range (model not built yet)
   * - 3
     - The worst of 63 sample sigmas from 20 draws reads about 1.37 times the true sigma, so a true 3 sigma
       of 0.4 LSB passed all 63 rows only 3 to 40% of the time, and the folder pairs were left out.
     - serious
     - True 3 sigma budget of 0.33 LSB split over array, folder pairs and passives; a 200-draw run is
       to be recorded as a make target.
     - ``static`` t01 .. t63 over 20 seeds at tt; the 200-draw target is not built yet (pending)
   * - 4
     - A fine decode by counting ones reads one code low everywhere, and a testbench reference written from
       the same text agrees with it.
     - serious
     - Decode from the crossing table with anchor states; the testbench reference is a forward model and an
       ideal quantizer.
     - ``encoder`` bench (the Icarus testbench): every code, every single fine-bit error, and coarse
       thresholds shifted by up to 7 LSB; ``ramp``
   * - 5
     - A 0.2 V load drop cannot give a preamp gain of 3 to 4, and at a fixed bias current the cascade's
       shapes drift with temperature, so the ring misplaced its quarter crossings by 0.45 LSB at slow_cold.
     - serious
     - Constant-gm bias on res_high_po, levels derived from the chosen load drop, latch offset sigma of at
       most 4 mV, and a start-up row for the self-biased reference.
     - ``startup`` and ``static`` INL at every corner
   * - 6
     - The sine row's 1 LSB was spent twice, once on static error and again on dynamic spread, because only
       a delay is fitted.
     - serious
     - Per transition: 0.45 LSB static, 0.35 LSB dynamic, 0.2 LSB reserve; ``static`` prints the largest
       absolute transition error.
     - ``sine`` at every corner; ``static`` abs_err_max_lsb
   * - 7
     - Beyond full scale the edge fine bit floats and the fold index reaches 4 or -1; a 2-bit index wrapped,
       so a positive overload read 0.
     - serious
     - Signed fold index of at least 3 bits until the clamp; the ramp runs to 110% of full scale.
     - ``ramp`` over_range_errors; ``encoder`` bench over- and under-range vectors with the edge bit both ways
   * - 8
     - An input common mode 50 mV off the ladder midpoint cut the preamp gain and moved preamp 15's crossing
       by about 0.6 LSB.
     - serious
     - The input common mode must equal the ladder midpoint within 20 mV (a datasheet condition).
     - ``static`` cm_shift_lsb at every corner
   * - 9
     - The whole-converter transient could take 4 to 15 s a clock, so a long ramp could pass CI's time.
     - minor
     - Ten clocks timed first, a ramp of about 83 clocks, each transient bench's time limit at twice its
       measured time, only the read nodes saved.
     - CI wall time
   * - 10
     - The error model has no bandwidth or delay, so its SNDR at 24.93 MHz is a DC figure. Crossing delays
       alternating by 115 ps between folder and interpolated nodes give 0.40 LSB rms at that frequency,
       about 32.2 dB in all, while the model would still report about 35.5 dB.
     - serious
     - The model takes each crossing's delay from transient block benches near 24.93 MHz at every corner
       and adds delay times input slope to that crossing; its result is checked against ``sine``.
     - model (not built yet, listed as pending)
   * - 11
     - The start-up row times settling to within 2% of the final current, so a reference that never
       starts settles at once to its leakage level and passes. A fast supply ramp also couples charge into
       the mirror gates and can start a loop that stays off on a slow ramp.
     - serious
     - ``startup`` holds the final current within a band of the designed current at each corner and adds a
       1 ms ramp from discharged nodes, held to the same band.
     - ``startup`` at every corner
