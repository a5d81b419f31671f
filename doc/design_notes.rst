Design notes
============

Each entry records a failure met while designing, with its cause and the fix
that is now in the design. The figures of a failed version come from the block
benches of ``signoff/crossings.toml`` (``signoff sim signoff/crossings.toml
BENCH --corner CORNER``) or, for the whole circuit, from ``signoff sim
signoff/frontend.toml BENCH --corner tt``, run on the design as it stood then.
Those versions are not kept, so the figures cannot be run again from this
tree. The timing of the calibration run was taken with ``signoff sim
signoff/frontend.toml cal --corner tt --samples 2 -j 2`` (two runs in 2 min
42 s). The simulator failures of the whole circuit come from the convergence
sweep, whose commands are given with it, and were traced on copies of the
voided runs' decks run by ``ngspice -b``.

TIA core
--------

Bandwidth short at slow and cold
   The plan's values (Rf 1.6 kΩ, Q3 Nx = 2, Rls/Rsink 0.3) gave 827 MHz at
   slow and 0 C and 740 MHz at slow and 85 C, with a loop gain near 7. At
   2.375 V only about 0.38 V is left on Rc, and the input stage's gain is that
   drop over n Vt whatever Rc is. Q3 became Nx = 10 (a smaller Vbe3 leaves
   more drop on Rc), Rls/Rsink became 0.25 with Rsink 700 Ω, and Rf became
   1.3 kΩ.

PMOS source beside Rc rejected
   At 2.375 V it would have about 0.4 V of source-drain voltage. A device wide
   enough to stay saturated there puts about 1 pF on node X.

Follower Vce over 1.5 V
   With Rf at 1.45 kΩ, Vce3 at the fast_rhigh crossing (fast devices with
   high resistors, 2.625 V, 85 C) and 100 µA reached 1.51 V to 1.56 V. Rf of
   1.3 kΩ with Rcf/Rsink = 0.9 gives 1.449 V.

Follower Vbc at its limit
   The first cut reached +0.399 V at slow_rlow (slow devices with low
   resistors, 0 C) when dark, because node X sat high. Lowering X by the
   changes above gives +0.292 V.

No Q1 candidate under the noise aim
   With Rf 1.3 kΩ and the plan's allowance of 0.45e-14 A² a TIA for the other
   sources, no candidate stayed under 200 nA. The aim now applies to the four
   terms alone. The simulated core is 9% above them, so the allowance was
   generous.

Replica input not reachable
   The top level must join rep_fb to the replica input, and the stability
   bench must break the replica loop there, but the planned port list of
   tia_core had no replica input. tia_core carries it as the port rep_in,
   after fb.

Operating point stalls
   The self-heating HBT model returns NaN on the first Newton step from zero.
   Every bench that holds the core starts from node sets near the bias point
   (``tb/frontend_nodeset.inc``).

TIA core layout
---------------

Abutted substrate ties
   The first DRC run of ``signoff run signoff/tia_core.toml --only drc``
   found contacts closer than 0.18 µm (Cnt.b) and Activ and pSD notches
   (Act.a, Act.b, pSD.a) where the uprights of the tie rings met the strips.
   A ptap1 cell puts its contacts close to its ends, so two abutted cells
   break Cnt.b, and one strip that stopped at an upright left a gap. The
   uprights now stop 0.5 µm short of the strips and are joined to them on
   Metal1, and every strip spans the full width of its ring.

Dummy ties short of the strip
   Wires from the dummy resistor heads ended at the Activ edge of a ptap1
   strip, whose Metal1 the cell draws 0.18 µm inside, so a 0.18 µm notch was
   left where lines wider than 0.3 µm need 0.22 µm (M1.b). The ties now run to
   the middle of the strip.

Via arrays off the grid and on top of each other
   Via arrays centred in their boxes put Via2 and Via3 off the 5 nm grid.
   Where the Rsink ground ends and the ground strip both drew an array over the
   same overlap, cuts landed on each other (V2.a, V2.b, M3.c1). Arrays are
   snapped to the grid, and the Rsink ends land on the rail above the strip's
   own array.

Q1 halves not probed on the extraction
   The block bench read Ic1 as the sum of the ``xq1a`` and ``xq1b``
   collector currents. The extraction merges the two halves of each Q1 into
   numbered devices, so ``signoff sim signoff/tia_core.toml tia_core --corner
   tt`` stopped with "no such device". The bench now reads the emitter current
   of Q2, which keeps its name (``Xsignal_xq2``), through a variable that
   signoff renames with the nodes.

Post-amplifier and DAC
----------------------

Low gain
   The first cut used an Nx = 2 pair with 41 Ω of degeneration and gave a gain
   of 1.54. The npn13G2's internal emitter resistance (7.13 Ω × 4/Nx) adds to
   the degeneration. Nx = 4 and 29 Ω give 2.16.

Comparator and filter
---------------------

Wrong decisions from kickback
   A plain StrongARM gave 16 wrong decisions at tt. The ±0.5 mV decisions
   alternated, because the previous decision left −1.24 mV on the filter.
   During regeneration and reset the two pair drains move unequally and
   couple through the gate-drain capacitance of the pair, and part of that
   charge stays behind the 10 kΩ filter resistors. Reset equalizers on the
   latch and on the pair drains brought the residual to 0.48 mV, and MOS
   capacitors of 18 µm from each input to the opposite pair drain brought it
   to about 20 µV. Without the equalizers the neutralizers alone left
   218 µV, so both are kept.

Filter time constant longer than planned
   The neutralizers raise the comparator's input load to about 0.75 pF, so
   τ is 17.5 ns at tt and 20 ns at slow. The logic uses a decision at least
   250 ns after its trial bit changed, which is 12.5 τ at slow.

Kickback figure mixed with gain and offset
   The first kickback figure was about 3 mV at ±20 mV, because each
   evaluation also draws gate charge in proportion to the input and a fixed
   charge under mismatch. The comparator bench fits and removes both and
   prints them as ``input_gain`` and ``static_residual_uv``.

Limiting amplifier
------------------

The limiting amplifier (``spice/limiting_amp.spice``) has four npn13G2
pairs of about 12.8 dB each, with an emitter follower between stages. The
first pair takes the post-amplifier outputs directly, because their common
mode (1.8 to 2.1 V dark, more under light) leaves no room for a follower
and a tail below it, and its collectors sit on the loads. The three pairs
behind followers are cascoded. The offset loop takes OUTP and OUTN through 1.4 MΩ of rppd a side
into a Miller integrator, an sg13_hv_nmos pair with 60 kΩ loads and 30 pF
of cap_cmim from each drain back to its gate. Its gain of about 13 sits
ahead of a second sg13_hv_nmos pair, which steers up to 0.4 mA between the
first stage's loads. The corner is set by the input resistors, the Miller
capacitors and the transconductor, so the integrator's gain raises the
loop's DC gain without moving it. The figures below come from ``signoff sim
signoff/frontend.toml limiting_amp --corner CORNER -j 2`` on the design as
it stands, unless another command is named. The nominal run is listed, and
the offset row also gives the largest of its five mismatch samples, which
the same command runs because the row has ``samples = 5``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gain at 100 MHz (dB)
     - 50.72
     - 53.50
     - 44.65
   * - -3 dB bandwidth (MHz)
     - 3328
     - 3088
     - 3565
   * - limited swing (mV peak-to-peak)
     - 639
     - 668
     - 597
   * - slower 20 to 80% edge (ps)
     - 50.8
     - 53.0
     - 54.2
   * - offset loop corner (kHz)
     - 186
     - 203
     - 122
   * - offset loop phase margin (deg)
     - 81.3
     - 78.8
     - 85.1
   * - output offset after a 4 mV input step (mV)
     - 1.1
     - 1.0
     - 1.3
   * - the same, largest of five mismatch samples (mV)
     - 6.5
     - 5.8
     - 8.4
   * - input capacitance a side (fF)
     - 27.3
     - 29.2
     - 25.4
   * - VCC_LA power, bias current included (mW)
     - 12.6
     - 11.7
     - 13.5

Over the same mismatch samples the corner reaches at most 211, 227 and
143 kHz and the phase margin falls to 79.7, 77.0 and 83.8 degrees at tt,
slow and fast.

