lewopticaltia datasheet
=======================

lewopticaltia is a photodiode transimpedance front end for an optical-link
receiver on IHP SG13G2. It converts the current of a 1 pF photodiode into a
differential voltage for a limiting amplifier, with at least 60 dBΩ of
transimpedance and a −3 dB bandwidth above 900 MHz, from one 2.5 V supply.
After each reset it trims its own output offset in 79 cycles of a 20 MHz
clock and asserts DONE, so the next stage receives a centred signal.

The input stage is a bipolar common-emitter TIA sized for the least C_T/gm,
with an identical replica TIA on a 1 pF dummy capacitor as the differential
reference. A resistively loaded npn13G2 differential pair amplifies the
difference. A 6-bit current DAC steers trim current into the post-amplifier
loads, away from the photodiode node, and a StrongARM comparator behind a
low-pass filter gives the offset's sign to a successive-approximation search.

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
                      trim_dac ◄── D[5:0] ◄── trim_sar (calibration logic) ◄───────────────┘
                                                        ▲ CLK, RST_N       │ DONE

========== =========================================== ==========================
Block      Function                                    Source
========== =========================================== ==========================
tia_core   signal and replica TIAs, cascode bias       ``spice/tia_core.spice``,
                                                       drawn by
                                                       ``layout/tia_core.py``
postamp    npn13G2 differential pair with cascodes     ``spice/postamp.spice``
trim_dac   6-bit binary sg13_hv current DAC            ``spice/trim_dac.spice``
cal_filter 10 kΩ and 1 pF low-pass, each side          ``spice/cal_filter.spice``
comparator StrongARM latch with level shifters         ``spice/comparator.spice``
trim_sar   search with a majority of 7 on every bit    ``rtl/trim_sar.sv``
========== =========================================== ==========================

Pins
----

The front end (``frontend`` in ``spice/frontend.spice``) has these pins.

========== ========= ==========================================================
Pin        Direction Description
========== ========= ==========================================================
in         input     photodiode anode
vpd        supply    photodiode cathode, tied to VCC
outp, outn output    differential output (OUTP − OUTN falls as the photocurrent
                     rises)
clk        input     20 MHz calibration clock, 0 to VDDD
cmp        output    comparator decision to the logic, 1 when OUTP is above OUTN
d0 to d5   input     trim code from the logic, d0 the least significant bit; a
                     higher code lowers OUTP − OUTN
vcc        supply    analog supply
vddd       supply    logic supply
gnd        supply    ground and substrate
ib_cas     input     cascode bias current, drawn from VCC
ib_dac     input     DAC unit current, drawn from VCC
========== ========= ==========================================================

The calibration logic ``trim_sar`` has these ports.

========== ========= ==========================================================
Port       Direction Description
========== ========= ==========================================================
clk        input     the same 20 MHz clock
rst_n      input     reset, active low, asserted asynchronously and released
                     through two flip-flops
cmp        input     comparator decision
code[5:0]  output    trim code, to d5 to d0 through non-inverting kit buffers
                     (``sg13g2_buf_1``)
done       output    asserted when the search ends, held until the next reset
========== ========= ==========================================================

Operating conditions
--------------------

=========================================== ============ ======== ============
Parameter                                   Min          Typ      Max
=========================================== ============ ======== ============
VCC                                         2.375 V      2.5 V    2.625 V
VDDD                                        1.08 V       1.2 V    1.32 V
junction temperature                        0 C          27 C     85 C
photocurrent                                0                     100 µA
photodiode capacitance                                   1 pF
photodiode series resistance                             20 Ω
ib_cas, drawn from VCC                                   100 µA
ib_dac, drawn from VCC                                   6.5 µA
clk frequency                                            20 MHz
clk rise and fall time                                   1 ns
load on each output                                      100 fF
load between the outputs                                 5 kΩ
=========================================== ============ ======== ============

Hold RST_N low for at least 1 µs after both supplies are within their range,
so that the core has settled before the search starts. Calibrate with the
photodiode dark. Every reset starts the search again from code 32 and keeps
no state, so you can recalibrate at any time by pulsing RST_N low.
