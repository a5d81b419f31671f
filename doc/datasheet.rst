lewopticaltia datasheet
=======================

lewopticaltia is a photodiode transimpedance front end for an optical-link
receiver on IHP SG13G2. It converts the current of a 1 pF photodiode into a
differential voltage for a limiting amplifier, with at least 60 dBΩ of
transimpedance and a −3 dB bandwidth above 900 MHz, from one 2.5 V supply.
After each reset it trims its own output offset in 79 cycles of a 20 MHz
clock and asserts DONE, so the next stage receives a centred signal. After
DONE a DC loop sources the average photocurrent into the replica input, so the
output stays centred under light. The receiver top adds a limiting amplifier
and a loss-of-signal detector on a supply of their own.

The input stage is a bipolar common-emitter TIA sized for the least C_T/gm,
with an identical replica TIA on a 1 pF dummy capacitor as the differential
reference. A resistively loaded npn13G2 differential pair amplifies the
difference. A 6-bit current DAC steers trim current into the post-amplifier
loads, away from the photodiode node, and a StrongARM comparator behind a
low-pass filter gives the offset's sign to a successive-approximation search.
The same comparator drives the DC loop, whose 10-bit DAC feeds the replica
input from VCC.

Block diagram
-------------

::

    VCC ── VPD ─┬──────────────────────────────┐
      photodiode (1 pF, 20 Ω, 100 nA dark)      │ cap_cmim 1 pF (dummy)
                │                               │
           IN ──┴─► tia (signal) ── TIA_OUT ─► ┌─────────┐ ── OUTP ──► next stage
                    tia (replica) ─ REP_OUT ─► │ postamp │ ── OUTN ──►
                    └──── tia_core ────┘       └─────────┘
                                                  ▲    │
                               IOUTP, IOUTN ──────┘    └─► cal_filter ─► comparator ─ CMP ─┐
                      trim_dac ◄── D[5:0] ◄── frontend_logic (search, DC tracking) ◄───────┘
       REP_IN ◄── dc_dac ◄── R[9:0] ◄──────────┘  ▲ CLK, RST_N        │ DONE

    OUTP, OUTN ──► limiting_amp ── LA_OUTP, LA_OUTN ──► next stage
               └─► los_detector ── LOS

============= ========================================================= =========================================================
Block         Function                                                  Source
============= ========================================================= =========================================================
tia_core      signal and replica TIAs, cascode bias                     ``spice/tia_core.spice``, drawn by ``layout/tia_core.py``
postamp       npn13G2 differential pair with cascodes, common-mode loop ``spice/postamp.spice``
trim_dac      6-bit binary sg13_hv current DAC                          ``spice/trim_dac.spice``
dc_dac        10-bit binary sg13_hv pmos DAC into REP_IN                ``spice/dc_dac.spice``
level_shifter VDDD to VCC shifter of both DACs                          ``spice/level_shifter.spice``
cal_filter    10 kΩ and 1 pF low-pass, each side, 11.25 pF after DONE   ``spice/cal_filter.spice``
comparator    StrongARM latch with level shifters                       ``spice/comparator.spice``
limiting_amp  four npn13G2 CML stages (three cascoded), offset loop     ``spice/limiting_amp.spice``
los_detector  AC-coupled mean rectifier, replica reference, hysteresis  ``spice/los_detector.spice``
trim_sar      search with a majority of 7 on every bit                  ``rtl/trim_sar.sv``
dc_track      DC tracking loop with a slow and a fast gear              ``rtl/dc_track.sv``
============= ========================================================= =========================================================

Pins
----

The front end (``frontend`` in ``spice/frontend.spice``) has these pins. The
receiver top (``receiver`` in ``spice/receiver.spice``) has the same pins but
OUTP and OUTN, which stay inside it, and adds the receiver pins below.

========== ========= ==========================================================
Pin        Direction Description
========== ========= ==========================================================
in         input     photodiode anode
vpd        supply    photodiode cathode, tied to VCC
outp, outn output    differential output, OUTP − OUTN rises with the
                     photocurrent (see the note below the table)
clk        input     20 MHz calibration clock, 0 to VDDD
cmp        output    comparator decision to the logic, 1 when OUTP is above OUTN
d0 to d5   input     trim code from the logic, d0 the least significant bit; a
                     higher code lowers OUTP − OUTN