``signoff sim signoff/crossings.toml limiting_amp -j 2`` gives a largest Vce
of 1.367 V at fast_la_high (ff, VCC 2.375 V, VCC_LA 2.625 V, 85 C, at the
offset transconductor's tail) and 1.299 V at slow_la_low (ss, VCC 2.625 V,
VCC_LA 2.375 V, 0 C, at the first stage's tail), with the input swept to
200 mV either way.

Low stage gain
   The first cut ran each pair at 0.3 mA a side in Nx = 1 devices with
   440 Ω loads and gave 3.4 a stage and 43.1 dB in all, where gm times the
   load promised 4.5. The emitter resistance of an Nx = 1 device takes about
   a quarter of gm at that current. Nx = 2 pairs at 0.4 mA a side with
   400 Ω loads give 4.34 a stage.

Bandwidth lost to the filter resistor
   With the filter's 1.4 MΩ resistors on the outputs, the bandwidth was
   1.92 GHz, and the last stage alone set it. The resistor body adds about
   0.13 pF at each end. A 20 kΩ first segment now keeps that capacitance
   off the output, and the bandwidth is 3.25 GHz at tt.

Vce over 1.5 V at the current sinks
   The cascode bias sink had its collector on vcas (2.09 V of Vce), the
   follower sinks had theirs on the follower outputs (1.60 V at tt), and a
   base-current helper put 1.56 V across the bias diode. A 15 kΩ resistor
   under vcas and 3 kΩ above each follower sink now take up the excess, and
   the bias diode is connected directly.

Offset loop too weak
   The first cut had a corner of 67 kHz and left 42 mV of output offset at
   the end of its 12 µs transient, because the transconductor had a quarter
   of the first pair's gm and the chain had only 43 dB. The wider nmos pair
   at 0.2 mA a side and the gain above give a corner of 199 kHz and 13.0 mV.

Bench too slow
   The 0101 drive was a repeated PWL, whose breakpoints kept the 12 µs
   offset transient at one step a bit, 165,000 points and 2.4 minutes a run
   at tt. The drive is now 20 written-out bits that end at 16.2 ns, and a run
   takes about 11 s.

Operating point from zero
   After each ``reset`` the operating point of the offset transient needed
   gmin stepping, once after "The temperature limiting function received
   NaN". Node sets near the bias point, written from VCC_LA, now give a
   clean operating point, ac and transient at tt. At every corner the first
   points of the two headroom sweeps still need gmin stepping, after the same
   message, and converge. At fast the offset transient's operating point also
   needs true gmin stepping, with the integrator as without it. A run with a
   step of 5 mV in place of 20 mV gave the same figures and the same
   stepping, so the sweep keeps 20 mV.

Offset over mismatch
   With a passive RC filter (1.4 MΩ a side, 20 pF across) the loop's DC
   gain was about 50, so the amplifier passed its own input offset to the
   output multiplied by about 7. ``signoff sim signoff/frontend.toml
   limiting_amp --corner tt --samples 5 -j 2`` gave an output offset from
   3.1 to 69.3 mV (σ 26.6 mV) against 20 mV. A passive filter cannot raise
   the DC gain without raising the corner, because the corner is the loop's
   DC gain times the filter's pole. The Miller integrator adds a gain of
   about 13 at the same corner. Its own offset reaches the output
   unreduced, so its pair is 80 µm by 1 µm (7 mV·µm of kit ΔVth, about
   1.1 mV for the pair), and its gates take no current through the megohm
   resistors. The same command now gives 0.29 to 6.52 mV at tt, and
   ``--corner slow`` and ``--corner fast`` give at most 5.77 and 8.44 mV.

Integrator headroom
   The sg13_hv_nmos pair needs a Vgs of 0.89 V at fast and 0.98 V at slow at
   10 µA, which leaves room for its loads to drop 0.6 V with about 0.5 V of
   Vds at fast. The drop also sets the transconductor's gates 0.6 V under
   VCC_LA, and a larger one would raise the gain but push the
   transconductor's tail towards saturation at slow (0.74 V on its collector
   with the present drop). The 22 kΩ above the integrator's 20 µA sink keeps
   the sink's Vce between 0.6 V at slow and 1.0 V at fast. These voltages
   are the operating points of ``signoff sim signoff/frontend.toml
   limiting_amp --corner slow`` and ``--corner fast``, with the integrator's
   nodes printed from the bench while it was sized.

Noise capacitor across the integrator outputs (removed)
   A 1 pF capacitor across the integrator outputs, to keep the integrator's
   noise off the transconductor above 20 MHz, left the circuit's DC
   solution unchanged but made the first point of both headroom sweeps fail
   at tt (gmin and source stepping failed at the bias diode). Single
   operating points in place of the sweeps failed at fast and, because a
   source with a DC value takes it in the transient's operating point, would
   have started the offset transient balanced. The capacitor was removed and
   the sweeps kept.

Input noise (not simulated)
   The bench runs no .noise. By hand, the first pair's collector shot noise
   and base resistance, its loads and the transconductor give about
   2.5 nV/√Hz at the input. Above the loop's corner the Miller capacitors
   tie each integrator drain to its gate, so the drain sees 1/gm in parallel
   with its 60 kΩ load, and the integrator pair and loads add about
   1.4 nV/√Hz at the input through the transconductor. Together that is
   about 2.9 nV/√Hz, or about 0.17 mV rms over a 3.5 GHz noise band, against
   the front end's 0.75 mV rms at OUTP − OUTN.

Replica DC DAC
--------------

Full code sweep too slow
   The first bench swept all 1024 codes in one .dc. Every point flips some
   of the cross-coupled level shifters, so each needed gmin stepping, and one
   run took about 3.6 minutes of one core. The bench now reads the 21 codes
   on either side of each carry (2^b − 1 and 2^b) and 1023. Each step of a
   binary DAC equals the step at the first carry of the same bit, and the
   five tt samples gave the same least step (−0.47 against −0.48 LSB of
   DNL) from both benches. A run now takes about 3 s.

Low-end step above 0.125 µA
   With the source diode at 64 units the step read 0.1253 µA at tt, because
   the cascodes pull the ratio up by 0.2%. The diode is now 68 units, so the
   step is 0.118 µA and the range 120.6 µA at tt (120.2 µA at slow,
   120.9 µA at fast, ``signoff sim signoff/frontend.toml dc_dac``).

Whole circuit and receiver
--------------------------

Logic path lowercased
   In a clone under a path with capitals ngspice lowercased the absolute
   path of the compiled logic in ``sim_args``, Icarus opened no file, and the
   run went on with DONE never raised. Every bench that co-simulates is now
   a command that copies ``build/rtl/frontend_logic.vvp`` into its run
   folder, where ``tb/cosim.sp`` loads it by its bare name, and a run that
   prints Icarus's "Unable to open input file" or a port count mismatch is
   stopped at that line.

Post-amplifier bench without its node sets
   Once the post-amplifier bench took its inputs and cascode bias from the
   real core, its operating point at 85 C failed in gmin and source
   stepping at tt and fast. The post-amplifier node sets of the
   whole-circuit benches mend it.

Receiver operating point
   The first receiver run failed its operating point in gmin and source
   stepping, with the limiting amplifier's resistors out of range. The
   receiver decks now carry the limiting amplifier's node sets from its
   block bench.

Limiting amplifier pinned in the receiver
   In the receiver decks at tt (``make receiver``) the limiting amplifier's
   output sat at −323 mV from the first operating point on, through the dark
   (OUTP − OUTN at +1.36 mV) and every steady light, and it followed the data
   only while OUTP − OUTN exceeded about +20 mV. The 0 to 20 µA and 80 to
   100 µA patterns therefore read all 64 ones as zeros, while the 0 to
   100 µA pattern passed. Cause: at the decks' first operating point the
   co-simulation's bridges read 0 (trim code 0) and OUTP − OUTN reads
   +62 mV, beyond the
   offset loop's range of about ±35 mV, so the operating point puts the
   integrator at the end of its swing (its outputs about 1.2 V apart). Once
   the output is trimmed the amplifier's output is limited, and the
   integrator returns at 0.32 V / (1.38 MΩ × 30 pF), 7.2 mV/µs at its
   outputs in the block bench, about 1.1 mV/µs referred to the input: more
   than 100 µs, longer than any deck. Every acquisition of the DC loop does
   the same on a smaller scale: the loop integrates the front end's offset
   while dc_code steps, and needs as long again to unwind once the output
   is centred. Fix: the logic raises la_hold in reset, in the search and
   while the fast gear steps dc_code by more than one code, and in the
   limiting amplifier it ties the two sides of the integrator's input
   together. Three versions were simulated. A shunt at the pair's gates
   alone moved the correction at 3.24 mV/µs under hold, 45% of its running
   rate, because the resistors' current left 0.3 mV across the switch,
   which the pair integrates. Series switches in the resistors with that
   shunt held it (0.0014 mV/µs), but left the gates without a DC path, and
   the receiver's operating point in hold failed gmin and source stepping
   and then its pseudo-transient. The design keeps two shunts, one after
   the 20 kΩ segments and one at the gates: 0.0012 mV/µs (``hold_ratio``
   0.00017 at tt, at most 0.00047 over five samples, ``signoff sim
   signoff/frontend.toml limiting_amp --corner tt``), with a DC path
   everywhere. The first shunt loads the output with about 40 kΩ while it
   holds. The decks' operating point reads the logic's outputs as 0, so
   ``tb/cosim.sp`` holds LA_HOLD high for the first 5 ns, inside the reset
   that every deck starts with, as the logic in reset does.

