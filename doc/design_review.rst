Design review
=============

The plan was reviewed before any circuit was drawn. Each fault below was shown by a worked case; the fix
was taken into the plan, and the last column names the test or run that shows it closed. Rows 10 and 11
come from a second reading of the plan and the specification. Rows 12 to 18 come from the review of the fine
amplifier, a stage added after the first cut between the interpolation ring and the fine latches. Row 19
is the finding that the transistors read below the error model at near-Nyquist, and rows 20 to 24 come
from one reading of the plan for that work and the drawn ring and folders that follow it. Row 25 is the
finding that the transistors' mismatch draws read below the model's and one of them below 34 dB, rows 26 to
28 come from one reading of the plan for the SNDR over mismatch, and rows 29 to 36 from one review of the
two-stage comparator, which read its first attempt (second stage the same 16/0.5 amplifier) by hand and in
its own short decks. Rows 37 to 42 cover the modes for the radar monitor path: the first three are the plan
review's findings on power-down and the start-up bench, the rest the modes' own hazards. Row 43 is a corner
that the sign-off corners left out.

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
     - ``static`` at slow_cold and fast_hot; ``model`` fits G_C and each preamp's linear range at every
       corner; the ``closing_resistor`` fault (RC = RA) fails ``model_sndr``
   * - 3
     - The worst of 63 sample sigmas from 20 draws reads about 1.37 times the true sigma, so a true 3 sigma
       of 0.4 LSB passed all 63 rows only 3 to 40% of the time, and the folder pairs were left out.
     - serious
     - True 3 sigma budget of 0.33 LSB split over array, folder pairs and passives, and a 200-draw run
       recorded as a make target.
     - ``static`` t01 .. t63 over 20 seeds at tt; ``make mismatch200``, recorded in doc/records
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
     - ``ramp`` over_range_errors; ``encoder`` bench over- and under-range vectors with the edge bit both ways;
       the ``fold_wrap`` fault (a 2-bit fold index) fails ``encoder_bench``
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
       and delays the input by it at that crossing, which is delay times input slope to first order; its
       result is checked against ``sine``.
     - ``model`` (delay deck at every corner); ``make model-sine`` against the sine bench's codes,
       recorded in doc/records
   * - 11
     - The start-up row times settling to within 2% of the final current, so a reference that never
       starts settles at once to its leakage level and passes. A fast supply ramp also couples charge into
       the mirror gates and can start a loop that stays off on a slow ramp.
     - serious
     - ``startup`` holds the final current within a band of the designed current at each corner and adds a
       1 ms ramp from discharged nodes, held to the same band.
     - ``startup`` at every corner
   * - 12
     - A fine amplifier between the ring and each fine latch needs 12 to 22 um2 of input pair for 2 mV of
       comparator offset, so 55 to 110 fF on each ring node. Lowering the ring unit to hold its 20 ps spread
       (93 to 185 ohm) cuts the folder's output to a half or a third, and the offset in LSB at slow_cold
       ends at 0.31 to 0.54, no better than the 0.30 of the bare latch.
     - serious
     - The ring unit stays at 510 ohm, the amplifier is sized for the least input capacitance at a gain
       near 4, and the sine row's dynamic share is judged against the fitted delay, not the peak-to-peak
       spread.
     - ``sine`` at every corner; the ring's delay spread with the amplifiers as load, the ``model`` bench's
       ``delay_spread_ps`` at every corner
   * - 13
     - With a 20 uA tail the amplifier's time constant with the latch as load is about 0.6 ns, and crossing
       slopes of 0.84 to 1.32 V/V at slow_cold spread the 16 paths' delays by 22 to 37 ps.
     - minor
     - The pair is 16/0.5 rather than 8/1, which raises gm for the same gate area on a 20 uA tail. Its
       delay is common to the 16 paths. The loads later went from 20 to 15.3 kohm and the latch pair from
       12/0.5 to 8/0.5, because the amplifier's pole swallowed the input's last LSB at the near-Nyquist
       peaks (row 19).
     - ``sine`` at every corner
   * - 14
     - If ``static`` read the fine signals after the amplifier, its offset (1.0 to 1.7 mV) would join the
       mismatch rows and their worst sample sigma would reach 0.51 to 0.62 LSB against 0.5.
     - minor
     - ``static`` reads the ring nodes, with the amplifiers as their load. The amplifier and latch offset
       is measured by the latch offset bench and goes into the model's random term.
     - ``static`` t01 .. t63 over 20 seeds at tt; ``latch_offset``
   * - 15
     - The amplifier's delay and the heavier ring add 0.6 to 0.9 ns to the fine path, so the coarse to
       fine skew grows to 5.4 to 6.8 LSB of the 8 LSB that synchronisation tolerates, leaving the coarse
       latches 1 to 2 sigma of their 20 mV budget.
     - minor
     - The coarse inputs pass through an RC delay inside the latch array, so that both paths see the input
       about equally late; 10 kohm into 140 fF at first, 16 kohm once the wires between blocks and the
       near-Nyquist fix had slowed the fine path. Without it ``sine`` read codes two folds wrong at tt and
       slow_cold.
     - ``sine`` at every corner; coarse latch offset 10.0 mV sigma over 200 draws at tt against its 20 mV
       budget (``make mismatch200-comparator`` at e0c771f, whose record is kept)
   * - 16
     - The amplifier lifts the latch's input common mode from about 1.35 V to 1.59 to 1.68 V, which raises
       the latch's own offset by about 1.35 times.
     - minor
     - The latch offset is measured through the amplifier at each corner's own common mode.
     - ``latch_offset`` at every corner (nominal) and 20 draws at tt
   * - 17
     - Sixteen tails of 20 uA add 0.58 mW, so the power reaches about 6.1 mW against the 6 mW stretch.
     - minor
     - Taken: the stretch row is printed as unmet if it is.
     - ``sine`` power at tt
   * - 18
     - The amplifier tails add about 13% to the load on NB, which the start-up bench does not carry.
     - minor
     - The start-up bench's load includes the 16 amplifier tails.
     - ``startup`` at every corner
   * - 19
     - On transistors the near-Nyquist record reads below the error model: 35.2 dB of SNDR and a third
       harmonic at -41 dBc at tt against the model's 36.0 and 47.9 dB, because the model took one delay a
       transition from a 110% sine with few passages, and the taps' movement and the swallowed peak codes
       were in no figure of CI.
     - serious
     - A transistor record joins CI (``sndr``, 256 clocks at -0.03 dBFS, ``transistor_sndr`` at least
       35 dB, ``transistor_sfdr`` at least 44 dB as a stretch row). The model times each transition rising
       and falling at the record's amplitude, flips it only for an excursion longer than its delays differ,
       and is set beside the transistors on the same record. The circuit fix is in the design notes.
     - ``sndr`` at every corner; ``make model-sndr`` at tt and slow_cold, recorded in doc/records
   * - 20
     - A 256-clock transistor record at three corners and more configurations could take CI from about 12
       to about 40 minutes.
     - serious
     - The sine bench also prints its own SNDR, SFDR and HD3 beside the ideal quantizer's. CI on 40eb309,
       with ``sndr`` at all three corners, took 62.5 minutes, so its rows are held at tt and slow_cold, listed
       first among the project's rows, and fast_hot is recorded; the two configurations run side by side.
       CI stays over 30 minutes (the design notes' open items).
     - CI wall time
   * - 21
     - A row on the model's worst of 200 draws at 34 dB leaned on a circuit goal that could be missed: the
       draws cost about 1.2 dB at slow_cold, so a model that tracks the transistors reads below the row.
     - serious
     - ``transistor_sndr`` is held at 35 dB, the specification's 34 dB plus what the draws cost. The draws
       row stands in ``signoff/pending`` with its best figure until the circuit holds it.
     - ``sndr``; ``model`` figure ``sndr_draws_min_db``
   * - 22
     - Two hundred simulated draws in one model run are not possible, since a run is one mismatch sample,
       and a sigma from 16 comparators is uncertain by about 18%.
     - serious
     - One drawn run of each block deck, each sigma pooled over its identical devices (16 comparators, 17
       preamps, 20 folder pairs, 32 ladder units), with its uncertainty written down and kept as margin.
     - ``model`` (``sigmas.txt`` in its run folder, the sigmas printed as figures)
   * - 23
     - Only NB and three taps carried wire loads between blocks, while the array is 996 um long and each
       folder's inputs span most of it; a fix sized without them would read better than silicon.
     - serious
     - A floorplan in the design notes and length-based estimates at 0.15 fF/um on every net between blocks,
       set before the fix was sized. They stay until a top cell wires the blocks.
     - ``sndr``, ``sine`` and ``static`` with the estimates in ``cells/quefold.spice``
   * - 24
     - With extraction of capacitance alone, a .dc row of a drawn block returns its schematic's figure, so
       ``ring_dnl`` and ``folder_inl`` can't see the layout. The ring's layout error is wire resistance:
       20 um of thin met1 is about 18 ohm, a large part of the grading step.
     - serious
     - Each drawn block's configuration adds a row that its capacitance moves: the ring's delay spread with
       the 16 amplifiers as load, held at each corner to the plain ring's figure on its schematic, and the
       folder's bandwidth with the converter's load, held to 90% of its schematic's. The ring is joined by
       1 um met1 straps of 10 to 12 um, and every join's resistance is estimated in the design notes
       against the 83 ohm grading step.
     - ``interp_ring`` rows ``ring_delay_spread``, ``ring_delay_spread_slow_cold`` and
       ``ring_delay_spread_fast_hot``; ``folder`` row ``folder_bandwidth``; design notes, "The ring drawn"
   * - 25
     - With the kit's mismatch, six fixed seeds of the 256-clock record at slow_cold read 33.75 to 35.56 dB
       (mean 34.35), one of them under the specification's 34 dB, while the model's draws of the same corner
       sat about 1 dB higher. Nearly all of the model's cost was the fine comparators' 2.43 mV at the ring.
     - serious
     - Two amplifier stages with Moebius offset averaging between them (``fine_amp_array``). The eight-seed
       record on 3821314 reads 34.52 to 36.61 dB (mean 35.58), and the model's draws agree with its mean but
       not its spread. The diagnosis found the cause: near Nyquist the input passes t1 and t63 at its peaks by
       only 0.15 to 0.4 LSB after the front end's loss, and the transistors draw those transitions wider
       than the middle ones, while the model passes them by about 0.8 LSB and draws every transition alike.
       On the slow record the spreads agree. No model term that closes it has been found, and it stays open
       in ``signoff/pending``.
     - ``transistor_sndr_draws`` on four seeds at slow_cold; ``make sndr-draws`` on both records beside the
       model's draws; the record "SNDR cost of mismatch at slow_cold"
   * - 26
     - Averaging resistors at the fine amplifiers' outputs join every latch input to its neighbours again,
       each latch on 3.7 to 6.8 kohm, so 0.4 to 0.6 of a decided latch's kick reaches the next latch, and
       the .dc rows can't see it.
     - serious
     - The averaging sits between the two stages, a node that no latch loads. A clocked ramp up and down
       across t35 and t36, where fine signals 15 and 0 meet at the crossed closure, compares each
       transition's two places at every corner.
     - ``latch_hysteresis`` at every corner
   * - 27
     - Averaging at the amplifier outputs does not reach the latch's own offset: the 8/0.5 latch pair gives
       about 1.47 mV at the ring behind a gain of 2.58 at slow_cold, more than the whole comparator's goal.
     - serious
     - The latch and the amplifiers are budgeted apart. The latch sits behind both stages (a gain of about
       8 at slow_cold), and its share in the model's comparator deck reads 0.46 mV. The comparators' goal
       of 1.17 mV is still missed (1.46 mV) and stands in ``signoff/pending``.
     - ``latch_offset`` over 20 draws at tt; the model's comparator deck; ``comparator_offset_goal``
   * - 28
     - Three fixed seeds can show neither the 34 dB limit held nor the model within 0.3 dB, since the draws
       spread by about 0.7 dB each and a change that adds devices moves every later draw.
     - serious
     - Four seeds in CI as regression rows, the goal judged on eight, and the model's 200 draws compared with
       them by Welch's test on the means and an F test on the spreads.
     - ``transistor_sndr_draws``; ``make sndr-draws`` (``quefold.draws``)
   * - 29
     - A second stage with the first stage's 16/0.5 pair loads the averaging node with about 36 fF more than
       a latch did. The first stage's pole fell from 489 to 181 MHz, the peak codes read one code towards
       mid-scale, and the record without mismatch read 34.89 and 33.98 dB at tt and slow_cold.
     - serious
     - The second stage is a latch driver with the latch's own 8/0.5 pair. The gain it loses is bought with
       current in the first stage (36 uA), and its pair went to 12/0.66 to keep the folder's bandwidth row.
       The record without mismatch reads 36.54, 36.01 and 36.28 dB.
     - ``transistor_sndr`` at tt and slow_cold; the record "Fine comparator offset without trim: attempts"
   * - 30
     - The averaging lowers the first stage's gain at the averaging node, because neighbouring nodes carry
       different signal, so the offset budget does not close at the plan's sigmas (1.35 mV at the ring
       against the 1.17 mV goal).
     - serious
     - First stage at twice the current and stronger averaging on wide units. The goal is still missed
       (1.46 mV in the model's comparator deck at slow_cold) and listed.
     - ``comparator_offset_goal``; ``signoff/pending``
   * - 31
     - The offset row is held at tt to 2.5 mV and reads one comparator, so a comparator at 1.35 mV, or
       anything under 2.5 mV, passes.
     - minor
     - The pooled sigma of the model's 16 comparators at slow_cold is printed against the 1.17 mV goal in a
       stretch row, which costs CI no more runs. Twenty more ``latch_offset`` draws at slow_cold would cost
       about 100 core minutes, so they were not added.
     - ``comparator_offset_goal``
   * - 32
     - The coarse RC was matched to the old fine path. With the second stage the fine path is 0.4 to 0.8 ns
       later, and the worst coarse error at slow_cold read 5.96 LSB against the 8 LSB tolerance.
     - minor
     - The coarse delay rose from 16 to 18.7 kohm (about 2.8 ns). The worst coarse error is not printed as
       its own figure.
     - ``sine`` and ``sndr`` at every corner
   * - 33
     - The averaging moves the odd transitions by about 0.05 LSB and the end transitions outwards, so the end
       width error after the amplifiers reached 0.12 LSB at fast_hot, while the model is compared with the
       ring's crossings.
     - minor
     - The crossings after the second stage get their own DNL, INL and end width rows at every corner. The
       model is still compared with the ring's crossings.
     - ``amplified_dnl``, ``amplified_inl``, ``amplified_first_code_width``, ``amplified_last_code_width``
   * - 34
     - The hysteresis bench read 0.0496 LSB at tt, one ramp step, and crossed t37 and t38 only, not the
       crossed closure.
     - minor
     - The ramp now crosses t35 and t36 at the closure. Its step stays at 0.05 LSB, because a finer one
       would double a bench that runs at every corner.
     - ``latch_hysteresis``
   * - 35
     - The start-up bench loaded NB with 128 um of amplifier tails where the design has 345.6 um.
     - minor
     - The start-up bench carries the 96 tail units.
     - ``bias_startup`` at every corner
   * - 36
     - CI's sndr runs rose from two to six, 16 to 38 minutes each, beside three hysteresis runs, against a
       60-minute cap.
     - serious
     - None in the benches: four seeds are the fewest that row 28 allows. The wall time is measured in a fresh
       clone on the final commit and listed in ``signoff/pending`` while it is over 30 minutes.
     - CI wall time
   * - 37
     - With the bias loop held off in power-down, the start-up branch's 0.2 uA pull-up lifts SU to VDD and
       its feed device conducts from VDD into the held NG, about three times the 10 uA power-down budget.
       On release the core climbs from the same pull-up, 0.69 to 1.22 us from a supply ramp, which alone
       misses the 1 us wake-up at slow_cold.
     - serious
     - PD holds SU low with the loop. On release three capacitors kick the loop: a 10/2 gate from PD's
       complement lifts SU, and two 20/20 pmos in their own wells lift NG and pull PG down, so the core
       and every mirror start at once. The ``pd_startup_hold`` fault (SU left free) fails the power-down
       current row at 33 uA at tt.
     - ``powerdown_supply``, ``powerdown_supply_fast_hot``; ``bias_release`` and ``wakeup_time`` at every
       corner; the ``pd_startup_hold`` fault; the ``startup_branch`` fault, which leaves out the kicks with
       the branch, since the kicks start the loop from a supply ramp on their own
   * - 38
     - The power-down current row cannot see the logic, which runs in d_cosim and draws nothing in the
       transient, while its clock keeps running for READY. About 35 flops and their clock tree at 50 MHz
       would draw 10 to 15 uA on their own.
     - serious
     - A latch-based clock gate stops every register's clock two clocks after PD rises. Only the two PD
       synchroniser flops keep the free-running clock, and READY's counter is cleared by PD. The flow
       prints the logic's power with PD high from its own power report.
     - ``flow_pd_power``
   * - 39
     - The start-up bench loaded NB with 20 folder tails of 16/1 where the folders carry 80 (four a pair),
       about 5 to 8 pF less than the converter's NB, so a release sized there would pass on the bench and
       miss on the converter.
     - serious
     - The start-up bench carries the 80 folder tail devices in their series-parallel pairs, and the
       release is sized against that load. The wake-up bench checks it on the whole converter.
     - ``bias_startup``, ``bias_release``; ``wakeup_time``
   * - 40
     - An operating point taken with PD high can leave the SR latches at their balance point, where their
       output inverters conduct, and a failed operating point falls back to a transient silently. The
       power-down current would then read the crowbar current of undecided latches.
     - serious
     - The power-down bench converts for five clocks with PD low, so that every latch decides, then raises
       PD and reads the current 2.9 us later from the transient. It prints how many latch outputs sit more
       than 0.2 V from either rail.
     - ``powerdown_latches_held`` at every corner
   * - 41
     - READY counted from a wake-up measured at tt would rise before the codes are valid at slow_cold, where
       the bias and the front end take longest.
     - serious
     - READY's count, 38 clocks or 0.795 us after PD falls, follows the bias current's settling to 2% at
       the slowest corner (0.71 us), about four times the codes' own wake-up, and the wake-up
       bench counts the samples on which READY is high before the codes stay within 1 LSB.
     - ``wakeup_ready_early`` and ``wakeup_time`` at every corner
   * - 42
     - Beyond full scale the edge fine bit (fine signal 12 at t0 and t64) and, at 150%, fine signals 14 and
       10 sit near 0 mV and decide at random, so an OVR taken from the fine code alone would flicker.
     - serious
     - OVR comes from the signed code before the clamp, whose fold index is signed and corrected by the fine
       parity, so it reads the same whichever way those bits fall. The testbench applies the edge bit both
       ways beyond both ends, and the ``ovr_under`` fault (OVR only above full scale) fails it.
     - ``encoder_bench``; ``overload_flag`` at every corner; ``ramp_flag``; the ``ovr_under`` fault
   * - 43
     - The sine row held only the sign-off corners. At ss, 1.71 V, 125 C, high R and C, the front end
       lost 1.3 LSB at full scale's peaks and read 2 LSB.
     - serious
     - Preamps at 75 uA into 4.04 kohm, for bandwidth.
     - ``sine_slow_hot``