r0 to r9   input     DC code from the logic, r0 the least significant bit; a
                     higher code sources more current into REP_IN and lowers
                     OUTP − OUTN
track      input     on VDDD, from DONE: high closes the filter's tracking
                     capacitors
vcc        supply    analog supply
vddd       supply    logic supply
gnd        supply    ground and substrate
ib_cas     input     cascode bias current, drawn from VCC
ib_dac     input     DAC unit current, drawn from VCC
ib_dc      input     DC DAC reference current, drawn from VCC
========== ========= ==========================================================

================ ========= ====================================================
Pin              Direction Description
================ ========= ====================================================
la_outp, la_outn output    limiting amplifier output, LA_OUTP − LA_OUTN
                           positive for light
los              output    loss of signal on VDDD, high when no signal is
                           detected
la_hold          input     on VDDD, from the logic: high opens the limiting
                           amplifier's offset loop; a correction reached
                           before it is not kept
vcc_la           supply    limiting amplifier and detector supply
ib_la            input     limiting amplifier bias current, drawn from VCC_LA
ib_los           input     detector bias current, drawn from VCC_LA
================ ========= ====================================================

OUTP − OUTN rises as the photocurrent rises. At tt and 27 C with the code at 32
and the DC code at 0 it reads −0.56 mV dark and +35.18 mV with 10 µA of steady
photocurrent (``output_dark_mv`` and ``output_10ua_mv`` of
``signoff sim signoff/frontend.toml ac --corner tt --at temp=27``). A
DC-coupled next stage must take OUTP as its non-inverting input to see light
as a 1.

The logic top ``frontend_logic`` (``rtl/frontend_logic.sv``) holds the
search ``trim_sar`` and the tracking loop ``dc_track`` and has these ports.

========== ========= ==========================================================
Port       Direction Description
========== ========= ==========================================================
clk        input     the same 20 MHz clock
rst_n      input     reset, active low, asserted asynchronously and released
                     through two flip-flops
cmp        input     comparator decision
code[5:0]  output    trim code, to d5 to d0 through non-inverting kit buffers
                     (``sg13g2_buf_1``)
done       output    asserted when the search ends, held until the next reset;
                     to TRACK through a kit buffer
dc_code    output    DC code dc_code[9:0], to r9 to r0 through non-inverting
                     kit buffers, 0 in reset and during the search
la_hold    output    to LA_HOLD through a kit buffer: high in reset, during
                     the search and while the fast gear steps dc_code by
                     more than one code
========== ========= ==========================================================

Operating conditions
--------------------

=========================================== ============ ======== ============
Parameter                                   Min          Typ      Max
=========================================== ============ ======== ============
VCC                                         2.375 V      2.5 V    2.625 V
VDDD                                        1.08 V       1.2 V    1.32 V
VCC_LA                                      2.375 V      2.5 V    2.625 V
junction temperature                        0 C          27 C     85 C
photocurrent                                0                     100 µA
photodiode capacitance                                   1 pF
photodiode series resistance                             20 Ω
ib_cas, drawn from VCC                                   100 µA
ib_dac, drawn from VCC                                   6.5 µA
ib_dc, drawn from VCC                                    8 µA
ib_la, drawn from VCC_LA                                 100 µA
ib_los, drawn from VCC_LA                                20 µA
clk frequency                                            20 MHz
clk rise and fall time                                   1 ns
load on each output                                      100 fF
load between the outputs                                 5 kΩ
=========================================== ============ ======== ============

Hold RST_N low for at least 1 µs after both supplies are within their range,
so that the core has settled before the search starts. Calibrate with the
photodiode dark. Every reset starts the search again from code 32 and keeps
no state, so you can recalibrate at any time by pulsing RST_N low.

The photocurrent range is 0 to 100 µA. Above it the signal TIA's follower
loses its current, which falls by the photocurrent times (1 + Rf/Rsink), and
near 1 mA it cuts off, so the output no longer follows the light and its
collector-emitter voltage reaches VCC − TIA_OUT. No overload current is
specified or simulated.

Electrical characteristics
--------------------------