Strong patterns stopped the receiver decks
   With the limiting amplifier following the data, every receiver deck that
   reached a 0 to 100 µA pattern stopped with 'timestep too small' within
   0.25 µs, at a post-amplifier cascode, a TIA device or the limiting
   amplifier's bias diode (four runs at tt, commits 8184aa0 to d68defb,
   ``signoff sim tb/receiver.toml ... --corner tt``); those runs are void.
   More decoupling on the amplifier's bias line (4 pF) and fifty Newton
   iterations a point did not mend it. Short exploratory decks, not kept in
   the repository, found the cause: the receiver at tt with fixed codes
   (trim 31), 50 µA of steady light cancelled by an ideal current at REP_IN
   and a 0 to 100 µA PRBS-7 from 20 ns stopped between 31 and 41 ns, each
   time 56 ps after an input edge, at the instant OUTP − OUTN crossed zero
   and the limiting amplifier switched. It stopped the same way with a
   0.1 ns maximum step, with trapezoidal integration, with ``rshunt``, with
   the HBT self-heating off and without the amplifier's first cascodes, and
   it stopped with a 0 to 20 µA pattern and with the bench's noise and no
   pattern at all. With ``reltol=3e-4`` it stopped at 154 ns, and with
   ``reltol=1e-4`` it ran its 1.2 µs to the end (120 s of one core). The
   cause is Newton's loss of convergence at the switching instants at the
   default tolerance, not the circuit. Fix: the receiver decks run with
   ``reltol=1e-4`` (``tb/receiver_bench.inc``), at two to five times the
   cost a µs (55 s against 22 s for a steady microsecond without noise, and
   278 s with the bench's noise).

Limiting amplifier's first pair in saturation
   The amplifier's first pair had its collectors on cascodes with their
   bases on VCC_LA, one Vbe under the supply, while its inputs sit at the
   post-amplifier's output common mode (2.007 V dark at tt). Its
   base-collector junction therefore sat at 0.34 V forward in the dark and
   0.60 V with 100 µA of steady light, and at 0.59 V dark at VCC 2.625 V
   with VCC_LA 2.375 V, slow and cold (the operating point sweep below).
   Fix: the first pair has its collectors on the loads and no cascode. In
   the exploratory 0 to 100 µA deck above its largest base-collector
   voltage fell from 0.61 V (read before the run with the cascodes
   stopped) to 0.12 V. The amplifier's rows stay met at tt, slow and fast
   (``signoff sim signoff/frontend.toml limiting_amp --corner tt`` and
   ``--corner slow,fast``: input 37.2, 41.1 and 32.3 fF, gain 50.6, 53.4 and
   44.6 dB), and ``signoff sim signoff/crossings.toml limiting_amp -j 2``
   reads la_vce 1.420 V (at most 1.5; 1.3665 V with the cascodes).

Detector input pair in forward bias
   The 0.68 V forward base-collector voltage that the deck from dark of
   commit d68defb reported is not the limiting amplifier's. The per-device
   lines of the receiver decks of commit b4c4966 put the largest at the
   detector's input pair: 0.680 V (``xrx.xlos.xqinp``, dark deck), 0.747 V
   (``xqinn``, light deck) and 0.713 V (``xqinp``, LOS deck). Cause: the
   pair took the post-amplifier's output common mode on its bases (about
   VCC - 0.5 V dark, up to VCC - 0.2 V under light), while its collectors
   sat one Vbe under ``vcas``, 0.11 V under VCC_LA. With fixed collectors
   no bias fits the whole window, because a common mode at VCC - 0.2 V with
   VCC 0.25 V over VCC_LA needs the collectors high, and the off device of
   a switched pair at VCC - 0.55 V with VCC 0.25 V under VCC_LA needs them
   low for its Vce. The block bench at tt read 0.61 to 0.64 V at
   ``xqinp`` and 0.44 V at its cascode ``xqcasp`` (``signoff sim
   signoff/frontend.toml los_detector --corner tt -j 2``, commit d379513).

   Fix: the pair is AC-coupled (1 pF and 52 kΩ a side, 3 MHz as at the
   rectifier) and biased from ``bias1`` at 0.7 VCC_LA, so neither VCC nor
   the input common mode reaches its operating point. A 1 MHz corner (2 pF
   and 80 kΩ) was tried first and held the step that the pattern's mean
   leaves when the light goes out for longer than the bench's 0.5 µs of
   dark, so LOS was not asserted at its end. The loads went from 1.2 kΩ to
   850 Ω and the degeneration from 170 Ω to 82 Ω, which keeps the gain of
   4 and lowers the fully switched swing from 0.48 V to 0.34 V, so the
   input cascode keeps about 0.3 V of Vbc. The bench now sweeps the input
   common mode from 1.825 V to 2.425 V (VCC - 0.55 V at 2.375 V to
   VCC - 0.2 V at 2.625 V) at VCC_LA 2.375 V and 2.625 V and prints
   ``sweep_vbc_max_v`` and ``sweep_vce_max_v`` over every npn13G2 of the
   detector. The same command gives 0.183 to 0.196 V and 1.108 to 1.116 V
   there, 0.33 to 0.35 V of Vbc at ``xqinp`` and 0.28 V at ``xqcasp`` in
   the transient, assert 1.514 to 1.862 µA, deassert 2.065 to 2.818 µA,
   hysteresis 2.70 to 4.50 dB and time_us 0.31 to 0.36 µs over the five
   samples (before: 1.23 to 1.862 µA, 2.065 to 2.818 µA, 3.6 to 4.5 dB,
   0.25 to 0.30 µs, with sample 4 missing its deassert). input_ff rose
   from about 10 fF to 19.0 to 19.5 fF a side, inside the 20 fF that the
   limiting amplifier's bench allows the detector.

   Not mended: the rectifier cascode ``xqr2cp`` reaches 0.41 to 0.42 V of
   Vbc in the transient (0.41 to 0.43 V before), and sample 4 reads 2.7 dB
   of hysteresis. The sweep holds the input pair at balance, because the
   coupling blocks any DC drive, so a fully switched pair at VCC_LA
   2.625 V is seen only in the transient at the corner's own VCC_LA.

   The filter's tracking capacitors change the mismatch draws (the cal
   bench's tt sample 1 now ends at code 25, not 30), and with them the
   same bench at commit ca86351 meets all four LOS rows over the five tt
   samples (assert 1.365 to 1.862 µA, deassert 2.065 to 2.818 µA,
   hysteresis 3.60 to 4.50 dB, time 0.31 to 0.36 µs; ``signoff sim
   signoff/frontend.toml los_detector --corner tt -j 2``). At slow four of
   the five samples read 2.70 dB of hysteresis (sample 3 first stopped at
   its operating point, and runs with the filter's node sets of the next
   note); at fast samples 2 to 5
   miss one or two LOS transitions and the rectifier cascodes ``xqr2cp``
   and ``xqr2cn`` reach 0.50 to 0.55 V of Vbc (``--corner slow,fast
   -j 2``). The four LOS rows stay open.

