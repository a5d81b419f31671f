Design review
=============

The plan was reviewed before design by reviewers who had only the
requirements and the plan, and who worked concrete cases through it by hand
calculation from the kit's model files, so the figures of each failing case are
theirs, not a simulation's. A second review of the plan added cases S1 to S3.

A second round covered the plan's additions for the later steps (start-up, the
drawn core, the model, the logic and its flow, and the planted faults) and
added cases R11 to R15 and C1. Its reviewer also read the landed decks, and ran
the landed design outside CI at more mismatch samples and at two crossings.
The figures of C1 come from those runs.

Each finding below gives the failing case, its severity, the fix in the design
(or the reason for none), and the test or run that covers it. A covering part
that is not built yet is named as such, and its item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Inverting kit cells between the logic and the DAC make the DAC see
       63 − code, so a +10 mV offset drives every trial bit to 1 and the
       search ends at code 63.
     - high
     - Non-inverting ``sg13g2_buf_1`` cells drive D[5:0] (``tb/cosim.sp``), so
       d_k equals code[k]. The polarity at each pin is given in the datasheet.
     - The cal bench injects +20 mV and −20 mV (ten codes) and prints
       ``polarity_errors``, which counts a code more than one code away from
       its expected value. ``tests/test_measure.py`` shows that a swapped sign
       counts both cases.
   * - R2
     - The adc bridges' default thresholds leave an unknown band, which the
       Verilog takes as a second clock edge, so the logic steps twice a cycle
       and the settling wait halves.
     - medium
     - Every adc bridge has in_low = in_high = vddd/2 (``tb/cosim.sp``).
     - ``frontend.errors`` counts a cycle count other than 79 (a wrong count is
       a case in ``tests/test_measure.py``). The logic bench
       (``logic_bench``) also counts a DONE after any other number of cycles,
       but with clean clock edges, so the bridge thresholds stay with the
       frontend bench (R14).
   * - R3
     - The loop gain carries the level-shift divider and rπ/(rπ + Rf), so at
       slow, 0 C and 2.375 V the plan's output bandwidth was 0.74 to 0.86 GHz.
     - high
     - Q3 is Nx = 10, Rls/Rsink = 0.25 and Rf = 1.3 kΩ. The loop gain at slow
       and 0 C is 9.4, below the plan's 12, but the input pole moved up with
       the smaller Rf. At the output, slow gives 1195, 1138 and 1030 MHz at
       0, 27 and 85 C with at most 0.1 dB of peaking
       (``signoff sim signoff/frontend.toml ac --corner slow``).
     - The ac rows at every corner at 0, 27 and 85 C in
       ``signoff run signoff/frontend.toml``.
   * - R4
     - With the 100 µA step at fast, the degenerated post-amplifier switches
       fully, its resistor tail loses current and the off device reaches Vce
       1.6 to 1.7 V. The DAC current was left out of the output level.
     - high
     - npn13G2 cascodes on the outputs with bases on vcas, Rcm sized for tail
       plus DAC current.
     - ``frontend.vce_max_v`` with the 100 µA step at every corner, and the
       post-amplifier block bench with the pair fully switched at codes 0 and
       63.
   * - R5
     - The follower's current falls by Iph (1 + Rf/Rsink) under photocurrent,
       so its Vce reached 1.58 to 1.64 V at fast with 100 µA.
     - high
     - Rcf/Rsink = 0.9 with Rf = 1.3 kΩ, sized at the crossing of S1.
     - ``frontend.vce_max_v`` at fast, and the row ``tia_vce`` of
       ``signoff/crossings.toml`` on the core bench at 0 and 100 µA.
   * - R6
     - The stability row could not be measured on an extracted core, because
       no port of tia_core lay inside the loop.
     - medium
     - Ports fb and rep_fb at the feedback ends, and rep_in for the replica
       input, joined at the top level. The stability bench breaks both loops
       there.
     - ``stb`` at every corner and at 0, 27 and 85 C on the extracted core
       (row ``stability`` in ``signoff run signoff/frontend.toml``).
   * - R7
     - The level shifters' hardest case (a weak pull-down from 1.08 V against a
       pull-up at 2.625 V, slow NMOS and fast PMOS) was in no corner.
     - medium
     - vddd = 1.08 V at both extremes. Shifters sized with a ratio of about 2
       at sf, 0 C, 2.625 V and 1.08 V.
     - cal and frontend at every corner, and the crossing rows of
       ``signoff/crossings.toml`` at sf_cold and fs_cold (see S3).
   * - R8
     - A residual within the noise made two resets give different codes about
       4% of the time.
     - medium
     - A majority of 7 decisions on every bit (S2), and seeded noise at the
       input, the filter and the comparator in the frontend bench.
     - ``frontend.errors`` counts a second reset with another code.
       ``logic_bench`` checks that 1 to 3 wrong decisions of 7 never change a
       bit, and that bounded noise moves the code by at most one code. The
       trim record of the model gives the remaining probability: 4.85% of
       parts end one code apart on two resets (R17).
   * - R9
     - The comparator's input pair adds about 0.5 pF to each filter node, and
       the logic acts on a decision one edge old, so the plan's wait was
       3.6 to 4.3 τ.
     - medium
     - Filter 10 kΩ and 1 pF. Every decision used was taken at least 250 ns
       (5 cycles, 14 τ at slow) after the trial bit changed.
     - ``cal.offset`` at every corner with mismatch. The cal bench prints the
       filtered residual at each decision.
   * - R10
     - The CI time left out two calibrations a frontend run, the drawn core's
       configuration and the fault reruns.
     - medium
     - Faults are aimed at the short benches and the core's LVS, never at cal
       or frontend.
     - CI's wall time, recorded with each landing.
   * - S1
     - At the fast process, 85 C and 2.625 V with high (wcs) resistors, the
       follower's Vce with 100 µA came to 1.58 V, a crossing that no corner
       held.
     - high
     - Rf 1.3 kΩ and Rcf/Rsink 0.9, sized at that crossing (1.449 V at 85 C,
       ``signoff run signoff/crossings.toml`` in ``.ci/run``).
     - Row ``tia_vce`` of ``signoff/crossings.toml`` at fast_rhigh.
   * - S2
     - The likeliest code boundary, 31/32, was decided by one noisy comparison,
       so two resets could return 32 and 31.
     - medium
     - The majority of 7 decisions is taken on all six bits. A bit takes 12
       cycles, so the sequence is 2 + 4 + 72 + 1 = 79 cycles.
     - ``cal.cycles`` and ``frontend.errors`` (second reset, cycle count 79).
   * - S3
     - No corner held slow NMOS at 0 C with VCC 2.625 V and VDDD 1.08 V, the
       level shifters' hardest case.
     - medium
     - Shifters sized there with a ratio of about 2.
     - Rows ``dac_shifters`` and ``comparator_decisions`` of
       ``signoff/crossings.toml`` at sf_cold and fs_cold.
   * - R11
     - Once tia_core has its layout key, signoff simulates its extraction,
       which is a flat netlist (``x1/n`` becomes ``x1_n``). The frontend
       command bench writes its own deck, with probes such as
       ``v(xfe.xcore.xsignal.c1)`` taken from the schematic when it is built,
       and signoff does not rename them. Every frontend run would end in an
       error, and the function, vce and power rows would fail on a net name.
       The model's .op has the same hazard.
     - high
     - Command benches take inner names at run time from the netlist that
       signoff gives them (``$SIGNOFF_NETLIST``).
     - ``tb/npn_probes.py`` resolves the frontend bench's node sets and
       npn13G2 probes from ``$SIGNOFF_NETLIST``, and
       ``tests/test_npn_probes.py`` holds a flat-netlist case and resolves
       every node set of ``tb/frontend_nodeset.inc`` against the extraction.
       Before the layout key landed, ``signoff extract
       signoff/tia_core.toml`` and one run at tt of every bench on the
       extracted core (ac, noise, stb, cal, frontend, startup, tia_core,
       postamp, trim_dac, comparator) showed that the plain decks' node sets
       below ``xfe`` were dropped with a warning, which the flat names mend
       (``doc/design_notes.rst``, Node sets lost on the extracted core). In
       CI, every row of ``signoff/frontend.toml`` runs on the extracted core.
       The model's .op (next step) resolves its names the same way.
   * - R12
     - A circuit fault patched into ``spice/tia.spice`` is no longer simulated
       once the core is drawn, so its row passes and the fault catches
       nothing. A Q1 slip fails LVS alone, and a fault aimed at the model's
       agreement cannot fail, because the model and the transistors move
       together.
     - high
     - Circuit one is planted in the post-amplifier, which stays schematic.
       Circuit two is drawn into ``layout/tia_core.py`` as an Rf with the
       wrong number of unit segments, which reaches the extracted netlist,
       fails transimpedance and moves the model's noise figure. LVS refuses
       it too (R16).
     - Circuit one is the fault ``postamp_load_length`` in
       ``signoff/frontend.toml``, on the bandwidth row. Its patch types both
       post-amplifier loads 20.5 µm long in place of 2.05 µm, which gives
       438 to 712 MHz at every corner and temperature on the extracted core
       (the faults check of ``signoff run`` in ``.ci/run``), against 1114 to
       2157 MHz clean. The layout fault ``q1_collector_strap`` of
       ``signoff/tia_core.toml`` fails LVS. Circuit two is the fault
       ``rf_segment_count`` of ``signoff/frontend.toml``: Rf drawn with two
       segments a TIA (650 Ω) gives 58.48 to 60.66 dBΩ at tt
       (``signoff sim signoff/frontend.toml ac --corner tt`` on a patched
       copy), and the model bench at tt moves from 194.2 to 244.2 nA (the
       transistors from 202.6 to 252.8 nA) with Rf read as 650.06 Ω.
   * - R13
     - The start-up bench starts every npn13G2 at zero current, and three of
       its six points are cold, where the self-heating model is known to
       stall. An error voids the run, so start-up would not be shown.
     - high
     - The bench is run at slow and 0 C first. Only if ngspice cannot start
       it there with self-heating on, a parameter of the start-up deck alone
       passes the kit's selft = 0 to every npn13G2, and the datasheet says so.
     - Row ``startup``: ``tb/startup.sp`` at 0 and 85 C at every corner,
       run at slow and 0 C first. It starts with the kit's self-heating on,
       so the fallback is not used.
   * - R14
     - A clock in the logic bench that passes through x steps every register
       twice (0→x and x→1 are both rising edges). The 79-cycle sequence would
       end after 40 cycles, so logic_bench could never pass and the logic
       fault would catch nothing.
     - medium
     - The logic bench has clean clock edges and puts x on cmp and the inputs
       during reset only. The adc threshold case stays with the frontend's
       cycle count.
     - ``logic_bench``, which counts any unknown level on its clock as a
       failure and a DONE after any other number than 79 cycles,
       ``logic_reset``, and ``frontend.errors``.
   * - R15
     - The VBIC model's gx holds only the intrinsic base resistance, so 1/gx
       is about a quarter below rb (about 9 Ω against 12 Ω for an Nx = 10
       half), and the temperature law of rbx is lost.
     - medium
     - The model takes rb as the card's rbx with its temperature law, plus
       1/gx at the bias, as ``design/tables.py`` does.
     - ``tests/test_model.py`` compares rb with the real part of one
       device's input impedance from an .ac run, and the model bench prints
       each Q1 pair's rb at every corner.
   * - C1
     - In cal runs beyond CI's five mismatch samples, and at the crossings
       slow and hot (ss, 2.375 V, 85 C) and fast at low supply (ff, 2.375 V,
       85 C), the simulator voided 4 of 18 runs. One operating point failed
       after the VBIC temperature node received NaN (gmin and source stepping
       failed), and three transients stopped with 'timestep too small' at an
       npn13G2. CI passes only because its fifteen runs converge, and an
       extracted core or another seed can void a row.
     - high
     - Gear integration in each configuration's ``[spice]``, a maximum step
       on every transient (0.5 ns on cal), and node sets on the
       post-amplifier as well as the core.
     - ``make robustness`` runs cal and frontend at tt, slow, fast, slow and
       hot, and fast at low supply, with ten samples of cal at each. Its count
       of voided runs is recorded in ``doc/design_notes.rst``: 0 of 55 on the
       schematic with Gear and the post-amplifier's node sets, and 0 of 55 on
       the extracted core once cal's maximum step became 0.5 ns (3 and then
       6 of 55 voided before).