The table gives every row of the specification over the corners tt (2.5 V,
27 C), slow (ss, 2.375 V, 0 C, high resistors and capacitors, slow HBT) and
fast (ff, 2.625 V, 85 C, low resistors and capacitors, fast HBT). The ac,
noise and stability rows are also run at 0, 27 and 85 C at each corner, the
start-up row at 0 and 85 C, and the offset rows over five mismatch samples a
corner. Typ is the value at tt and 27 C, or the median of the tt samples.
Every whole-circuit figure simulates the extracted TIA core (its drawn layout
with the wiring capacitance that signoff extracts) and the other blocks as
schematics, so its source is given as "schematic, with the extracted core",
because a schematic block can set the figure or hold the worst device. Only
the core's own row is pure extraction. The limiting amplifier, detector and
DC DAC rows come from their block benches on schematics. The model row compares the
model with a .noise run of the same circuit. The noise figures are estimates
from .noise, and the whole-circuit runs inject seeded noise sized from .noise
and from the comparator's own estimate, because ngspice devices are silent in
a transient.

.. include:: characteristics.rst

The table is written by ``doc/characteristics.py`` (``make characteristics``)
from the ``values.csv`` files of the run named under it.

Transimpedance and bandwidth
----------------------------

.. image:: transimpedance.png
   :alt: TIA_OUT - REP_OUT and OUTP - OUTN against frequency at every corner

The upper plot is the core's transimpedance (TIA_OUT − REP_OUT per ampere of
photocurrent) and the lower one the response at OUTP − OUTN against its
10 MHz level, at the three corners and 0, 27 and 85 C, on the extracted core.
The lowest transimpedance is at fast and 0 C, and the lowest bandwidth at
slow and 85 C.

Noise
-----

.. image:: noise_density.png
   :alt: input-referred noise density of the transistors and the model's terms

The input-referred noise density of both TIAs at tt, from .noise (black),
beside the model's terms and their sum (red). The Rf term sets the floor, and
the rb, collector and photodiode series-resistance terms, which rise with the
square of frequency, lift the density above about 300 MHz. The spectrum is
``make noise-spectrum`` (the ``model`` bench at tt). The model
integrates to within 0.5 dB of the transistors at every corner (row
model_agreement of the CI run named under the characteristics table).

The model takes gm, β, C_π, C_μ and the resistances from the operating point
of the same netlist at the same corner, and rb as the card's rbx with its
temperature law plus 1/gx. A Rf drawn with half its segments moves the
model's figure at tt from 194.2 to 244.2 nA, and the transistors' from 202.6
to 252.8 nA (the planted fault ``rf_segment_count``, from ``signoff sim
signoff/frontend.toml model --corner tt`` on the design and on a patched
copy).

Offset calibration
------------------

After RST_N rises, the logic synchronises the release in two flip-flops,
waits four cycles at code 32, and then sets each of the six bits from the
most significant down as a trial. Each trial waits five cycles for the filter
to settle and keeps the bit when at least 4 of 7 comparator decisions read
OUTP above OUTN. DONE rises after 79 cycles (3.95 µs at 20 MHz) and the code
is held until the next reset.

.. image:: calibration.png
   :alt: filtered residual at each comparator decision during one calibration