Output common mode under light
   Both TIA outputs fall with the photocurrent once the DC loop cancels it
   at the replica, and the post-amplifier's resistor tail, which sits at
   about 0.2 V, loses current. The loads then lifted OUTP and OUTN and the
   cascodes' Vce with them. The bench ``vce_light`` (``signoff sim
   signoff/frontend.toml vce_light --corner tt`` and ``--corner
   slow,fast``, ``signoff sim signoff/crossings.toml vce_light``) read an
   output common mode of 2.146 V dark and 2.407 V with 100 µA at fast, and
   the cascode ``xqcasn`` at 1.605 V of Vce there and 1.658 V at
   slow_hot_high (ss, 2.625 V, 85 C). The limiting amplifier's first tail
   ``xq1tail`` followed the common mode to 1.571 V at fast and 1.608 V at
   fast_rhigh, where the common mode reached 2.462 V. The earlier benches had
   missed it: the whole-circuit bench steps 100 µA for 150 ns without
   cancelling it, and the post-amplifier bench holds its inputs at the dark
   level. A current-source tail needs more than the 0.2 V that the core's
   output level leaves. The fix is a common-mode loop with a sink at the
   load top (see Post-amplifier in the design document), after two
   attempts. The first, an npn13G2 pair with resistor loads into a 10 µm
   sg13_hv_nmos sink, put 1.97 V of Vce on the sense device, whose collector
   sat on VCC, and held the common mode to about a quarter of its rise
   (+28 mV at 50 µA at tt). The second gave the sense device a load of its
   own and a 60 µm sink, but at fast its 130 µA tail dropped 1.95 V on the
   30 kΩ loads and both devices saturated (Vce 0.02 and 0.15 V), so the
   common mode rose 130 mV at 50 µA. The third, an sg13_hv_nmos pair with a
   pmos mirror driving a 20 µm sink, holds the common mode within 14 mV from
   dark to 100 µA at every crossing, and the largest Vce under light is
   1.448 V, the core's follower at fast_rhigh. Each attempt ran
   ``signoff sim signoff/crossings.toml vce_light --corner
   slow_hot_high,fast,slow,tt`` on a copy of the tree.

Operating point of the stability bench with the common-mode loop
   With the loop in place the stability bench's first operating point at
   fast and 0 C failed in gmin and source stepping and in its
   pseudo-transient (``signoff sim signoff/frontend.toml stb --corner
   tt,slow,fast``). Node sets on the post-amplifier and its loop, as in the
   other whole-circuit decks, converge it. At slow and 0 C the same bench,
   and the LOS bench's front end in two slow samples, still reached their
   operating point only through the transient fallback in the clean-clone
   CI of commit 390583d, and its phase margin read 85.41° there against
   85.36° from a direct solve. ``.option noopiter`` in those two decks,
   which skips the first plain Newton solve, converges them directly
   (``signoff sim signoff/frontend.toml stb ac --corner tt,slow,fast`` and
   ``los_detector --corner slow``).

Hold ratio masking a fault
   In the clean-clone CI of commit 65bb977 the fault offset_loop_sign was
   not caught: its latched loop leaves the running correction still, the
   new hold measure divided by that zero rate, and ngspice's "argument out of
   range for divide" made four runs give no value for la_offset_mv instead
   of failing it. The measure now prints no hold ratio for a loop that does
   not move (a known-answer case in ``tests/test_measure.py``), and the
   patched copy then reads 309.5 to 321.1 mV of offset at fast (``signoff sim
   signoff/frontend.toml limiting_amp --corner fast -j 6`` on a copy with
   the patch applied).

DC loop centring against the trimmed dark level
   The same runs acquired within 3.50 µs (10 µA), 7.50 µs (90 µA) and
   6.80 µs (from 90 to 50 µA), each within 10 µs, but centred 3.31, 4.40 and
   18.85 mV from the trimmed dark level. The dark level is read 21 cycles
   after DONE, before the fast gear can act, so it is the trimmed residual
   (+1.36 mV), while under light the loop settles where half the filtered
   decisions read 1. The 0 to 100 µA figure is explained in the next note;
   an earlier version of this note put it down to the median of the
   filtered, sampled pattern, which is wrong.