Building the model, the logic's benches and flow and the second circuit
fault met three more cases, R16 to R18. They were found by the runs named in
each row, not by a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The plan for circuit two took it that LVS passes an Rf drawn with the
       wrong number of segments. signoff's LVS merges series resistors and
       compares their length: with two segments a TIA it refuses the core
       (rsil L 92.1 µm in the layout against 184.2 µm,
       ``signoff run signoff/tia_core.toml --only lvs`` on a patched copy).
     - low
     - None needed, because the slip is caught twice. The fault stays in
       ``signoff/frontend.toml``, whose extraction of the core runs no LVS
       and carries the short Rf into the ac bench.
     - The fault ``rf_segment_count`` on the transimpedance row in CI.
   * - R17
     - A majority of 7 decisions does not make every reset return the same
       code. The trim record (10,000 parts, decision noise 173 µV at the
       comparator) gives 4.85% of parts whose two resets end one code apart,
       and 10.0% with that noise doubled. The offset stays within its budget
       (largest 4.72 mV), but the specification asks for the same code.
     - medium
     - None within the cycle limit. The same model gives 4.3% with 9 votes a
       bit, 3.1% with 15 and 2.1% with 31, and only 9 fit in 100 cycles. The
       item stands in ``signoff/pending`` with these figures.
     - ``make trim-record``; ``frontend.errors`` at each corner's seed.
   * - R18
     - The frontend bench injected a typed 0.2 mV rms at the comparator, a
       figure tied to no simulation, so a change of the comparator would not
       move it, and the model would have had no source for the same figure.
     - low
     - ``tb/comparator_noise.py`` estimates it from the comparator block at
       each corner (147.5 µV at tt, from the integration window of a
       transient and a .noise of the input pair), and both the frontend bench
       and the trim record use that estimate.
     - The frontend bench prints ``comparator_noise_uv`` at every corner.