The filtered residual (the comparator's input) at each decision of one
calibration at tt, mismatch sample 1, on a logarithmic scale around zero. It
steps at each trial and ends within one LSB.

================================================  ============  =====================================
Parameter                                         Value         Source
================================================  ============  =====================================
code range                                        0 to 63       ``rtl/trim_sar.sv``
trim range at the output, tt                      116.3 mV      transistors, ``dac_linearity``
LSB at the output, tt                             1.845 mV      transistors, ``dac_linearity``
DNL and INL, ten mismatch samples at tt           0.51, 0.29    transistors, ``make dac-linearity``
                                                  LSB at most
comparator offset σ, 20 mismatch samples at tt    0.784 mV      transistors, ``comparator_offset``
comparator noise at tt                            147.4 µV      estimate, ``comparator_noise``
trimmed offset, largest of 10,000 parts           4.49 mV       model, ``make trim-record``
trimmed offset, 99th percentile of 10,000 parts   3.14 mV       model, ``make trim-record``
parts over 8 mV                                   0 of 10,000   model, ``make trim-record``
parts whose two resets end one code apart         4.87%         model, ``make trim-record``
================================================  ============  =====================================

The block runs are ``signoff sim model/records.toml BENCH --corner tt``, with
``--samples 10`` for the DAC and ``--samples 20`` for the comparator offset,
and the range and LSB are those of the run without mismatch. The trim record
uses the untrimmed spread of the fifteen cal runs of the CI run named under
the characteristics table (σ 7.35 mV, ``make trim-record`` with ``CAL_RUN``
set to that run's folder). The post-amplifier's common-mode loop loads the
outputs with 40 kΩ between them, which lowers the LSB by 0.7%. Its devices
also take mismatch draws of their own, so the ten DAC samples are other
draws than before it. In an exploratory copy with the loop's amplifier
disconnected (not kept) the same draws gave the same DNL of 0.51 LSB, so the
loop does not set it. Because the decision
noise can turn a decision whose residual is within it of zero, about one part
in twenty returns a code one step away on a second reset. The offset of
either code stays within the 8 mV limit, but the specification asks for the
same code, so this item is listed as unmet (see Open items).

Data path
---------

.. image:: eye.png
   :alt: OUTP - OUTN folded over two unit intervals

The output for a 1.25 Gb/s PRBS-7 photocurrent of 20 µA peak-to-peak after
calibration, at tt, folded over two unit intervals. The whole-circuit bench
counts a bit whose output at its centre has the wrong sign or is under 5 mV
as an error.

Receiver under light
--------------------

After DONE the logic reads the comparator on every clock edge. A decision of
1 raises the DC code, which sources more current into the replica input and
lowers OUTP − OUTN, so the loop settles where half the decisions read 1, the
median of the filtered output. DONE also closes the filter's tracking
capacitors, which raise its time constant from about 17.5 ns to about 120 ns,
so that a strong pattern's ripple at the comparator stays small beside the
centring limit and the median of the filtered output lies at its mean. The
slow gear sums the decisions and steps one code when the sum reaches ±64. The
fast gear takes over after 16 agreeing decisions in a row, steps one code
every fourth cycle at first and then doubles its step every 16 cycles up to
16 codes, and takes back three of its last steps when it ends. The
DC DAC steps 0.118 µA at the low end and reaches 120.6 µA at tt (120.2 µA at
slow, 120.9 µA at fast), so 100 µA of steady light is cancelled at every
corner. Code 0 puts no current into REP_IN, so the dark rows of the front end
do not see the loop. As the loop pulls both TIA outputs down under light, the
post-amplifier's common-mode loop holds OUTP and OUTN at 0.78 VCC, within
14 mV of their dark level up to 100 µA, so the cascodes and the limiting
amplifier keep their headroom (row ``vce_light`` and the loop bench
``postamp_loop`` of the CI run named under the characteristics table). The loop shares the comparator's offset with the trim,
so the centring under light is judged against the trimmed dark level.

The receiver decks are run outside CI, at tt only, by ``make receiver``
(``signoff sim tb/receiver.toml receiver_dark receiver_light receiver_los
--corner tt``), because the three together take about two hours at tt
(commit b4c4966). In the runs of commit d68defb the deck from dark
completed and met every one of its checks, with the centring taken against
the trimmed dark level (+1.37 mV at OUTP − OUTN) and the bits judged about
zero at LA_OUTP − LA_OUTN:

===============================  ===============  ===========  ===========  ===========  ==========
Light (average photocurrent)     Pattern          Acquisition  Centring     Eye at zero  Bit errors
===============================  ===============  ===========  ===========  ===========  ==========
10 µA, from dark                 0 to 20 µA       4.10 µs      2.87 mV      316.3 mV     0 of 127
===============================  ===============  ===========  ===========  ===========  ==========

Both calibrations ended at code 31 in 79 cycles, LOS was asserted in the dark
after each, and the limiting amplifier and detector took 16.20 mW from VCC_LA
(limit 25 mW) beside the front end's 33.58 mW.

At commit b4c4966, with the receiver decks at a relative tolerance of 1e-4,
all three decks ran to the end (122 minutes of wall time together at tt):
every deck read 0 bit errors about zero and 0 LOS errors, with eyes of
316.0 mV under light and acquisition within 6.90 µs, but a centring of
21.18 mV in the light deck and 17.66 mV in the LOS deck. Those decks
acquired the 0 to 100 µA pattern as steady light of its mean, and the
post-amplifier's compression puts the pattern's mean 18 mV lower. The filter's
tracking capacitors and the paced fast gear let the loop centre the pattern
itself. An exploratory copy of the light deck without the limiting amplifier
and the detector (not kept, tt) acquired 0 to 100 µA of PRBS-7 straight from
dark in 5.80 µs, centred it 1.67 mV from the trimmed dark level and read an
eye of 126.8 mV about zero at OUTP − OUTN with 0 bit errors. With the
current logic the deck from dark (commit 534134c, ``signoff sim
tb/receiver.toml receiver_dark --corner tt``) meets every check: 0 bit
errors, centring 1.67 mV, acquisition 2.20 µs, an eye of 316.2 mV about zero
at LA_OUTP − LA_OUTN, codes 31 and 31, and a largest base-collector voltage
of 0.378 V. The light and LOS decks with the current logic have not yet run
to the end, none has run at
slow or fast, and these rows stand in the open items.

The limiting amplifier's offset loop is held (LA_HOLD) in reset, in the
search and while the DC loop's fast gear steps its code by more than one;
without the hold its integrator wound to the end of its range at the first
operating point and during each acquisition, and the output stayed at its
negative limit for longer than any deck.


Limiting amplifier
------------------

Four npn13G2 pairs of about 12.8 dB each, with emitter followers between
them, take OUTP and OUTN directly. The first pair has its collectors on its
loads, so that it stays out of saturation as the input common mode rises
under light, and the three behind followers are cascoded. An integrating
offset loop from the output back to the first stage's loads holds the output
centred. LA_HOLD
(high from the logic in reset, in the search and while the DC loop's fast
gear steps its code by more than one) ties the two sides of the integrator's
input together, which stops the loop from following the front end's output
while it is off centre by design. The correction reached before HOLD is not
kept: it decays while HOLD is high. The first of the two shunts loads the
output with about 40 kΩ while it holds. The figures come from the block bench ``limiting_amp``
(``signoff sim signoff/frontend.toml limiting_amp --corner tt`` and
``--corner slow,fast``, commit b4c4966), on schematics, loaded with 100 fF a
side and 5 kΩ between.

====================================  ========  =======  =======  =======
Parameter                             Limit     tt       slow     fast
====================================  ========  =======  =======  =======
gain at 100 MHz, dB                   ≥ 40      50.7     53.4     44.6
−3 dB bandwidth, MHz                  ≥ 1500    3320     3072     3560
output swing, mV peak-to-peak         ≥ 400     638      668      597
20 to 80% edge, ps                    ≤ 200     50.2     52.7     53.1
offset loop corner, kHz               ≤ 500     195      214      128
offset loop phase margin, degrees     ≥ 45      81.2     78.7     85.0
output offset, 5 samples, mV          ≤ 20      5.84     5.36     6.97
rate under HOLD, balanced start       ≤ 0.01    0.00019  0.00007  0.00023
input capacitance a side, fF          ≤ 100     37.2     41.1     32.3
input resistance between, kΩ                    134      94       193
power from VCC_LA, mW                 ≤ 20      12.6     11.7     13.5
largest Vce, block bench, V           ≤ 1.5     1.23     1.25     1.42
largest Vce under light, V            ≤ 1.5     1.14     1.13     1.22
====================================  ========  =======  =======  =======

The output offset is the largest of five mismatch samples, each taken at the
end of a transient started 4 mV off balance. The rate under HOLD is that of
the integrator's outputs over the first microsecond after the same step, read
from a balanced start with HOLD high throughout, against the running loop's
(7.2 mV/µs at tt). It does not show the decay of a settled correction. In
one mismatch sample in five at tt and at slow the loop measure prints no
phase margin, which the row, judged without mismatch, does not see. With VCC
and VCC_LA at opposite ends of their range the largest Vce is 1.420 V
(``signoff sim signoff/crossings.toml limiting_amp -j 2``, commit b4c4966).
The row under light is the largest Vce of the amplifier's devices in the
whole receiver with 50 and 100 µA of steady light cancelled by the DC code
(``vce_limiting_amp_v`` of the bench ``vce_light``, ``signoff sim
signoff/frontend.toml vce_light --corner tt,slow,fast``), where the
post-amplifier's common-mode loop holds the amplifier's input within 14 mV of
its dark level. At the four crossings of that bench it reaches 1.309 V
(fast_la_high, ``signoff sim signoff/crossings.toml vce_light``).
The amplifier's own input noise is not simulated. A hand estimate gives about
0.17 mV rms at its input, against the front end's 0.75 mV at OUTP − OUTN.

Loss-of-signal detector
-----------------------

The detector carries its own input pair with a gain of about 4, an AC-coupled
mean rectifier of 16 instances a side, an averaging capacitor and a
comparator with hysteresis against a replica rectifier driven by a fixed
amplitude. LOS is high when no signal is detected. Its levels are given in
photocurrent peak-to-peak of a 1.25 Gb/s PRBS-7, converted by the front end's
own transimpedance at the same corner. The block bench ``los_detector``
resolves them in steps of 0.9 dB.

The detector's input pair is AC-coupled (1 pF and 52 kΩ a side) and biased
from VCC_LA, so the post-amplifier's output common mode under light cannot
put it into forward base-collector bias. It loads each output with 19.0 to
19.5 fF. At commit ca86351 (``signoff sim signoff/frontend.toml
los_detector``, five mismatch samples a corner) every tt sample asserts at
1.365 to 1.862 µA, deasserts at 2.065 to 2.818 µA, gives 3.6 to 4.5 dB of
hysteresis and switches within 0.31 to 0.36 µs, and the detector takes
3.53 mW from VCC_LA. At slow four samples of five give 2.7 dB of hysteresis
against the 3 dB minimum, and at
fast four samples of five miss one or two LOS transitions within the 1 to
2.82 µA sweep. In the CI run named under the characteristics table, whose
mismatch draws moved with the post-amplifier's new devices, the tt samples
give the same ranges, the slow samples give 1.80, 3.60, 4.50, 2.70 and
2.70 dB of hysteresis, and at fast samples 1, 3 and 4 stop with 'timestep
too small' at the detector's input device within the first 0.1 µs while
samples 2 and 5 miss one transition. These rows are open.


Start-up
--------

The TIA biases itself through its feedback loop, and the post-amplifier's
common-mode loop settles behind it. With VCC, VDDD and the bias currents
ramped from zero in 1 µs, the core and post-amplifier levels settle within
5 mV of their operating point at most 13.5 ns after the ramp ends (slow,
85 C) at every corner at 0 and 85 C, with the kit's self-heating model on
(row startup of the CI run named under the characteristics table). Hold RST_N low
for 1 µs after both supplies are in range, as given
under Operating conditions.

Layout
------

.. image:: tia_core_layout.png
   :alt: layout of the TIA and replica core

The core is 192.9 µm × 159.5 µm (30772 µm²) and carries 857 fF of extracted
wiring capacitance (``signoff run signoff/tia_core.toml`` in the CI run named
under the characteristics table). The four Q1 halves sit in one row as signal, replica,
replica, signal, the resistors are drawn from unit rsil segments
interdigitated between the two TIAs, and the dummy capacitor sits beside the
replica input. The picture is written by ``layout/plot.py`` (``make plot``).
The logic is placed and routed by the stock OpenROAD flow
(``make flow``): 522 standard cells in 7466.3 µm² of cells on a
23006.6 µm² core, with no routing violation, setup slack 8.01 ns and hold
slack 0.12 ns (``python3 flow/run_flow.py`` with NUM_CORES=1, commit
756a651). Its routed layout is
not part of the analog core.

Open items
----------

* Two resets of the same part end one code apart in about 5% of parts (see
  Offset calibration). No majority count that fits in 100 cycles closes it.
* Two of the three receiver decks stop with 'timestep too small' on a 0 to
  100 µA pattern, so the receiver at 50 and 90 µA and its loss-of-signal
  checks are not characterised.
* The receiver decks run outside CI and at tt only.
* The loss-of-signal levels miss over mismatch at fast and at slow, where
  three samples of five give under 3 dB of hysteresis.
* The untrimmed offset is reported without a limit.

Plots
-----

``doc/plots.py`` (``make plots``) writes ``transimpedance.png``,
``calibration.png`` and ``eye.png`` from the run folders of a ``signoff
run``. The plots shown come from the clean-clone CI run of commit 8f0373e,
before the DC DAC and the receiver were added; they were not redrawn from the
run named under the characteristics table. It runs the ac decks and the whole-circuit deck that signoff kept
again, with their waveforms written out. ``noise_density.png`` comes from
the spectrum that ``make noise-spectrum`` writes.