Strong pattern centred by steady light
   In the light deck of commit b4c4966 the loop acquired 50 µA of steady
   light to 3.2 mV, and the judged 0 to 100 µA pattern that followed it
   two periods later averaged 21.18 mV from the dark level. Read from the
   deck's waveform (``waves.raw``), the pattern's levels at OUTP − OUTN
   were −164.5 and +116.1 mV and its mean 18.0 mV below that of the steady
   light, because the post-amplifier's gain falls with the light on its
   signal side (its resistor tail follows the input common mode). The
   filter's ripple at the comparator was −37 to +42 mV about a median that
   lay within 0.1 mV of the mean, so the loop would centre the pattern, but
   it had no time to, and it could not have within 10 µs. Inside the ripple
   the decisions agree only a little more often one way than the other, so
   the fast gear never starts and the slow gear creeps. The logic
   testbench, given the post-amplifier's compression as a square term, left
   the pattern 19.1 mV from the dark level after 1016 cycles, and a model
   of the loop driven by the deck's waveform (outside the project) took
   about 520 µs to come within 3 mV.
   Fix: DONE closes two 5.1 pF tracking capacitors on each side of the
   filter, so its time constant is about 120 ns while the loop tracks and
   the ripple falls about sevenfold. During the search they add only the
   parasitic of their floating bottom plates (about 60 fF a side), because
   the switches sit under the plates and are open until DONE. The
   longer delay made the fast gear hunt (see "Fast gear hunting behind
   the slower filter"). The light and LOS decks now let the loop acquire
   the 0 to 100 µA pattern itself.

Operating point with the tracking capacitors
   In the clean-clone CI of commit 7b41955 the first operating point at
   slow and 0 C failed in gmin stepping, source stepping and its
   pseudo-transient in the ac, noise and frontend benches and in slow
   sample 3 of the detector's bench, so eleven rows gave no value and two
   faults could not be judged. The tracking capacitors' bottom plates and
   the filter outputs had no starting point. Fix: node sets put the plates
   at 0 V and the filter outputs at 1.9 V (``tb/frontend_nodeset.inc`` and
   ``tb/receiver_nodeset.inc``). ``signoff sim signoff/frontend.toml ac
   noise frontend los_detector --corner slow -j 4`` then runs every
   operating point.

Receiver decks on stale logic
   ``signoff sim`` takes the compiled logic from ``build/rtl``, which only
   ``make build`` (and so ``make receiver`` and ``make test``) refreshes.
   The receiver decks of commit ca86351, started with ``signoff sim``
   straight after the change to ``rtl/dc_track.sv``, therefore ran the
   earlier logic (fast gear on 32 agreeing decisions, no pacing, no take
   back) with the new filter. The deck from dark showed it: dc_code moved
   one code every cycle from its first fast step and overshot to 10 mV
   below the dark level. Those runs are void, and so are the tt runs of
   the cal and frontend benches and the slow run above as figures for the
   tracking loop; the clean-clone CI builds the logic from source. Run the
   decks with ``make receiver``.

   An exploratory copy of the light deck (not kept), with the limiting
   amplifier and the detector replaced by shorts from LA_OUTP and LA_OUTN
   to OUTP and OUTN and resistors on their bias pins, ran the current logic
   from ``build/rtl``: one dark calibration, then 0 to 100 µA of PRBS-7
   straight from dark for 31 double periods, judged on the last. It read an
   acquisition of 5.80 µs, a centring of 1.67 mV from the trimmed dark
   level (1.00 mV), an eye of 126.8 mV about zero at OUTP − OUTN and 0 bit
   errors (``signoff sim tb/receiver.toml receiver_light --corner tt`` in
   that copy). A first version of the copy left ``ib_la`` and ``ib_los``
   without a DC path and crashed ngspice with a segmentation fault.

Include paths under a folder with a space
   The README's ``make`` in a clone under ``/tmp/New User5/Clone`` stopped
   at "Could not find include file /tmp/New": the command benches wrote the
   cell netlist's include as an absolute path, which ngspice splits at the
   space, and signoff refused the plain decks' ``.include $ROOT/...`` lines
   there. The decks now name their includes relative to the project's root,
   which signoff inlines into a plain deck and ``tb/ngspice_run.py`` inlines
   into a command bench's deck, and the netlist's include is taken relative
   to the run folder, where signoff writes it. The co-simulation and model
   tests run from a folder whose name holds a space.

Fast gear hunting behind the slower filter
   With the tracking capacitors, single fast steps every cycle crossed a
   residual of two or three codes only after four or five steps, because a
   step reaches the logic about three cycles after it is made. The loop then
   hunted about the threshold with a period of about 40 cycles, about 300
   code steps in every judged window of the logic testbench and ±2 mV at
   the output. Fix: the fast gear takes its single steps on every fourth
   cycle and enters on 16 agreeing decisions instead of 32, and the first
   decision against a larger step takes back three of those steps at once.
   A first version took steps back after a step that had ended at the floor,
   where nothing had overshot, and hunted at code 0 with LA_HOLD high at the
   end of a window; steps that end at 0 or 1023 are now never taken back.
   The testbench then counts 0 failures, 513 steps in 39 windows,
   acquisition within 128 cycles and centring within 1.51 mV
   (``signoff sim signoff/frontend.toml logic``).

Receiver decks over their time budget
   The receiver deck from dark (two calibrations, 13.9 µs) had not finished
   after 20 minutes of one core at tt. A 1 µs piece of it took 91 s at tt
   with 10634 time points (0.094 ns apart on average, against 0.25 ns in the
   calibration bench). Without the seeded input noise the same piece took
   85% of that time, so the noise is not the cause. The limiting
   amplifier's 50 ps edges, driven by every disturbance at OUTP − OUTN in
   the dark, and the detector's 76 self-heating npn13G2 set the step and
   the cost. The decks therefore run outside CI (``make receiver``), and
   the item stands in ``signoff/pending``. With the limiting amplifier
   following the data, the deck from dark of commit d68defb took 44 minutes
   at tt with two other decks sharing the machine. At ``reltol=1e-4`` the
   three decks of commit b4c4966 took 122 minutes of wall time and 260
   minutes of CPU together at tt (``signoff sim tb/receiver.toml
   receiver_dark receiver_light receiver_los --corner tt -j 3``).

Whole circuit
-------------

Calibration run too slow
   The first cal run took about 16 minutes of one core, against a budget of
   3. A profile showed 60% of the time in the PSP model of the MOS devices,
   of which the DAC held 136. Each bit's unit sinks became one device of 2^k
   fingers, which the kit's mismatch model scales by area exactly as 2^k
   units. The shifters drive the switch gates directly, without a second
   inverter pair. DONE leaves the logic without a kit buffer. With ngspice's
   default trapezoidal integration and tolerances, and the calibrations
   packed closer in time, a run takes about 2.6 minutes.

Operating point lost at fast and low supply
   At ff, 2.375 V and 85 C, two of ten cal samples (2 and 7) lost their
   operating point: dynamic and true gmin stepping and source stepping all
   failed. The node sets covered the TIA core only, so the post-amplifier's
   pair and cascode emitters started at zero under bases near 1 V and at
   vcas, and the first Newton steps drove those junctions far forward. The
   node sets in ``tb/frontend_nodeset.inc`` now also hold OUTP, OUTN and the
   post-amplifier's inner nodes. Note that ngspice still prints "The
   temperature limiting function received NaN" once in every run that
   starts from these node sets, at every corner. It comes from the first
   Newton step, and dynamic gmin stepping then completes.

Transients stopped at Q1
   Four cal runs stopped with 'timestep too small' at 1.3, 4.3, 9.5 and
   13.3 µs, three at a Q1 half and one at a post-amplifier cascode. The same
   deck of the run at 1.3 µs ran to the end with selft = 0 on the two Q1
   halves alone (a diagnosis, not a fix), and just before the stop the clock
   node alternated from one time step to the next. The trapezoidal rule does
   not damp the coupling between the self-heating thermal nodes and the
   collector currents. Gear integration (``method=gear`` in the ``[spice]``
   options of ``signoff/frontend.toml`` and ``signoff/crossings.toml``) runs
   all four to the end with the same codes where they can be compared. It
   costs about 35% more time steps. A copy of one tt sample's deck took
   120 s with the trapezoidal rule and 166 s with Gear (three runs at a
   time on 3 cores), and the frontend bench at tt took
   2 min 34 s (``signoff sim signoff/frontend.toml frontend --corner tt``).
   A maximum step of 5 ns instead of 1 ns saved only 6%, so the cal
   transient kept its 1 ns step, stated on its ``tran`` line. The
   extracted core needed 0.5 ns (Convergence sweep, below).

Node sets lost on the extracted core
   With the core's layout key in place, ngspice printed "Nodeset on
   non-existent node - xfe.xcore.xsignal.x, ignored" for the eight node sets
   inside the two TIAs, and went on. The extracted core is flat, so its inner
   nets are named ``xsignal_x``, and signoff renames schematic-style names
   only below an instance of the drawn cell in the deck itself, not below
   ``xfe`` of the included top level. ``tb/frontend_nodeset.inc`` now names
   those nets as the extraction does, and a unit test resolves every name of
   it against ``build/extracted/tia_core.spice``. The frontend command
   resolves its node sets and npn13G2 probes against ``$SIGNOFF_NETLIST`` at
   run time, so it reads either netlist.

Co-simulation runs once a process
   The .noise analysis that sizes the frontend bench's input noise started
   the Icarus simulation, and the transient that followed found it spent
   ("This VVP simulation has already run and can not be reused", and the
   logic held code 0). A second circuit in the same process fails alike. The
   frontend bench is therefore a command, ``tb/frontend_run.py``, which runs
   ``tb/noise.sp`` and then ``tb/frontend.sp`` in separate processes.

Saved vectors and .noise
   A netlist ``.save`` stops ngspice's noise analysis ("no data saved").
   Benches that need both select their vectors with ``save`` in the control
   block, just before the transient.

Loss-of-signal detector
-----------------------

Rectifier cascode saturated
   The first rectifier stage had 2.6 kΩ loads and its cascodes on the input
   stage's ``vcas``. Fully switched by the 100 µA pattern, one load dropped
   about 0.8 V, the cascode reached 0.73 V of Vbc, and the transient stopped
   at 20 ns with 'timestep too small' at that cascode. The rectifier
   cascodes now have their own ``vcas2`` 0.45 V under VCC_LA, the loads are
   2 kΩ, and the rectifier inputs sit near 0.56 VCC_LA. The input stage's
   loads were checked the same way and its tail went from 600 µA to 400 µA,
   so its cascodes stay under 0.4 V of Vbc when fully switched.

Noise source stopped the transient
   With the front end's noise as a trrandom voltage in series with the
   source, the transient stopped with 'timestep too small' at 10.65 ns, at
   the end of a pattern edge, at 100 µA and at 20 µA alike, and also with
   the source's rms set to zero. Without the source it ran. The noise is now
   a trrandom current across the inputs, sized to 0.75 mV rms on the source
   and load resistance, and the transient runs at every corner. Cascode
   bleeds of about 5 µA had been added first and did not by themselves let
   it run.

Pattern source with equal time points
   With 400 ps edges the repeating PWL of the pattern had two equal time
   points where its last bit met its closing edge, and ngspice warned of
   non-increasing points. The unit pattern now starts inside its first run,
   so the repeat falls between two equal bits.

Block bench too slow
   With 250 ps edges, 0.5 ns noise samples and MOS current sinks, one
   microsecond of transient took about 40 s at tt, so a 15.5 µs schedule
   would have run for ten minutes. The stage tails, follower sinks and
   bleeds became rppd resistors (twelve fewer sg13_hv_nmos), the edges
   became 400 ps and the noise samples 1 ns, the average was shortened from
   100 ns to 40 ns, and the schedule to 4.05 µs with 150 ns steps. A run now
   took about 75 s at tt (``signoff sim signoff/frontend.toml
   los_detector --corner tt --samples 0 -j 2``), and fifteen runs at tt, slow
   and fast with five samples each took about 12 minutes on two cores, about
   95 s a run with the 0.9 dB schedule. Both are over the bench budget of
   1 minute, which ``signoff/pending`` records (see Bench time below).

Hysteresis at its limit
   The first divider taps (v_a 7.6 mV, v_d 11.8 mV at the replica) gave
   assert_ua 1.259 and deassert_ua 2.512 at tt, a hysteresis_db of 6.0,
   because the front end's noise raises the rectified mean more at the assert
   level than at the deassert level. The taps are now 220 Ω and 70 Ω
   (v_a about 8.9 mV, v_d about 11.7 mV), which gives 1.585 and 2.512 µA and
   4.0 dB.

Hysteresis on the limits by rounding
   With steps of 1 dB the hysteresis figure is a whole number of dB, and
   with amplitudes rounded to three decimals it read 3.0005 or 6.0012 where the
   true ratio was exactly 3 or 6 steps, so the rounding decided the row.
   The steps are now 0.9 dB, whose multiples near the limits are 2.7, 3.6,
   5.4 and 6.3 dB.

Front-end instance after the merge
   After the DC loop was merged, ``frontend`` gained the ports r0 to r9 and
   ``ib_dc``, and ``tb/blocks/los_frontend.sp`` still instantiated the old
   port list, so every run failed at the front end's netlist with 'Too few
   parameters for subcircuit type frontend'. The instance now carries the
   DC code buffers of ``tb/fixed_code.inc`` and ``ib_dc``.

Input stage saturated at fast
   With the merged front end the dark output common mode is 2.14 to 2.16 V
   at fast, against 2.0 V before. The input cascodes had their bases on
   ``vcas`` 110 mV under VCC_LA, which left the input device 0.19 to 0.21 V
   of Vce at the operating point, and ``signoff sim signoff/frontend.toml
   los_detector --corner fast --samples 5 -j 2`` voided samples 1, 4 and 5
   with 'timestep too small' at ``xqinp`` or ``xqcasp`` during the 100 µA
   segment. The cascode bases now sit on VCC_LA, as in the limiting
   amplifier, which gives 0.31 to 0.33 V of Vce at the same operating point
   and no voided transient at fast.

Level spread over mismatch (open)
   The replica pair's offset (about 1 mV against the 9 mV reference at
   85 C) and the single followers of each rectifier were taken as the main
   terms. Each attempt below was run with ``signoff sim
   signoff/frontend.toml los_detector --corner tt,slow,fast --samples 5
   -j 2`` unless another command is named.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Result
      * - 0
        - none, with the merged front end (fast only)
        - fast samples 1, 4 and 5 voided (see above), sample 2 never
          deasserts up to 2.818 µA, sample 3 reads 1.23 µA, 2.291 µA and
          5.4 dB
      * - 1
        - input cascode bases on VCC_LA, load 0.95 kΩ (gain 3.2); an
          AC-coupled second stage of gain 2.5 (300 µA, no cascode, bases on
          ``vcas2``) ahead of the rectifier's own coupling; taps 310 Ω and
          100 Ω; signal pair as four Nx = 4 instances a side; two instances
          a follower in both rectifiers; ``ib_los`` 100 µA through a 5:1
          mirror; holds of 120 ns (3.48 µs in all)
        - tt: assert 1.109 to 1.365 µA, deassert 2.065 to 2.541 µA,
          hysteresis 3.6 to 6.3 dB (samples 1 and 4 at 6.3), sample 5
          voided by a failed operating point at ``xqinp``. slow: samples 1,
          3 and 5 read 1.0 / 2.065 / 6.3, 1.23 / 1.862 / 3.6 and
          1.109 / 2.065 / 5.4, sample 4 never asserts down to 1 µA, and
          sample 2 was voided by the front end's own operating point.
          fast: 1.365 to 1.514 µA, 2.291 to 2.818 µA, 3.6 to 6.3 dB, every
          sample measured. time_us at most 0.38 µs
      * - 2
        - attempt 1 circuit unchanged; holds of 150 ns (4.05 µs in all);
          transient started from no light with a 20 ns ramp to 100 µA;
          ``.nodeset`` on the input stage in ``tb/blocks/los_detector.sp``
        - tt: assert 1.109 to 1.365 µA, deassert 2.065 to 2.291 µA,
          hysteresis 3.6 to 6.3 dB (sample 4 at 6.3), every sample
          measured. slow: samples 1, 3 and 5 read 1.109 / 2.065 / 5.4,
          1.23 / 1.862 / 3.6 and 1.109 / 1.862 / 4.5, sample 4 never
          asserts down to 1 µA, and sample 2 was voided by the front end's
          own operating point. fast: samples 2, 3 and 5 read 1.514 / 2.291
          / 3.6, sample 4 reads 1.365 / 2.541 / 5.4, and sample 1 never
          asserts down to 1 µA (it read 1.365 / 2.818 / 6.3 in attempt 1).
          time_us at most 0.375 µs, power_mw 4.27 to 4.29 at tt, vce_max_v
          at most 1.30 V

   In attempt 1 the assert and deassert levels of one sample moved in
   opposite directions (tt sample 1 reads 1.23 and 2.541 µA, sample 2
   reads 1.365 and 2.065 µA), so the spread is now in the hysteresis itself
   rather than in a common offset. A transition that lags into the next
   step widens the reading on both sides, and the shorter 120 ns hold
   (three time constants of the average, with a small overdrive near the
   threshold) is the first suspect. The next run must go back to 150 ns
   holds with the attempt 1 circuit to separate the two changes. The
   operating point at the 100 µA start also failed in one tt sample, so
   the transient should start from a small amplitude instead.

   Attempt 2 made these changes one at a time with ``signoff sim
   signoff/frontend.toml los_detector --corner tt,slow --samples 5 -j 2``
   (the nodeset at tt only). The table gives assert µA / deassert µA /
   hysteresis dB.

   .. list-table::
      :header-rows: 1

      * - Step
        - tt
        - slow
      * - 150 ns holds
        - sample 1 1.23 / 2.291 / 5.4, samples 2 and 3 1.365 / 2.065 /
          3.6, sample 4 1.109 / 2.291 / 6.3, sample 5 failed operating
          point at ``xqinp``
        - sample 1 1.109 / 2.065 / 5.4, samples 3 and 5 1.23 / 1.862 /
          3.6, sample 2 failed front-end operating point, sample 4 never
          asserts
      * - start from no light
        - as above, and sample 5 still fails at ``xqinp`` with the input
          at balance
        - sample 5 1.109 / 1.862 / 4.5, the rest as above
      * - input stage nodeset
        - sample 5 1.23 / 2.065 / 4.5, the rest as above
        - not run

   The 150 ns hold brought tt sample 1 and slow sample 1 down from 6.3 to
   5.4 dB, so the short hold of attempt 1 accounts for those two readings.
   At tt, sample 4 reads 6.3 dB, and slow sample 4 never asserts at either
   hold, so those two come from the circuit. The operating point of tt
   sample 5 did not depend on the start amplitude, and the nodeset mended
   it. With no signal at the operating point, ``rect_ref`` sits 57.5 to
   63.8 mV above ``rect_main`` at tt and 42.4 to 46.9 mV at slow, where
   slow sample 4 has the smallest gap, which fits a detector that sees
   the 1 µA pattern as signal. The front end's own operating point at slow
   sample 2 failed at ``xsignal_xq2`` of the core in gmin stepping, source
   stepping and the transient operating point, and ``.options
   method=gear`` in ``tb/blocks/los_frontend.sp`` did not mend it, so that
   change was dropped. Fast was not run in these steps, so which of the
   three changes turned fast sample 1 from 1.365 / 2.818 µA into a sample
   that never asserts is not known. Its deassert level was already at the
   top step in attempt 1. The next attempt must change the circuit,
   starting with the offset between the rectifier and its replica.