The runs behind C1 also gave a trimmed offset of at most 2.73 mV over twelve
samples at tt, with untrimmed offsets up to 23.6 mV, and every injected
offset landed within one code wherever the run completed.

Third round: the landed design and the receiver
-----------------------------------------------

The landed design was read as a designer would, with single-corner runs of
its decks, and run on a clean clone in a path with capitals. The receiver
plan (DC loop into the replica, limiting amplifier, loss-of-signal detector)
was then read by hand against the specification and the tool notes. These
cases came out of both.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - In a clone under a path with capitals, ngspice lowercases the
       absolute path of the compiled logic in ``sim_args``, Icarus opens no
       file, and the run goes on with the logic's outputs stuck, so
       ``make`` ends with DONE never raised.
     - high
     - The bench commands copy ``build/rtl/frontend_logic.vvp`` into each
       run folder, and ``tb/cosim.sp`` loads it by its bare lowercase name.
       The calibration bench became a command for that reason. A run whose
       co-simulation loads no logic is stopped at the first such line with
       a plain error.
     - ``tests/test_cosim.py`` runs the search from a folder named with
       capitals and checks that a missing logic stops the run; the
       newcomer ``make`` in a path with capitals.
   * - R20
     - The datasheet's pin table said OUTP − OUTN falls as the photocurrent
       rises.
     - high
     - The pin table is corrected from a simulation: −0.56 mV dark and
       +35.18 mV at 10 µA at tt and 27 C.
     - ``output_dark_mv`` and ``output_10ua_mv`` of the ac bench, named in
       the datasheet.
   * - R21
     - Trimmed dark, the output under light sits off zero (33.9 mV at 10 µA
       of average photocurrent) and the gain falls at 50 and 100 µA, while
       the whole-circuit bench judged bits about the pattern's mean.
     - high
     - The replica DC DAC (``spice/dc_dac.spice``) and the tracking loop
       (``rtl/dc_track.sv``) cancel the average photocurrent at the
       replica, and the receiver decks judge bits about zero at the limiting
       amplifier's output.
     - The receiver decks ``tb/receiver_dark.sp``,
       ``tb/receiver_light.sp`` and ``tb/receiver_los.sp``, run outside CI
       (``make receiver``, at tt; at commit b4c4966 all three run to the end
       with 0 bit errors, the deck from dark meets its rows, the other two
       miss their centring under 0 to 100 µA, mended since in the logic
       bench and in an exploratory copy of the light deck at 1.67 mV, and
       they stand in ``signoff/pending``), and the rows ``dc_dac_range``, ``dc_dac_step``,
       ``dc_dac_monotonic`` and ``dc_dac_capacitance`` in CI.
   * - R22
     - The post-amplifier bench biased its cascodes from an ideal
       2 Vbe + 0.15 V, 0.1 V above the real string at fast and 85 C, so its
       Vce margin read 0.17 V where the whole circuit has 25 to 50 mV.
     - medium
     - ``tb/blocks/postamp.sp`` now takes its inputs and cascode bias from
       the real TIA core with its photodiode, dark and at 100 µA.
     - Row ``postamp_vce`` of ``signoff/crossings.toml`` (1.332 V at
       slow_hot_high and 85 C in the clean-clone CI of commit 2b6de62), and
       row ``vce_light`` with 50 and 100 µA cancelled at tt, slow, fast and
       four crossings.
   * - R23
     - The datasheet labelled as extraction rows whose figure or worst
       device is set by a schematic block, and gave power at tt alone.
     - medium
     - ``doc/characteristics.py`` labels every whole-circuit row
       "schematic, with the extracted core", and the stretch rows
       ``power_every_corner``, ``vcc_current`` and ``vddd_current`` give
       power and currents at every corner.
     - ``doc/characteristics.py`` (``make characteristics``), whose
       committed table is that of the clean-clone CI run of commit 606300f.
   * - R24
     - A DC loop that acquires once and then tracks slowly took 32 to 64 µs
       from 20 to 100 µA of light, against 10 µs.
     - high
     - A fast gear with a doubling step up to 16 codes, entered on 16
       agreeing decisions, its single steps on every fourth cycle, and left
       on a sign change that takes back three of its last steps (the plan's
       entry on 4 dithered the code on 9758 of 22352 judged cycles of the
       logic bench). Tracking capacitors that DONE switches into the filter
       keep a strong pattern's ripple at the comparator small.
     - ``logic_bench`` (light steps of 10, 50 and 100 µA up and down from
       the slow gear, and PRBS-7 of 0 to 100 µA with the post-amplifier's
       compression, after its steady mean and from dark, each acquired
       within 128 cycles) and ``acquisition_us`` of the receiver decks.
   * - R25
     - A slow gear stepping on windows of agreeing decisions dithers into
       the data band and wanders on a correlated decision stream.
     - high
     - An accumulator slow gear stepping at ±64 with a hold after a
       reversal, a 0.118 µA step at the low end, and centring judged against
       the trimmed dark level.
     - The correlated PRBS-7 cases of ``logic_bench``, its printed
       ``tracking_code_steps``, and ``centring_mv`` of the receiver decks.
   * - R26
     - In a chain of pairs driven through followers, the off device of a
       limited stage sees two Vbe, over 1.5 V.
     - high
     - Every pair of the limiting amplifier behind a follower is cascoded.
       The first pair, driven from the post-amplifier, has its collectors
       on the loads, so it stays out of saturation under light.
     - ``vce_max_v`` of the ``limiting_amp`` bench and row ``la_vce`` of
       ``signoff/crossings.toml`` with VCC and VCC_LA at opposite ends.
   * - R27
     - A DC-coupled rectifier sees the npn13G2 pair offset beside a
       ±3.6 mV assert level, so a third of dark parts would never assert.
     - high
     - AC coupling near 3 MHz, a rectifier pair of 16 instances a side
       after a gain of about 4, and a replica reference.
     - Rows ``los_assert_ua``, ``los_deassert_ua``, ``los_hysteresis_db``
       and ``los_time_us`` over five samples a corner. At commit ca86351,
       with the input pair AC-coupled, every tt sample meets them, while
       four slow samples read 2.70 dB of hysteresis and fast samples 2 to
       5 miss LOS transitions, listed in ``signoff/pending``.
   * - R28
     - One whole-circuit receiver deck would need about an hour of one core
       at slow.
     - medium
     - Three decks, each with its own calibration, and short block benches
       for the limiting amplifier and the detector.
     - Each deck's CPU time, recorded in ``doc/design_notes.rst``. The
       decks still exceed their 10-minute budget, so they run outside CI
       and stand in ``signoff/pending``.
   * - R29
     - A swapped offset-correction transconductor passes an .op, an .ac
       corner and a margin taken as 180° plus the phase at unity gain.
     - medium
     - The offset is taken from a transient started off balance, and both
       margin measures (``tb/measure/stb.inc`` and
       ``tb/measure/limiting_amp.inc``) print no margin when the
       low-frequency phase is not that of negative feedback.
     - The faults ``offset_loop_sign`` and ``offset_loop_sign_margin``, and
       the positive-feedback known-answer cases in
       ``tests/test_measure.py``.
   * - R30
     - The post-amplifier's output common mode rises under 100 µA, and the
       limiting amplifier's first tail follows it.
     - high
     - The post-amplifier's common-mode loop holds it at 0.78 VCC.
     - Row ``vce_light`` over the amplifier's devices; its Vbc is ``la_vbc``
       in ``signoff/pending``.
   * - R31
     - HOLD shunts the integrator, so a settled correction decays while
       HOLD is high. ``la_hold_ratio`` starts balanced and cannot show it.
     - medium
     - The documents say HOLD opens the loop and keeps no correction.
     - The datasheet's pin table and limiting amplifier section.
   * - R43
     - With 100 µA cancelled at fast the post-amplifier's cascodes reached
       1.605 V of Vce; the vce row's uncancelled step hid it.
     - high
     - A common-mode loop sinks current at the post-amplifier's load top.
     - Rows ``vce_light`` and ``postamp_cm_margin``.
   * - R35
     - rf_segment_count was unjudged at slow and 0 C; operating points
       there needed the transient fallback.
     - medium
     - ``noopiter`` in the stability and LOS front-end decks. The fault's
       copy converges since the post-amplifier's loop; why was not traced.
     - The fault caught at every corner in CI of commit 2b6de62; no
       transient fallback in ac, noise and stb.
   * - R36
     - The README's ``make`` under a path with a space stopped at "Could
       not find include file".
     - medium
     - Project includes relative to the root, inlined; the netlist's include
       relative to the run folder.
     - Co-simulation and model tests in such a folder, and the newcomer
       ``make`` in ``/tmp/New User6/Clone``.