Circuit of attempts 1 and 2 breaks the receiver's operating point
   With the circuit of attempts 1 and 2 in the receiver top, the
   operating point of the receiver deck from dark failed in gmin and
   source stepping at tt, while the same deck with the first circuit and
   either limiting amplifier converged (each tried by an operating point of
   the deck alone). The detector in ``spice/los_detector.spice`` is
   therefore the first circuit again, with its 20 µA bias, until a circuit
   change holds both the levels and the whole circuit's operating point.
   Its figures with the bench of attempt 2 are those of the run named in
   ``signoff/pending``.

Input admittance
   The bench runs an .ac at 100 MHz with a differential drive of 0.5 V a
   side and takes the current into each input. Attempt 1 gives input_ff of
   7.4 to 8.0 fF a side and input_kohm of 2.9 to 4.1 MΩ between the inputs
   over all fifteen runs, with the input pair fully switched at the
   operating point. Attempt 2 finds the operating point with the inputs at
   balance and gives 9.4 to 10.8 fF and 440 to 636 kΩ. Both are inside the
   20 fF and 20 kΩ that the limiting amplifier's bench allows the
   detector.

Bench time
   With the 4.05 µs schedule and 58 npn13G2, a run takes 59 to 65 s at tt,
   64 to 78 s at slow and 64 to 76 s at fast (two runs at a time on two
   cores, from the run folders' times in attempt 2), so every corner is at
   or over the 1 minute budget. Attempt 1's 3.48 µs schedule took 53 to
   55 s at tt and 66 to 73 s at slow.

Start-up
--------

The start-up bench (``tb/startup.sp``) ramps VCC, VDDD and both bias
currents from zero over 1 µs with the code held at 32, runs an ``.op`` at the
final supplies from the node sets, and then a transient from zero with
``uic``, which skips the node sets. It is run with the kit's self-heating on,
and the selft = 0 fallback is not needed. ``signoff sim signoff/frontend.toml
startup --corner tt,slow,fast -j 3`` gives a settle_ns of 0 to 0.1 ns at 0
and 85 C at every corner, so every listed node is within 5 mV of its level
when the ramp ends. A run takes about 5 s.

Level shifters at the operating point
   Once the DC DAC's ten level shifters joined the trim DAC's six, the
   start-up deck's ``.op`` at slow and 0 C failed gmin and source stepping,
   and its pseudo-transient fell to the solution with every level near 0 V,
   so settle_ns read the run's full 2000 ns (clean-clone CI of commit
   c6b637b). The calibration at slow, sample 2, failed its operating point
   the same way in the CI of commit 72c204c. Node sets on the DAC's bias
   alone mended 0 C but stopped the 85 C transient at its first time
   point. Cause: each level shifter is a cross-coupled latch, and sixteen
   of them left the solver without a start. Fix: node sets put every latch
   in the state of its input at the operating point (``tb/startup.sp``;
   ``tb/cosim_nodeset.inc`` for the co-simulating decks, whose bridges read
   0 there). ``signoff sim signoff/frontend.toml startup -j 2`` then gives
   0 to 0.1 ns at every corner at 0 and 85 C, and ``signoff sim
   signoff/frontend.toml cal --corner slow --samples 2 -j 2`` completes both
   samples (offset 0.44 and 1.90 mV, 79 cycles, no polarity errors).

Transient from zero stalled at slow and hot
   At slow and 85 C the transient stopped at its first time point with
   'timestep too small' at a Q1 half, while slow and 0 C ran. A first step of
   0.1 ns (``tran 0.1n ... 1n uic``) starts it at every corner and at 0 and
   85 C.

Running clock shifts the output levels
   With the 20 MHz clock running, OUTP and OUTN stayed about 6 mV below the
   levels of the unclocked ``.op`` at slow and 0 C, so the row could never be
   met. The clocked comparator loads the filter nodes, and that current flows
   through the post-amplifier loads. The bench holds the clock low, as the
   ``.op`` does.

Convergence sweep
-----------------

``make robustness`` runs cal with ten mismatch samples and frontend once at
each of the corners tt, slow and fast and the crossings slow_hot (ss,
2.375 V, 85 C, res, cap and hbt wcs, VDDD 1.08 V) and fast_low (ff, 2.375 V,
85 C, bcs, VDDD 1.08 V). It is not part of CI. On the schematic it took
about 50 minutes at its default of three runs at a time, and on the extracted
core about 45 minutes with ``python3 tb/robustness.py -j 6`` (attempt 2
below). The crossings are corners of ``tb/robustness.toml`` alone, which
includes ``signoff/frontend.toml``, so no CI configuration runs its rows
there. The target calls::

   signoff sim tb/robustness.toml cal --samples 10 --corner tt,slow,fast,slow_hot,fast_low -j 3 --out build/robustness/cal
   signoff sim tb/robustness.toml frontend --corner tt,slow,fast,slow_hot,fast_low -j 3 --out build/robustness/frontend

It then reads every run's log and writes ``build/robustness/summary.txt``,
which lists each run with its corner, sample, length and status. A run is
voided when ngspice aborted it ('timestep too small', a failed operating
point). ``python3 tb/robustness.py --report`` reads the logs of the last
sweep again without running anything.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Runs
     - Voided
   * - 0
     - none (trapezoidal integration, node sets on the core only)
     - cal at slow_hot and fast_low, ten samples each
     - 6 of 20: fast_low samples 1, 4 and 6 (transient) and 2 and 7
       (operating point), slow_hot sample 3 (transient)
   * - 1
     - Gear integration, node sets on the post-amplifier, 1 ns maximum step
       stated on the cal transient
     - the six voided runs of attempt 0
     - 0 of 6
   * - 1
     - the same
     - the whole sweep in one call of ``signoff sim`` with both benches (50
       cal runs, 5 frontend runs and 8 frontend runs with mismatch at tt,
       which the shared ``--samples 10`` added before that call was stopped)
     - 0 of 63
   * - 1
     - the same
     - ``make robustness`` as it stood, on the schematic
     - 0 of 55 (50 cal, 5 frontend)
   * - 0 on the extraction
     - the core's layout key (extracted core with wiring capacitance), the
       rest as in attempt 1
     - ``python3 tb/robustness.py -j 6``
     - 3 of 55: cal tt samples 5 and 8 and slow sample 9, each a
       transient stopped with 'timestep too small' (at the post-amplifier's
       input device once and at the signal Q2 twice)
   * - 1 on the extraction
     - cal's maximum step 0.7 ns, and ``set xtrtol=7``, which keeps the
       default trtol that ngspice cuts to 1 where XSPICE bridges are present
     - ``python3 tb/robustness.py -j 6``
     - 6 of 55: cal tt samples 3 and 9, fast samples 2, 4, 8 and 9 (the
       signal Q2 five times, a post-amplifier cascode once)
   * - 2 on the extraction
     - cal's maximum step 0.5 ns, the default trtol kept
     - ``python3 tb/robustness.py -j 6``
     - 0 of 55 (50 cal, 5 frontend)

Attempt 0 was run as ``signoff sim tb/robustness.toml cal --corner fast_low
--samples 10 -j 3`` and the same at slow_hot. The six runs of attempt 1 were
copies of the voided runs' decks with the two changes, run by ``ngspice -b``.
No run was voided after attempt 1 on the schematic or after attempt 2 on the
extraction, so no run stands in ``signoff/pending``.

Between attempts 0 and 1 on the extraction, copies of the voided decks were
run by ``ngspice -b``. A maximum step of 0.5 ns, 0.7 ns or 0.8 ns, reltol
1e-4, gmin 1e-11, vntol 1e-5, or abstol 1e-11 with vntol 1e-5 and chgtol
1e-15 each ran tt sample 8 to the end with the same code (25) and offset
(1.505 mV). itl4 = 100, trtol = 1 (which XSPICE sets anyway), abstol 1e-11
alone and rshunt = 1e12 did not. ``set xtrtol=7`` halved a run (119 s against
203 s at tt sample 1, with the same code and offset to 1 µV), but attempt 1
showed that the larger steps it allows void more runs, so it was dropped. The
stops fall 5 to 12 ns after a rising clock edge, while the comparator
regenerates and its inputs swing by about 0.2 V, while the core's own nodes
do not move, which points to a numerical failure at Q2 rather than a circuit
one.

On the schematic, the longest cal run of the sweep took 155 s and the
longest frontend run 161 s, three at a time on 3 cores. Every calibration
took 79 cycles with no polarity error, the trimmed offset was at most 3.24 mV (fast, sample 6),
and frontend counted no error at any of the five corners. Note that
``--corner`` judges every row at every listed corner, so the sweep also shows
42.7 mW of supply power at fast, where the power row does not apply,
because the specification sets supply power at the typical corner.

On the extraction (attempt 2, six at a time on 8 cores), cal runs took 188
to 239 s at tt, fast and the two crossings and 269 to 296 s at slow, and the
frontend runs 213 to 281 s. A cal run therefore takes more than the 3 minutes
of one core that it is budgeted: about 200 s at tt and 270 s at slow even
with only four runs on 8 cores. The extraction adds about a quarter to the
schematic's time and the 0.5 ns step a few percent; no faster setting was
found that does not void runs. Every calibration took 79 cycles with no
polarity error, the trimmed offset was at most 2.89 mV (slow, sample 7) and
the untrimmed offset at most 23.8 mV, and frontend counted no error at any of
the five corners.

Benches and logic
-----------------

Parameter braces in a behavioural source
   ``v(vddd) * {floor(code / 1) - 2 * floor(code / 2)}`` in a B source gave
   −32 V on a code line, because the braces are replaced by their values as
   text without parentheses. The start-up bench now ties the buffer inputs of
   code 32 to VDDD and ground directly, so they follow the supply ramp.

Co-simulation bit order
   d_cosim connects a Verilog vector most significant bit first, so a wrapper
   port list ``[clk rst_n cmp]`` drove the comparator input from the clock.
   The wrapper now maps ``inputs[2:0]`` to clk, rst_n and cmp, and
   ``outputs[6:0]`` to done and code[5:0], in the order of the deck's lists.

Compound names in ngspice loops
   ``$&t_release_{$run}`` expands to a wrong value without an error. Each loop
   first copies the vector into a plain name (``let t_release_now =
   t_release_$run``) and expands that.

Stale measures
   A failed ``meas`` keeps the value of its last success, so every measure in a
   loop is preceded by ``unlet``, and a missing DONE stops the calibration
   figures with an error instead of reading old crossings.

PRBS judged one bit late
   A sampling phase searched over a whole bit let an inverted pattern pass
   when sampled just before the next bit. The search now covers a latency of
   0 to 7/16 of a bit after the bit centre.

Vectors lost between analyses
   Vectors made with ``let`` belong to the current plot and vanish when the
   next analysis starts one. Running maxima across operating points are kept
   in control variables.

Keywords as names in the logic testbench
   Icarus stopped the first compile of ``tb/logic/trim_sar_tb.sv`` with
   syntax errors at task arguments and local variables named ``context`` and
   ``before``, which are SystemVerilog keywords. They became ``case_name`` and
   ``earlier_failures``.

Last reset cut after DONE
   The case that cuts a search with reset waited one edge more than its count
   before asserting reset, so the cut meant for cycle 78 came after DONE and
   no cut fell on cycle 1. The wait is now one edge shorter, and every cut
   lands on cycles 1 to 78 while DONE is low.

Tracking logic
--------------

The figures below come from ``signoff sim signoff/frontend.toml logic`` in
this tree, or from ``tb/logic/frontend_logic_tb.sv`` compiled by ``iverilog
-g2012`` with the RTL and a copy of ``rtl/dc_track.sv`` whose parameter was
changed, and run by ``vvp -n``.

Unknown test of a concatenation
   The first run of the tracking testbench ended every search at code 0 and
   left dc_code at 0 in the dark. Its comparator model updated the filter
   under ``if (!$isunknown({code, dc_code}))``, which Icarus 13 takes as false
   while both vectors are known, so the filter never moved from 0 mV. Each
   vector is now tested alone.

Run counter too narrow for a later entry
   With FAST_ENTRY at 48 the count of agreeing decisions has to reach 64,
   which a 6-bit counter wraps to 0, so the fast gear never reached its
   largest step and 48 checks failed. The counter width now follows from the
   parameters.

Fast gear dither while centred
   The fast gear entered on the fourth agreeing decision met every case of
   the testbench (0 failures, acquisition within 78 cycles, centring within
   1.48 mV) but moved dc_code on 9758 of the 22352 judged cycles. The
   decision noise (0.18 mV rms) is below half a code (0.43 mV), so within a
   code of the threshold four decisions in a row agree most of the time, and
   the fast gear then steps on the edge after the decision that would have
   stopped it. The output swung by about ±1.5 mV under steady light and from
   −3.7 to +6.1 mV with the 0 to 20 µA pattern, which is dither in the data
   band. The fast gear is now entered on 32 agreeing decisions
   (FAST_ENTRY = 32), more than a centred, filtered and sampled PRBS-7 gives
   in a row (14 at τ = 17.5 ns, 10 at 20 ns, from a model of the sampled
   pattern outside the project). The testbench then counts 0 failures, 1117
   steps, at most one step in each pattern window, acquisition within 106
   cycles and centring within 1.54 mV.

Fast gear hunting under steady light
   In the receiver deck from dark of commit e26b274 (``signoff sim
   tb/receiver.toml receiver_dark ... --corner tt``) the loop under
   10 µA of steady light hunted between dc_code 84 and 92, +1.98 and
   −1.48 mV at OUTP − OUTN, about every 1.6 µs: a residual of a few codes is
   well above the decision noise, so 32 decisions in a row agree, and with
   single steps for only four cycles the fast gear crossed the threshold in
   steps of two and overshot by 8 codes. The judged pattern period then sat
   3.31 mV from the dark level. The fast gear now takes single steps for
   eight cycles before it doubles (FAST_DWELL = 8), so a residual of up to
   eight codes is crossed one code at a time. The testbench counts 0
   failures, 1040 steps, acquisition within 152 cycles (against 200) and
   centring within 1.52 mV.

Logic flow
----------

The failures below were met with ``python3 flow/run_flow.py`` and with
OpenROAD run by hand on the routed result in ``build/flow``.

Corner slack missing from the metrics
   With two corners, the flow's final metrics (``6_report.json``) hold only
   the worst slack over both (``finish__timing__setup__ws``), so the first
   version of the script stopped on a missing key for each corner. The flow
   now sources ``flow/corner_slack.tcl`` after its final report, which writes
   the worst setup and hold slack of each corner to ``6_corner_slack.rpt``.
   The script takes the worst of these and of the flow's own figure.

Corner option refused by OpenSTA
   ``report_worst_slack -corner slow`` stopped with STA-0562, because the
   OpenSTA in this OpenROAD names its corners scenes. The corner report uses
   ``find_timing_paths -scenes``.

Model
-----

The figures below come from ``signoff sim signoff/frontend.toml model
--corner tt``, from a .noise summary of the same tt deck (``noise ... 1`` in
a copy run by ``ngspice -b``), or from the test named with them.

Rf noise below 4kT/Rf
   The device summary gave the signal Rf 1.04e-23 A²/Hz at low frequency,
   82% of 4kT/Rf. Rf returns to F, the tap of Rls and Rsink, so the
   photocurrent also flows through Rls ∥ Rsink, and the noise current of Rf
   reaches the input as Rf/(Rf + Rls ∥ Rsink) of itself. The model applies
   that share, which agrees with the summary within 0.2%. With the bare
   4kT/Rf the printed terms at tt would add up to 206.0 nA, 0.14 dB above
   .noise instead of 0.37 dB below. A current injected at F in a copy of the
   deck reached the input as 0.096 of itself, against Rls ∥ Rsink/(Rf + Rls ∥
   Rsink) = 0.097.

Resistor values from the wrong figure
   The kit's r3_cmc model reports ``r_ac`` 9 Ω below ``r_dc`` on each Rf
   segment, the two contact heads. A single rsil driven from a current source
   makes 4kT times ``r_dc`` of noise, so the model reads ``r_dc``.

Real part of the input impedance is not rb
   The first check of rb read the real part of one device's input impedance
   at high frequency, with the overlap capacitances taken off: 9.7 Ω against
   rb = 10.4 Ω and rb + re = 13.3 Ω. cbep and cbc shunt the base resistance,
   and the emitter resistance adds to it, so no frequency gives rb alone. The
   test now solves the VBIC small-signal network with the device's own
   operating point and card, which matches the simulated impedance within
   0.3% with rb = rbx + 1/gx.

Comparator pair noise falling at high frequency
   The .noise of the comparator's input pair, referred to its input by
   ngspice, fell from 12.7 nV/√Hz to 3.9 nV/√Hz at 1 GHz, because the
   gate-drain capacitance carries the input to the drains there. In the
   StrongARM only the drain current integrates, so the estimate divides the
   drain current noise by the pair's gm at 1 MHz instead.

Simulated Q1 noise above the model's (not mended)
   In the .noise summary each Q1 half carries an ``rbp`` term that is 1.29
   times its ``re`` term. ngspice's VBIC code applies the thermal noise of rbp
   across the emitter resistance, whose nodes it reuses, so the term is
   4kT/rbp across re (re/rbp = 2.84/2.2 = 1.29). It adds 1.0e-15 A² at tt, 2.5%
   of the power, which the device does not make. The model leaves it out, and
   it is about 0.1 dB of the 0.37 dB by which the model reads low.

Cal runs past their time-out
   In one clean-clone CI run, four of the five slow cal runs on the
   extracted core had not finished after the bench's 6 minutes, while other
   simulations outside CI shared the eight cores and the flow ran three
   threads of its own. Such a run takes about 270 s on an idle machine. The
   cal bench's time-out in ``signoff/frontend.toml`` is now 9 minutes. The
   bench itself is unchanged, and it still exceeds its budget of 3 minutes a
   run.

Trim record with no cal runs
   ``make trim-record`` stopped with "no runs of cal under
   build/signoff/frontend", because it read each run's ``run.log``, which
   only a deck bench writes, and cal has been a command bench, whose runs
   keep ``command.log``. The record now reads whichever of the two a run
   holds (a case in ``tests/test_trim.py``).

