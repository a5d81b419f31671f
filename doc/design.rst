Design
======

TIA and replica core
--------------------

The core (``tia_core`` in ``spice/tia_core.spice``) holds two identical
shunt-feedback TIAs and the cascode bias. The signal TIA takes the photodiode
at ``in``. The replica takes a 1 pF cap_cmim dummy at ``rep_in``, whose other
plate sits on ``vpd``, so supply noise on the photodiode cathode reaches both
inputs alike. The post-amplifier amplifies ``tia_out - rep_out``, and a
photocurrent into ``in`` lowers ``tia_out``.

Each TIA (``tia`` in ``spice/tia.spice``) has a common-emitter input Q1 with
cascode Q2 and load Rc. The emitter follower Q3 buffers node X, and its
collector is fed through Rcf. Below Q3, Rls and Rsink form a level shift, and
Rf closes the loop from the node F between them to ``fb``. The feedback holds
``in`` and F at one Vbe of Q1, so ``tia_out`` sits at F (1 + Rls/Rsink) and the
transimpedance is Rf (1 + Rls/Rsink) T/(1 + T), with T the loop gain.

=======  =========  ================================================================
Port     Direction  Use
=======  =========  ================================================================
in       input      signal TIA input (photodiode anode)
fb       input      feedback end of the signal Rf, joined to ``in`` at the top level
rep_in   input      replica input with the dummy capacitor
rep_fb   input      feedback end of the replica Rf, joined to ``rep_in``
vpd      supply     photodiode cathode and far plate of the dummy
tia_out  output     signal TIA output
rep_out  output     replica output
vcas     output     cascode bias, also for the post-amplifier cascodes
vcc      supply     2.375 V to 2.625 V
gnd      supply     ground and substrate
ib_cas   input      100 µA bias current, drawn from VCC by the bench
=======  =========  ================================================================

In the top level, ``fb`` is joined to ``in`` and ``rep_fb`` to ``rep_in``.
The stability bench opens the loops there, which is why they are ports.

Sizes
~~~~~

==========  ==========================  =====================================================================
Device      Size                        Reason
==========  ==========================  =====================================================================
Q1          2 × npn13G2, Nx = 10        minimum C_T/gm within the noise aim (see below)
Q2          npn13G2, Nx = 4             carries up to 6 mA below its high-injection knee
Rc          rsil 160 Ω, w = 4 µm        sets Ic1 to 4.25 mA at tt from the drop left above X
Q3          npn13G2, Nx = 10            low current density, so a small Vbe3 leaves more drop on Rc
Rcf         rsil 630 Ω, w = 2 µm        0.9 Rsink holds Vce3 under 1.5 V at 100 µA and Vbc3 under +0.4 V dark
Rls         rsil 175 Ω, w = 2 µm        0.25 Rsink lifts ``tia_out`` 25% above F
Rsink       rsil 700 Ω, w = 2 µm        follower current near 1.2 mA at tt
Rf          rsil 1.3 kΩ, w = 1 µm       64 dBΩ with the level shift, and bandwidth at slow and hot
Dummy       cap_cmim 25.8 µm × 25.8 µm  1.0 pF, equal to the photodiode junction
Qd1, Qd2    npn13G2, Nx = 1             two Vbe of the cascode bias at 100 µA
Rbias       rsil 1.5 kΩ, w = 1 µm       adds 0.15 V to the two Vbe
Rfilter     rsil 500 Ω, w = 1 µm        with the decoupling capacitor, filters the bias above 130 MHz
Decoupling  cap_cmim 40 µm × 40 µm      2.4 pF on ``vcas``
==========  ==========================  =====================================================================

Every npn13G2 has its substrate on ``gnd``, and every rsil has its body on
``gnd``. Each resistor is written as the series of equal unit segments that
the layout draws (see Layout), so the schematic and the layout hold the same
rsil instances. The schematic carries no wire estimates, because the drawn
core is simulated from its extraction.

The drop on Rc is what the supply leaves above X = Vbe3 + (1 + Rls/Rsink) F.
The gain of the input stage is this drop divided by n Vt whatever Rc is, so
the loop gain is lowest at 2.375 V and high temperature. A large Q3, a level
shift of 0.25 and Rf = 1.3 kΩ keep the bandwidth above 1 GHz there. A pmos
source beside Rc was not used, because at 2.375 V it would have about 0.4 V of
source-drain voltage, and a device wide enough to stay saturated with that
adds too much capacitance at X.

Choosing Q1
~~~~~~~~~~~

Q1 is sized by the input-noise spectrum of a common-emitter shunt-feedback
preamplifier (Low-Noise Preamplifier, section 7.4.3, equation (7.159)). Its
four terms are the thermal noise of Rf, the base shot noise, the thermal noise
of rb seen through the photodiode capacitance, and the collector shot noise:

.. math::

   S(f) = \frac{4kT}{R_f} + \frac{2qI_c}{\beta}
          + 4kT\,r_b\,(2\pi f C_d)^2
          + 2qI_c \left(\frac{2\pi f C_T}{g_m}\right)^2

Here C_d = 1 pF and C_T = C_d + C_π + C_μ + 50 fF of wiring. The script
``design/q1_choice.py`` integrates this spectrum from 1 MHz to 1 GHz for two
and four devices, Nx = 1 to 10 and Ic1 = 2 mA to 4.25 mA, with gm, β, rb,
C_π and C_μ read from ``design/tables/npn13g2.csv``. The replica's noise adds
in full, so the figure for both TIAs is √2 times that of one.

The script keeps the candidates whose four terms stay under 200 nA for both
TIAs and takes the one with the smallest C_T/gm. Delays within 1% of the
smallest count as equal, because the tables scatter by about that much, and
the candidate with fewer devices and then less noise is preferred. Run it with
``python3 design/q1_choice.py``.

At the chosen current the candidates compare as follows (typ, 27 C,
Rf = 1.3 kΩ). The last column adds a budget of 0.45e-14 A² a TIA for the
other sources (photodiode series resistance, Rc, Rls, Rsink, post-amplifier).

=======  ==  =======  ===  ======  ==============  ===========  ===============  ====================
Devices  Nx  gm (mS)  β    rb (Ω)  C_π + C_μ (fF)  C_T/gm (ps)  Four terms (nA)  With the budget (nA)
=======  ==  =======  ===  ======  ==============  ===========  ===============  ====================
2        2   119.8    604  19.83   41.4            9.11         204              225
2        4   134.8    711  11.34   59.9            8.23         192              214
2        6   141.9    752  8.03    76.6            7.94         187              209
2        8   146.1    771  6.24    92.5            7.82         184              207
2        10  148.3    782  5.12    107.9           7.81         183              206
4        3   141.9    753  7.75    77.3            7.95         186              209
4        5   148.4    783  4.94    109.0           7.81         182              206
4        6   151.2    789  4.19    124.6           7.77         181              205
=======  ==  =======  ===  ======  ==============  ===========  ===============  ====================

The chosen point is two devices of Nx = 10 with Ic1 = 4.25 mA. For this pair
the integrated noise hardly moves with Ic1 (183 nA at 2 mA and at 4.25 mA),
while C_T/gm falls from 15.7 ps to 7.8 ps, so Ic1 is taken as high as the
power budget allows. Four devices of Nx = 5 or 6 come within 1% but need
twice the devices in the common-centroid row. The four terms of both TIAs at
the chosen point are 172 nA at typ and 0 C and 213 nA at slow and 85 C.
The simulated noise of the whole core at tt (198.7 nA, below) is 9% above
the four terms alone.

Design tables
~~~~~~~~~~~~~

``design/tables.py`` simulates the kit models with ngspice on one thread in
a temporary folder and writes three CSV files under ``design/tables/``. Each
file starts with a line naming the script, and you must not edit the files by
hand. Regenerate them with ``python3 design/tables.py`` (about 10 s).

================  =============================================================================================
File              Content
================  =============================================================================================
npn13g2.csv       Vbe, gm/Ic, fT, β, C_π, C_μ, rb and the self-heating rise against Ic, Nx = 1 to 10, Vce = 1 V
sg13_hv_nmos.csv  gm/Id, Id/W and fT against Vgs, L = 0.45 µm and 1 µm, W = 10 µm, Vds = 1 V
sg13_hv_pmos.csv  the same for the pmos, with magnitudes of Vgs, Vds and Id
================  =============================================================================================

Every table covers the corners typ (hbt_typ, mos_tt), slow (hbt_wcs, mos_ss)
and fast (hbt_bcs, mos_ff) at 0, 27 and 85 C. fT is f times the magnitude of
h21, read where that magnitude is near 10. C_π and C_μ are the model's operating-point capacitances,
and C_μ includes the extrinsic and parasitic base-collector parts. rb comes
from the model at each bias and temperature: its intrinsic part is the
inverse of the VBIC operating-point conductance gx, and its extrinsic part is
the model's rbx scaled to the device temperature (ambient plus self-heating)
by the model's own exponent xrb.

DC levels
~~~~~~~~~

The block bench prints the levels that the post-amplifier sees. At 100 µA the
photocurrent flows through Rf into F, so ``tia_out`` falls by about
Iph Rf (1 + Rls/Rsink). The table gives each corner at its own temperature
(27 C at tt, 0 C at slow, 85 C at fast and fast_rhigh), from ``signoff sim
signoff/crossings.toml tia_core --corner slow,fast,fast_rhigh`` and ``--corner
tt --at temp=27`` on the extracted core of commit d68e6a4. The extraction
adds only capacitance, so these levels equal the schematic's.

==========  ========  ================  =====================
Corner      ``vcas``  ``tia_out`` dark  ``tia_out`` at 100 µA
==========  ========  ================  =====================
tt          1.695 V   1.026 V           0.858 V
slow        1.772 V   1.053 V           0.882 V
fast        1.557 V   0.962 V           0.790 V
fast_rhigh  1.612 V   0.949 V           0.722 V
==========  ========  ================  =====================

Block bench
~~~~~~~~~~~

``tb/blocks/tia_core.sp`` drives the core from the photodiode model (a current
source, a 1 pF junction and 20 Ω in series, 100 nA dark current, cathode on
VCC) and feeds ``ib_cas`` from a 100 µA source with 1 MΩ in parallel. Each
output is loaded with 50 fF for the post-amplifier input and 20 fF of wire. A
second copy of the core on its own supply, with the signal loop opened
between ``fb`` and ``in``, gives the loop gain by voltage and current
injection. The bench prints these figures:

=====================================  ==========================================================
Figure                                 Meaning
=====================================  ==========================================================
zt_dbohm                               ``tia_out - rep_out`` at 10 MHz
bw_mhz                                 -3 dB frequency of ``tia_out - rep_out``
peaking_db                             highest point above the 10 MHz value
inoise_na                              input-referred noise of both TIAs, 1 MHz to 1 GHz (.noise)
vce_max_v                              largest Vce over every npn13G2, dark and at 100 µA
vbc_max_v                              largest Vbc over every npn13G2, dark and at 100 µA
ic1_ma                                 Q1 collector current of the signal TIA, dark
supply_ma                              VCC current of the core and its bias, dark
loop_gain                              signal loop gain at 10 MHz
phase_margin_deg                       signal loop phase margin
vcas_v, tia_out_dark_v, tia_out_lit_v  DC levels for the post-amplifier
=====================================  ==========================================================

The results below come from the schematic as it stood before the layout,
with estimated wire loads (20 fF on ``in``, 10 fF on X and F), by
``signoff sim signoff/crossings.toml tia_core --corner CORNER --at temp=0,85``
(and ``--corner tt`` alone for 27 C). A run takes about 1 s. slow_hot equals
slow at both temperatures, so it is not repeated.

==========  ========  ========  ========  ============  ==========  =======  =======  ========  ===========  ====  ========
Corner      Temp (C)  Zt (dBΩ)  BW (MHz)  Peaking (dB)  Noise (nA)  Vce (V)  Vbc (V)  Ic1 (mA)  Supply (mA)  T     PM (deg)
==========  ========  ========  ========  ============  ==========  =======  =======  ========  ===========  ====  ========
tt          27        64.4      1541      0.01          198.7       1.071    0.062    4.25      10.94        11.8  90.6
tt          0         63.7      1628      0.01          193.1       1.037    0.138    4.25      11.22        12.0  91.3
tt          85        65.8      1381      0.00          210.6       1.233    0.083    4.27      10.51        11.1  89.5
slow        0         64.6      1224      0.01          194.5       1.012    0.267    2.96      8.32         9.4   91.9
slow        85        66.7      1062      0.00          215.5       1.141    0.111    3.12      7.98         8.5   90.8
fast        0         62.5      2110      0.02          195.5       1.081    0.040    5.93      15.01        14.7  91.9
fast        85        64.6      1766      0.01          209.7       1.314    0.065    5.76      13.78        13.8  89.4
fast_low    0         62.3      1640      0.02          196.4       1.019    0.235    4.07      11.25        11.5  93.5
fast_low    85        64.5      1418      0.01          210.4       1.090    0.075    4.32      10.87        11.5  91.2
fast_rhigh  0         64.9      1872      0.01          177.3       1.187    0.086    4.60      11.59        16.0  88.9
fast_rhigh  85        67.1      1539      0.00          192.3       1.449    0.184    4.47      10.65        14.8  86.8
slow_rlow   0         62.1      1405      0.01          211.0       1.084    0.292    3.76      10.69        8.7   94.2
slow_rlow   85        64.2      1235      0.00          231.9       1.049    0.115    3.98      10.26        8.0   92.9
==========  ========  ========  ========  ============  ==========  =======  =======  ========  ===========  ====  ========

Every row of the core holds at every corner that was run. The transimpedance
is at least 62.1 dBΩ and the bandwidth at least 1062 MHz (slow, 85 C), which
the post-amplifier pole above 4 GHz lowers to about 1.03 GHz at the final
output. Peaking stays under 0.02 dB and the noise at or under 231.9 nA
(slow_rlow, 85 C), inside the stretch of 250 nA. The largest Vce is 1.449 V
(Q3 at fast_rhigh, 85 C, 100 µA) and the largest Vbc +0.292 V (Q3 at
slow_rlow, 0 C, dark). The extracted core is compared with the schematic
under Layout.

The loop gain at slow and 0 C is 9.4, below the 12 that the plan set for
Rf = 1.6 kΩ. With Rf = 1.3 kΩ the input pole is higher, and the bandwidth at
that corner is 1224 MHz. The pole at X stays far above the crossover, so the
phase margin is 87° to 94° and the response does not peak.

Layout
~~~~~~

.. image:: tia_core_layout.png
   :width: 100%

``layout/tia_core.py`` draws the core from the kit's PCells (npn13G2, rsil,
cmim, ptap1) and explicit wires, with no router. ``make gds`` writes
``build/gds/tia_core.gds``, which is never committed, and ``make plot`` also
redraws the picture above. The PCells are flattened in the written cell, so
that it holds shapes only, because the kit builds an npn13G2 with Nx above 1 on
a base cell that its own sg13g2_pr.gds does not hold. ``signoff/tia_core.toml`` checks DRC and LVS, extracts the
wiring capacitance and simulates the extraction on the block bench.

The core is drawn in rows, from the bottom:

#. the ground rail (Metal3, 7 µm), over a substrate tie strip;
#. the Rsink, Rf and Rls arrays of both TIAs, and at the left the array of
   Rbias and Rfilter;
#. a channel with the output and F tracks, then the IN and REP_IN tracks;
#. the four Q1 halves in one common-centroid row (signal, replica, replica,
   signal), with the two bias diodes at the left;
#. Q3, Q2, Q2, Q3, mirrored about the centre line, the followers flipped so
   that their bases face node X;
#. a channel with the X and C3 tracks;
#. the Rc and Rcf arrays of both TIAs;
#. the VCC rail (Metal3, 7 µm).

The 40 µm decoupling capacitor of ``vcas`` sits in the bias column at the
left, and the dummy capacitor at the right, at the end of REP_IN. IN and
REP_IN run as two parallel Metal2 tracks of equal length, mirrored about the
centre line: IN leaves to the left and REP_IN to the right. Each ends in the
same stack up to TopMetal1, which for REP_IN lands on the dummy's top plate
and for IN is where the photodiode connects. The extraction gives 20.9 fF on
IN and 24.8 fF on REP_IN (``signoff extract signoff/tia_core.toml``, summed
over the wiring capacitors of each net): 15.2 fF and 18.3 fF to ground,
3.7 fF between the two tracks, and 2.0 fF from REP_IN to ``vpd`` beside the
dummy. The difference is about 0.3% of the input capacitance. Because the two
TIAs are interleaved, a substrate tie ring surrounds each row of devices
rather than each TIA, so the signal and the replica devices see the same
ties. The rings form one ladder of ptap1 strips on ``gnd``, tied to the ground
rail.

Drawn resistors
~~~~~~~~~~~~~~~

Each resistor pair is an array of equal unit segments, the signal (A) and the
replica (B) segments in the order ABBA repeated, with one dummy segment at
each end of the array. The dummies are tied at both ends to the substrate
ties, so LVS drops them. Neighbouring segments of one resistor are joined on
Metal1 and Metal2, and the others on Metal3 over them. Rbias and Rfilter
share one 250 Ω unit in one array. The unit lengths come from
``python3 design/rsil_segments.py``, which simulates the kit's rsil model at
typ and 27 C, because the contact ends make R not proportional to l.

========  =====  =========  =========  ====================  ==========
Resistor  w      Segments   Unit l     Order in the array    Series R
========  =====  =========  =========  ====================  ==========
Rc        4 µm   3          29.34 µm   ABBAAB                160.02 Ω
Rcf       2 µm   5          35.06 µm   ABBAABBAAB            629.98 Ω
Rls       2 µm   2          23.95 µm   ABBA                  174.99 Ω
Rsink     2 µm   5          39.10 µm   ABBAABBAAB            699.98 Ω
Rf        1 µm   4          46.05 µm   ABBAABBA              1300.12 Ω
Rbias     1 µm   6          35.12 µm   six of RRRRRRFF       1500.12 Ω
Rfilter   1 µm   2          35.12 µm   two of RRRRRRFF       500.04 Ω
========  =====  =========  =========  ====================  ==========

Wire widths
~~~~~~~~~~~

Wires are sized for their DC current by the kit's limits (SG13G2 Process
Specification, section 2.15, Maximum Current Densities): 1 mA/µm on Metal1,
2 mA/µm on Metal2 to Metal5, 0.4 mA a via and 0.3 mA a contact. An rsil is
limited by its contacts, and its PCell rates it at 2 mA per µm of width. Every
via array is drawn at a 0.48 µm pitch over the whole overlap of its wires.

=================================  ============  ===========================================
Path                               DC current    Drawn as
=================================  ============  ===========================================
VCC and ground rails               about 12 mA   Metal3, 7 µm
Q1 emitters to ground              8.6 mA        Metal3 strip 3.8 µm under the row, Metal4 3 µm down each end (4.3 mA each)
Rc, node X, Q2 collector           4.3 mA        rsil 4 µm wide, joins 2.7 µm on Metal2 or Metal3, X tracks Metal3 2.4 µm
Node C1 (Q1 collectors to Q2)      4.3 mA        Metal3 and Metal5 buses 2.5 µm (2.15 mA a half), Metal4 4 µm to Q2
Follower (C3, ``tia_out``, F)      1.2 mA        Metal3 tracks 1.2 µm, Metal4 1.6 µm and 2 µm
=================================  ============  ===========================================

Ports
~~~~~

Every port is labelled on metal in the top cell.

=========  =========  ===================================================
Port       Layer      Place
=========  =========  ===================================================
in         Metal2     left end of the IN track
fb         Metal2     stub at the signal Rf array, beside the IN track
rep_in     Metal2     right end of the REP_IN track, at the dummy capacitor
rep_fb     Metal2     stub at the replica Rf array
vpd        Metal5     bottom plate of the dummy capacitor
tia_out    Metal4     signal follower output, left of the Q1 row
rep_out    Metal4     replica follower output, right of the Q1 row
vcas       Metal2     cascode bias track under the Q2 row
vcc        Metal3     top rail
gnd        Metal3     bottom rail
ib_cas     Metal3     bias track in the bias column
=========  =========  ===================================================

Extracted core
~~~~~~~~~~~~~~

``signoff run signoff/tia_core.toml -j 2`` gives SIGNOFF PASS: no DRC
violation, an LVS match of 58 devices and 11 ports, a layout area of
30772 µm² (193 µm × 160 µm) and 854.6 fF of extracted wiring capacitance.
About 504 fF of that sits on the rsil bodies, which Magic extracts as
floating nodes beside the resistors. They load no net, and the rsil model
carries its own body capacitance. The faults check plants
``tests/faults/q1_collector_strap.patch``, which joins one signal Q1
collector strap to the replica's collector bus, and LVS refuses it.

``signoff extract signoff/tia_core.toml`` writes the flat netlist to
``build/extracted/tia_core.spice``. The inner nets keep their schematic
names with the hierarchy flattened (``xsignal_c1``, ``xsignal_x``,
``xsignal_f``, ``d1``), and Q2 and Q3 keep theirs (``Xsignal_xq2``), but the
two Q1 halves of each TIA are merged into unnamed devices. The block bench
therefore reads Ic1 as the emitter current of Q2. On the schematic at tt and
27 C it gives 4.2500 mA against 4.2506 mA for the sum of the Q1 collector
currents (``signoff sim signoff/tia_core.toml tia_core --corner tt
--schematic``, before and after the change).

The figures below come from ``signoff sim signoff/tia_core.toml tia_core
--corner tt,slow,fast`` on the extraction of the layout as committed, and with
``--schematic`` on the schematic without wire estimates. The DC figures (Zt, Ic1, Vce, Vbc, loop gain) agree
to every printed digit, because the extraction adds only capacitance.

======  ========  ========  ============  ============  ==========  ==========  ==============
Corner  Temp (C)  Zt (dBΩ)  BW schematic  BW extracted  PM sch.     PM extr.    Noise sch./ext.
======  ========  ========  ============  ============  ==========  ==========  ==============
tt      0         63.65     1650 MHz      1785 MHz      91.6°       87.7°       192.4 / 193.4 nA
tt      27        64.39     1561 MHz      1697 MHz      90.9°       87.1°       197.9 / 199.0 nA
tt      85        65.79     1398 MHz      1534 MHz      89.8°       85.9°       209.7 / 211.0 nA
slow    0         64.57     1243 MHz      1320 MHz      92.2°       89.1°       193.8 / 195.1 nA
slow    27        65.30     1186 MHz      1264 MHz      91.7°       88.6°       200.4 / 201.9 nA
slow    85        66.68     1079 MHz      1160 MHz      91.1°       87.8°       214.5 / 216.2 nA
fast    0         62.51     2131 MHz      2344 MHz      92.3°       87.6°       194.8 / 195.4 nA
fast    27        63.26     2008 MHz      2221 MHz      91.4°       86.7°       199.3 / 200.0 nA
fast    85        64.68     1783 MHz      1993 MHz      89.8°       85.1°       208.8 / 209.7 nA
======  ========  ========  ============  ============  ==========  ==========  ==============

The extracted wiring lowers the phase margin by 3° to 5°, which raises the
bandwidth of the overdamped loop by 6% to 12%. The capacitance on X, F and
``tia_out`` gives most of this. With every extracted capacitor deleted from a
copy of the tt netlist, the bandwidth at 27 C returns to the schematic's
1561 MHz. The signal and the replica F tracks run side by side and couple by
4.9 fF, which adds 33 MHz of the rise at tt and 27 C. Peaking stays under
0.02 dB everywhere.

Core rows before and after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row below is given at its worst corner. The schematic figures come from
``signoff run`` in ``.ci/run`` on a clean clone of commit f27c55e, before the
layout, with estimated wire loads (the start-up row from ``signoff sim
signoff/frontend.toml startup --corner tt,slow,fast`` on that schematic, and
core_transimpedance and the core's junction rows from the crossing bench of
``signoff/crossings.toml`` then). The extracted figures come from ``.ci/run``
on a clean clone of commit 3faef20 with an empty HOME, where every row of
``signoff/frontend.toml`` and ``signoff/crossings.toml`` simulates the
extracted core with its wiring capacitance and the other blocks as
schematics.

=====================================  ============  ==========================  ==========================
Row                                    Limit         Schematic                   Extracted
=====================================  ============  ==========================  ==========================
transimpedance (dBΩ)                   at least 60   62.48, fast 0 C             62.51, fast 0 C
bandwidth (MHz)                        at least 900  1030, slow 85 C             1114, slow 85 C
peaking (dB)                           at most 1     0.133, fast 0 C             0.136, fast 0 C
noise (nA)                             at most 300   218.2, slow 85 C            219.0, slow 85 C
stability, phase margin (deg)          at least 45   80.4, fast 0 C              77.0, fast 0 C
startup (ns)                           at most 1000  0.1                         0.1, tt 85 C
offset after trim (mV)                 at most 8     2.84, slow sample 2         2.72, slow sample 5
vce, whole circuit (V)                 at most 1.5   1.463, fast                 1.461, fast
power at tt (mW)                       at most 40    33.23                       33.23
function (errors)                      0             0                           0
core_transimpedance (dBΩ)              at least 60   62.5, fast 0 C              62.51, fast 0 C
tia_vce, core crossings (V)            at most 1.5   1.449, fast_rhigh 85 C      1.448, fast_rhigh 85 C
tia_vbc, core crossings (V)            at most 0.4   0.292, slow_rlow 0 C        0.292, slow_rlow 0 C
=====================================  ============  ==========================  ==========================

The drawn core is 192.9 µm × 159.5 µm (30772 µm²) and carries 857 fF of
extracted wiring capacitance, of which about 504 fF sits on the rsil bodies
(``signoff run signoff/tia_core.toml`` in the same CI run). The untrimmed
offset, a stretch row, reached 23.8 mV over the fifteen samples on the
extraction, against 16.1 mV on the schematic before.

Post-amplifier
--------------

The post-amplifier (``postamp`` in ``spice/postamp.spice``) amplifies
``tia_out - rep_out`` by about 2 in an npn13G2 pair with 29 Ω of emitter
degeneration a side and a 95 Ω resistor tail. npn13G2 cascodes with their
bases on ``vcas`` hold the pair's collectors, and 150 Ω loads under a common
139 Ω resistor feed OUTP and OUTN. The trim DAC sinks its current from the
outputs.

Under steady light the DC loop cancels the photocurrent at the replica input,
so both TIA outputs fall together by the photocurrent times the core's DC
transimpedance, about 0.17 V at 100 µA (see DC levels). The tail node sits
near 0.2 V in the dark and loses up to two thirds of its current (see the
design notes), and no current source fits in that headroom. A common-mode loop therefore holds the outputs. Its amplifier
compares two thirds of the output common mode, taken through 20 kΩ from each
output, with 0.52 VCC from a divider of the same resistor, so the output
common mode settles at 0.78 VCC. An sg13_hv_nmos pair with a pmos mirror
drives the gate of an sg13_hv_nmos sink at the load top, which takes up the
current that the tail loses. The set point lies below the loads' own dark
level at every corner (0.79 to 0.82 VCC at tt, slow, fast and the four
crossings of ``vce_light`` without the loop, on commit fc6d892), so the sink
carries current in the dark too and the loop never opens. The sink is a
thick-oxide MOS because an npn13G2 from the load top to ground would see
nearly the whole load-top voltage as Vce, above 1.5 V. The noise of
the amplifier and the sink reaches both outputs alike.

The stage (``postamp_stage``) and the common-mode amplifier
(``postamp_cm``) are subcircuits of their own inside ``postamp``, so that the
loop bench can open the loop at the sink's gate.

===========================  =================================  ==========================================================
Device                       Size                               Reason
===========================  =================================  ==========================================================
input pair                   npn13G2, Nx = 4                    9 mA knee covers the 2.2 mA of a fully switched pair
degeneration                 rppd 29 Ω, w = 10 µm               gain of about 2 with the loads and the next stage
tail                         rppd 95 Ω, w = 10 µm               2 mA from the 0.2 V tail node
cascodes                     npn13G2, Nx = 2                    hold the pair's collectors at ``vcas`` − Vbe
loads                        rppd 150 Ω, w = 4 µm               2 mV a trim code
common load                  rppd 139 Ω, w = 8 µm               tail and DAC current
sense resistors              rppd 20 kΩ, w = 0.5 µm, three      two thirds of the common mode, 40 kΩ across the outputs
reference divider            rppd 24 kΩ over 26 kΩ              0.52 VCC, the same unit as the sense
bias                         rppd 65 kΩ, sg13_hv_nmos 4/2 µm    about 25 µA from VCC
amplifier tail               sg13_hv_nmos 8/2 µm                50 µA, 0.4 V above ground at slow
amplifier pair               sg13_hv_nmos 10/1 µm               its sources stay above the tail's saturation at every corner
mirror                       sg13_hv_pmos 4/1 µm
gate capacitor               cap_cmim 26 µm × 26 µm             1 pF, the loop's dominant pole
sink                         sg13_hv_nmos 20/0.45 µm            up to 2 mA with its gate under 1.5 V
===========================  =================================  ==========================================================

The loop bench ``tb/blocks/postamp_loop.sp`` (``signoff sim
signoff/crossings.toml postamp_loop``) drives the real TIA core, with the
photocurrent cancelled at the replica input as the DC loop does, into a
post-amplifier whose loop is opened at the sink's gate, and into a closed copy
on the same outputs. Each copy carries the trim DAC's currents at code 32,
the next stage and the calibration filter. The opened loop is measured by
voltage and current injection (``tb/measure/loop.inc``, the same measure as
the TIA loops), dark and with 100 µA. The closed copy gives the output common
mode dark and with 100 µA.

============================================  =========================  ==========================
Figure, every crossing at 0 and 85 C          Worst                      Range
============================================  =========================  ==========================
loop phase margin, dark and 100 µA            85.96°, fast_rhigh 0 C     85.96° to 95.97°
loop unity-gain frequency                                                2.4 to 15.9 MHz
output common mode, dark to 100 µA            +14.1 mV, slow 85 C        +9.0 to +14.1 mV
============================================  =========================  ==========================

The figures come from ``signoff run signoff/crossings.toml`` in the
clean-clone CI run of commit 2b6de62. Without the loop the
output common mode rose by 0.26 V at fast with 100 µA (2.146 to 2.407 V),
and the cascodes reached 1.605 V of Vce there and 1.658 V at ss, 2.625 V and
85 C (``vce_light``, see the design notes).

The whole receiver's headroom under light is the bench ``vce_light``
(``tb/vce_light.sp`` through ``tb/vce_light_run.py``). It takes the receiver
to its operating point dark and with 50 and 100 µA of steady photocurrent, at
trim code 32 with TRACK high and LA_HOLD low. For each light level it
searches the DC code that brings OUTP − OUTN back to its dark level, one bit
at a time from the top over ten operating points, as the DC loop would settle,
and prints the largest Vce and Vbc over every npn13G2 of the receiver, the
largest Vce of each block, and the code found. The row ``vce_light`` holds the
largest Vce under light to the specification's 1.5 V at tt, slow and fast,
and at four crossings in ``signoff/crossings.toml``.

Calibration logic
-----------------

The search (``trim_sar`` in ``rtl/trim_sar.sv``) runs on VDDD from the 20 MHz
calibration clock. Reset is asserted asynchronously and released through two
flip-flops, and every reset starts from code 32 with no state kept. The
comparator latches its decision on a rising edge and the logic reads it on the
next one, so a decision that the logic uses is always one edge old.

=======  =========  ===========================================================
Port     Direction  Use
=======  =========  ===========================================================
clk      input      calibration clock, 20 MHz
rst_n    input      reset, active low, asynchronous assert
cmp      input      comparator decision, 1 when OUTP is above OUTN
code     output     trim code d5 .. d0 to the DAC, 32 in reset
done     output     high from the end of the search until the next reset
=======  =========  ===========================================================

======================================  ======
Step                                    Cycles
======================================  ======
reset release through the synchroniser  2
settling at code 32                     4
six bits of 12 cycles each              72
DONE                                    1
total, from reset release to DONE       79
======================================  ======

A bit's window sets the trial bit, waits 5 cycles, and then keeps or clears it
on the majority of 7 consecutive decisions.

DC tracking
~~~~~~~~~~~

The top ``frontend_logic`` (``rtl/frontend_logic.sv``) holds the search and the
tracking loop ``dc_track`` (``rtl/dc_track.sv``). The loop is held cleared,
with dc_code at 0, while reset is asserted and until DONE, so the search and
its 79 cycles are unchanged. From the edge after DONE it reads the comparator
on every edge. A decision of 1 means that OUTP sits above OUTN after the
filter, and it raises dc_code, which sources more current into the replica
input and lowers OUTP − OUTN.

=============  =========  ======================================================
Port           Direction  Use
=============  =========  ======================================================
clk            input      calibration clock, 20 MHz
rst_n          input      reset, active low, asynchronous assert
cmp            input      comparator decision, 1 when OUTP is above OUTN
code[5:0]      output     trim code d5 .. d0 to the trim DAC, 32 in reset
done           output     high from the end of the search until the next reset
dc_code[9:0]   output     code r9 .. r0 to the DC DAC, 0 in reset and in the search
la_hold        output     opens the limiting amplifier's offset loop: high in reset,
                          in the search, and while the fast gear steps dc_code by
                          more than one code
=============  =========  ======================================================

The loop has two gears. The slow gear adds +1 or −1 for each decision to an
accumulator, steps dc_code by one code when the sum reaches +64 or −64, and
clears it. A slow step against the direction of the step before it starts a
hold of 64 cycles, in which decisions are not summed. The fast gear takes over
on the 16th decision in a row that agrees. It steps one code every fourth cycle
for its first 16 cycles, then every cycle, doubling its step after every 16
agreeing cycles. The first sign change returns the loop to the slow gear with
the accumulator cleared, and if the last step was of two codes or more it
takes back three of those steps at once.

Both rules follow from the loop's delay. After DONE the filter's time constant
is about 120 ns (2.4 cycles), and the comparator's decision reaches the logic
one edge after it is latched, so a step is seen about three cycles after it is
made. Single steps every cycle crossed a residual of a few codes with an
overshoot of four or five codes and hunted about the threshold (about 300
steps in every judged window of the testbench). A step that ends at 0 or 1023
has overshot nothing, and none is taken back after it.

=================================  ===================================
Agreeing decisions in a row        Fast step, codes
=================================  ===================================
1 to 15                            slow gear
16 to 31                           1, on every fourth cycle
32 to 47                           2 a cycle
48 to 63                           4 a cycle
64 to 79                           8 a cycle
80 and more                        16 a cycle
first disagreeing decision         3 × the last step back, if it was 2
                                   or more
=================================  ===================================

dc_code stops at 0 and at 1023 and never wraps. The parameters of
``dc_track`` (SLOW_LIMIT, HOLD_CYCLES, FAST_ENTRY, FAST_DWELL, FAST_PACE,
FAST_DOUBLINGS and TAKE_BACK) hold these numbers.

The co-simulation wrapper ``frontend_logic_cosim``
(``rtl/frontend_logic_cosim.sv``) gives d_cosim one input vector
``[clk rst_n cmp]`` and one output vector ``[done d5 .. d0 r9 .. r0]``, most
significant bit first.

Logic testbench
~~~~~~~~~~~~~~~

``tb/logic/trim_sar_tb.sv`` runs the search in Icarus around a model of the
analog path and checks every result itself. The model gives the offset as the
DAC code at which OUTP − OUTN crosses zero, adds the comparator's own offset,
filters the code with the filter's time constant at slow, and adds Gaussian
noise to every decision. The comparator model reads the code on a rising edge
and hands its decision to the logic on the next edge. The clock has clean
edges, and an unknown clock level counts as a failure, because a clock through
x would step every register twice.

=================  ====================================================================
Model item         Value
=================  ====================================================================
clock              50 ns period, starts at 0, never x
filter             first order, τ = 20 ns, updated once a period
comparator offset  Gaussian, σ = 0.5 code (1 mV), cut at ±1.5 codes, one draw a search
decision noise     Gaussian, σ = 0.15 code, cut at ±0.45 code, one draw a decision
seed               20240611 for ``$dist_normal`` and ``$random``
=================  ====================================================================

The expected code is that of a noise-free search of the model, which keeps a
trial bit while the trial code is below the flip point (offset plus
comparator offset). Noise can turn a decision only when the trial code lies
within half a code of the flip point, because it is cut at 0.45 code and the
filter residual five cycles after a step is below 0.001 code. A search is
therefore accepted when its code lies between the noise-free codes of the flip
point moved half a code down and up. These are two neighbouring codes, one of
them the noise-free code, so "within one code" means the noise-free code or
its neighbour on the side of the flip point. Where the flip point lies exactly
half a code from a code, noise can turn no decision and only the noise-free
code is accepted.

=====================================  ========  ==================================================
Case                                   Searches  Checked
=====================================  ========  ==================================================
offset sweep, −4 to 67.75 codes        288       code within one code, DONE after 79 cycles, code
                                                 32 until the first bit is decided, code and DONE
                                                 held for 10 cycles, code 32 and DONE low at once
                                                 when reset is asserted
reset after each of cycles 1 to 78     78        the next search, from a new offset, as above
1, 2 or 3 wrong decisions in every 7   441       exactly the noise-free code, for every pattern at
                                                 flip points 0.5, 10.5, 21.5, 31.5, 32.5, 47.5 and
                                                 63.5
4 wrong decisions in every 7           245       exactly the code of a search with every decision
                                                 turned, so a wrong majority turns every bit
=====================================  ========  ==================================================

A pattern of wrong decisions repeats every seven decisions, so any seven
consecutive decisions hold exactly as many wrong ones as the pattern,
whatever the phase of the search. The figure ``failures`` counts every failed
check, with one line a failure in the log.

Tracking testbench
~~~~~~~~~~~~~~~~~~

``tb/logic/frontend_logic_tb.sv`` runs ``frontend_logic`` around a model of
the analog path in reals and checks every result itself. Each case starts
with a search from reset, which must take 79 cycles from code 32 with dc_code
at 0 throughout and land within one code of the model's search, and then lets
the loop settle dark. The dark level is the mean output over the next judged
window, with the loop tracking (the trimmed residual itself when the loop
rests at the floor).

====================  ================================================================
Model item            Value
====================  ================================================================
output                untrimmed offset − 2 mV × (code − 32) + 3.4 mV/µA × r −
                      0.0088 mV/µA² × r², with r = photocurrent − 0.125 µA ×
                      dc_code
filter                first order, τ = 15, 17.5 and 20 ns in three passes of every
                      case, 12/1.75 times that while DONE is high, updated in
                      0.4 ns steps while the pattern runs
tracking capacitors   close on the rising edge of DONE and share their charge with
                      the filter, which then moves from the level held when they
                      opened by 1.75/12 of the change since
pattern               PRBS-7 (x^7 + x^6 + 1) at 1.25 Gb/s, sampled at 20 MHz, so that
                      consecutive decisions stay correlated as in the circuit
comparator            own offset, Gaussian σ = 1 mV cut at ±3 mV, one draw a case,
                      decision read by the logic one edge later
decision noise        Gaussian, 0.18 mV rms, one draw a decision
untrimmed offset      uniform from −20 to +20 mV, one draw a case
seed                  20251223 for ``$dist_normal`` and ``$random``
====================  ================================================================

A light case waits until the loop is in the slow gear, changes the light, and
requires the mean output to come within 3 mV of the dark level within 200
cycles (10 µs). The judged window then starts and lasts 1016 cycles (four
periods of the sampled pattern), and its mean output must lie within 3 mV of
the dark level. The filter has unity gain at DC, so the comparator sees the
same mean.

======================================  ===============================================
Case                                    Checked
======================================  ===============================================
light 0, 10, 0, 50, 100, 50, 0, 100     acquisition and centring after each step
and 0 µA
PRBS-7 of 0 to 20, 80 to 100 and 0 to   acquisition of the steady mean from dark, then
100 µA                                  acquisition and centring with the pattern on top
                                        of it
PRBS-7 of 80 to 100 and 0 to 100 µA     acquisition and centring of the pattern straight
from dark                               from dark
floor                                   the untrimmed offset lies 1.5 mV beyond the
                                        trim range, so the search ends at code 0 with
                                        the output below the threshold; dc_code stays
                                        0 for 1616 cycles, follows 50 µA, and is back
                                        at 0, without wrapping, 200 cycles after the
                                        light goes off
ceiling                                 at 140 µA dc_code reaches 1023 within 200
                                        cycles and holds it for 1016 cycles, then the
                                        step back to dark is acquired and centred
reset while tracking                    reset with 50 µA tracked clears dc_code at
                                        once, the search runs again from code 32 under
                                        the light, and the loop brings the output
                                        within 3 mV of the threshold within 200 cycles
                                        of DONE
======================================  ===============================================

The square term is the post-amplifier's compression under light. It puts the
mean output of a 0 to 100 µA pattern 22 mV below that of steady light of the
same mean, a little more than the 18.0 mV between the steady light and the
pattern that followed it in the receiver deck under light at tt (commit
b4c4966), so the loop has to move after the pattern starts. Every case runs at the three time constants. Every
failed check adds one to ``failures``, which the runner adds to that of the
search testbench. The bench also prints ``tracking_code_steps``, the number of
cycles on which dc_code moved within the judged windows of the light steps and
the patterns (39 windows of 1016 cycles). It is a reported figure and fails nothing. Each
progress line gives the acquisition time, the centring, the lowest and highest
output in the window, and the steps.

Reset test
~~~~~~~~~~

``tb/logic/frontend_logic_reset_tb.sv`` holds rst_n low while clk passes
through 0, 1, x and z and cmp through x and z, then sets clk to 0 and cmp to a
known level, starts a clean clock and releases rst_n between clock edges. This
is done four times: from power-up with every input unknown, while tracking
with cmp released at 1 (so that dc_code rises after DONE), in the middle of a
search, and while tracking varying decisions. After each release the outputs
are sampled 1 ns after the release and at the next 200 falling clock edges,
which lie half a period from the edges that move them and run 121 cycles into
the tracking. The figure ``unknown_outputs`` counts every output bit that is x
or z (done, the six code bits and the ten dc_code bits) over 804 samples. The
test stops with an error if it takes any other number of samples. It covers
the search alone too, whose reset test it replaces.

Running the benches
~~~~~~~~~~~~~~~~~~~

``tb/logic_run.py`` compiles ``rtl/trim_sar.sv``, ``rtl/dc_track.sv`` and
``rtl/frontend_logic.sv`` with each testbench, runs it, and prints
``failures`` and ``unknown_outputs``, each summed over the testbenches that
print it, and then ``tracking_code_steps``. It exits non-zero, and leaves out
a figure, when a testbench fails to compile, stops with an error, or prints a
figure other than once as a whole number. It compiles from ``rtl/`` on every
run, never from ``build/rtl``, so the planted faults ``trial_bit_level`` (the
bit decision's arms swapped) and ``tracking_sign`` (the tracking step's arms
swapped) reach it. You can run it with ``make logic`` or ``signoff sim
signoff/frontend.toml logic``. It takes about 7 s.

The figures below come from ``signoff sim signoff/frontend.toml logic`` in
this tree, and in copies with ``tests/faults/trial_bit_level.patch`` or
``tests/faults/tracking_sign.patch`` applied (``patch -p1``).

===================  ===================  =====  ====  ===============  =============
Row                  Figure               Limit  RTL   trial_bit_level  tracking_sign
===================  ===================  =====  ====  ===============  =============
logic_bench          failures             0      0     1112             90
logic_reset          unknown_outputs      0      0     0                0
(reported)           tracking_code_steps         9758  5818             0
===================  ===================  =====  ====  ===============  =============

The tracking cases acquire within 78 cycles at most and centre within
1.48 mV, the worst being the floor case, whose dark level is its residual
1.5 mV below the threshold. See the design notes for the step count.

Logic flow
----------

The front-end logic ``frontend_logic`` (``rtl/frontend_logic.sv`` with
``rtl/trim_sar.sv`` and ``rtl/dc_track.sv``) goes through the stock
OpenROAD-flow-scripts flow on the ihp-sg13g2 platform, from synthesis to a
routed, filled layout. The routed logic is not part of the drawn analog core,
and its GDS stays in the work folder. The flow is set up by these files:

=======================  =============================================================
File                     Content
=======================  =============================================================
flow/config.mk           design, corners, floorplan, clock tree, repair and seed
flow/frontend_logic.sdc  clock, port delays, loads and the 5% derate
flow/make_tracks.tcl     routing tracks on the cell grid (0.48 µm by 0.42 µm)
flow/fastroute.tcl       global routing layers Metal2 to Metal5, adjustment 0.3
flow/corner_slack.tcl    worst setup and hold slack of each corner, after extraction
flow/run_flow.py         runs the flow stage by stage and prints the figures
=======================  =============================================================

``make flow`` runs it in ``build/flow``, and ``signoff sim
signoff/frontend.toml flow`` runs the bench ``flow`` in the run folder. Each
run starts from an empty work folder with the detailed router's seed fixed
(``OR_SEED = 1``). It uses three threads unless NUM_CORES is set, and takes
about 190 s with ``NUM_CORES=1``, of which detailed routing takes 108 s. No file of the
flow or the PDK is changed. The script fails, and prints no figure, when a
stage fails or when a metric, a report or the derate in the final constraints
is missing or cannot be read.

Every step is timed at two corners of the kit's sg13g2_stdcell library, slow
(1.08 V, 125 C) and fast (1.32 V, −40 C). They cover VDDD from 1.08 V to
1.32 V and the temperature range of 0 to 85 C. Synthesis maps to the typical
library. Hold is repaired with a margin of 0.1 ns.

Constraints
~~~~~~~~~~~

The constraints follow the analog surroundings of the logic. The clock comes
from the bench, and the comparator is clocked by the same edge on which the
logic reads the previous decision. The code lines drive the kit buffers
(sg13g2_buf_1) ahead of the trim DAC, whose current is used no earlier than
five cycles after a trial bit changes. The dc_code lines drive the DC DAC's
level shifters, whose current the comparator reads a whole period later.

============  ===================================================================
Port          Constraint
============  ===================================================================
clk           50 ns period (20 MHz), 1 ns input transition, uncertainty 0.2 ns setup and 0.05 ns hold
cmp           driven by sg13g2_inv_1, input delay 0.2 ns to 25 ns
rst_n         1 ns input transition, at most 10 ns to every register, no removal check
code[5:0]     10 fF load, output delay 0 to 25 ns
done          10 fF load, output delay 0 to 25 ns
dc_code[9:0]  10 fF load, output delay 0 to 25 ns
la_hold       10 fF load, output delay 0 to 25 ns
all paths     timing derate 0.95 early and 1.05 late, on cells and nets
============  ===================================================================

RST_N is released on no particular edge. The release is synchronised in two
flip-flops, and every other register holds its reset value until the
synchroniser's output rises, so the reset net needs a bound on its delay
rather than a clocked input delay.

Results
~~~~~~~

The figures below come from ``NUM_CORES=1 python3 flow/run_flow.py`` (the
script behind ``make flow``) on the front-end logic. The slack is read after
the final extraction, at each corner with the 5% derate. The violation count
is that of the detailed router after its last iteration.

==============================  ======================================
Figure                          Value
==============================  ======================================
standard cells (without fill)   483, of which 57 flip-flops
cell area                       7016.3 µm²
core area                       21865.3 µm²
die                             184.0 µm × 184.0 µm
setup slack, slow               8.4813 ns
setup slack, fast               9.3746 ns
hold slack, slow                0.3943 ns
hold slack, fast                0.1315 ns
routing violations              0
==============================  ======================================

The worst setup path is the reset bound of 10 ns, from rst_n to a dc_code
register at the slow corner. The worst hold path is the search's own trial
register chain at the fast corner. The search alone gave 128 cells, 25 of
them flip-flops, with 8.5623 ns of setup and 0.1265 ns of hold slack.

Model
-----

The model in ``model/`` estimates the integrated input noise of the front end
from its own operating point and the offset left after the trim. The noise
part is the command bench ``model`` of ``signoff/frontend.toml``
(``model/bench.py``), which runs at every corner on the same netlists as the
other benches, the extracted core included.

Noise
~~~~~

``model/noise.py`` has one function for each source, as a density at the
photodiode. The four terms of Low-Noise Preamplifier, section 7.4.3, equation
(7.159) are ``rf_thermal`` (4kT/Rf), ``base_shot`` (2qIc/β), ``rb_thermal``
(4kT rb (ωC_d)²) and ``collector_shot`` (2qIc (ωC_T/gm)²). The other sources
are Rc (``collector_load_thermal``), Rls and Rsink (``level_shift_thermal``),
Q1's emitter resistance (``emitter_thermal``), the photodiode's series
resistance (``photodiode_series_thermal``) and the post-amplifier
(``postamp``, its input voltage noise over the simulated transimpedance).
Because Rf returns to the tap F of Rls and Rsink rather than to the output,
the Rf term reaches the input scaled by (Rf/(Rf + Rls‖Rsink))², which is why
the bench prints about 102 nA for each Rf at tt rather than the 113 nA of
4kT/Rf alone.

The bench composes ``tb/model_op.sp`` with the corner's header and netlist,
finds Q1 to Q3 and the resistor chains of each TIA by walking the netlist
from the inputs (so the flat names of the extraction are taken from
``$SIGNOFF_NETLIST`` at run time), and prints the operating-point values that
the model needs. gm, β, C_π and C_μ come from each Q1 half. rb is the card's
rbx scaled by its temperature law (xrb) at the device temperature, plus 1/gx,
because the VBIC gx holds the intrinsic base resistance alone. Rf, Rls, Rsink
and Rc are the sums of their simulated rsil segments. Each TIA is modelled
from its own operating point and the two are added, because the replica's
noise adds in full. The same bench then runs ``tb/noise.sp`` and prints
``noise_error_db``, the magnitude of the difference in dB.

===========  ===========  ==========  ===========  ==========  =============
Corner       Rf (Ω)       Four terms  Model        .noise      Error
===========  ===========  ==========  ===========  ==========  =============
tt, 27 C     1300.1       169.7 nA    194.2 nA     202.6 nA    0.37 dB
slow, 0 C    1353.8       164.1 nA    188.4 nA     198.8 nA    0.47 dB
fast, 85 C   1326.2       180.3 nA    206.2 nA     213.3 nA    0.30 dB
===========  ===========  ==========  ===========  ==========  =============

The figures come from ``signoff sim signoff/frontend.toml model --corner
tt`` and ``--corner slow,fast`` on the extracted core. In density the model
sits 1 to 2% below the transistors from 3 MHz to 300 MHz and 6.6% below at
1 GHz at tt (``make noise-spectrum``, which writes both densities into
``build/model/noise_spectrum.csv``). About 0.1 dB of the difference is a
term that ngspice's VBIC noise adds and the device does not make (the thermal
noise of rbp applied across the emitter resistance, 2.5% of the power at tt,
``doc/design_notes.rst``, Simulated Q1 noise above the model's). The rest
comes from the finite loop gain near 1 GHz and from sources that the model
leaves out (Q2, Q3, Rcf, the DAC, the filter and the load).

Comparator noise
~~~~~~~~~~~~~~~~

ngspice has no noise in a transient, so the comparator's noise is an
estimate. ``tb/comparator_noise.py`` takes the integration time of the
StrongARM from a transient of the block (``tb/blocks/comparator_noise.sp``),
then runs a .noise of the input pair held at its bias in that window, and
weights the input-referred density by the window's sinc². At tt this gives
4.6 ns and 147.5 µV rms. The frontend bench runs the same estimate at its own
corner and injects that rms value at the comparator input, one new value each
cycle, and the trim record below uses the same figure.

Trim residual
~~~~~~~~~~~~~

``model/trim.py`` runs the search of ``rtl/trim_sar.sv`` (code 32 at reset,
six trial bits, a majority of 7 on every bit) on fixed-seed draws of the
untrimmed offset and the comparator offset, with the DAC transfer taken code
by code from transistor simulations, and searches each part twice with fresh
decision noise. ``make trim-record`` makes its inputs in
``model/records.toml`` and writes ``build/model/trim_record.txt``.

================================================  ===========================================
Input                                             Source
================================================  ===========================================
DAC transfer, 64 codes, 10 mismatch samples       ``dac_linearity`` (tt), LSB 1.864 mV mean
untrimmed offset, σ 10.61 mV                      the 15 cal runs of a ``signoff run``
comparator offset, σ 0.853 mV                     ``comparator_offset``, 20 tt mismatch samples
comparator noise, 147.5 µV                        ``comparator_noise`` (tt)
filter kT/C, 91.0 µV                              both 1 pF capacitors at 27 C
================================================  ===========================================

============================================  ===============  ===============
Figure (10,000 parts)                         Decision noise   Noise doubled
============================================  ===============  ===============
trimmed offset, mean                          0.93 mV          0.93 mV
trimmed offset, σ                             1.02 mV          1.03 mV
trimmed offset, 99th percentile of magnitude  3.26 mV          3.27 mV
trimmed offset, largest magnitude             4.72 mV          4.72 mV
parts over 8 mV                               0                0
parts whose two resets give different codes   4.85%            10.0%
============================================  ===============  ===============

The record above is ``make trim-record CAL_RUN=...`` with the cal runs of the
clean-clone CI run of commit 26f3dba, whose fifteen untrimmed offsets the CI run of
commit 8f0373e repeated exactly (later runs draw other samples, since the DC DAC's
and the hold's devices were added). The decision noise (173 µV) leaves out
the TIA's own noise low-passed by the filter, so the record is also run with
it doubled. The trimmed offset centres on half an LSB, because the search
keeps the highest code whose decision still reads OUTP above OUTN. Two resets
that disagree differ by one code, and the offset stays within the budget,
but the majority of 7 does not make every reset return the same code: a part
whose residual at a decided bit lies within about the decision noise of zero
can land on either side.

DAC linearity
~~~~~~~~~~~~~

``tb/blocks/trim_dac_linearity.sp`` sweeps all 64 codes through the kit
buffers into the post-amplifier on transistors and fits a line.
``signoff sim model/records.toml dac_linearity --corner tt`` gives an LSB of
1.859 mV, a range of 117.1 mV, and DNL and INL under 0.003 LSB without
mismatch. Over ten mismatch samples (``make dac-linearity``) the LSB is 1.834
to 1.906 mV, the range 115.5 to 120.3 mV, the largest DNL 0.31 LSB and the
largest INL 0.19 LSB.

Loss-of-signal detector
-----------------------

The detector (``los_detector`` in ``spice/los_detector.spice``) hangs on
OUTP and OUTN beside the limiting amplifier and raises LOS on VDDD when the
light carries no signal. It runs from VCC_LA and has its own input stage, so
it never loads the limiting amplifier's inner nodes.

The input stage is an npn13G2 pair with emitter degeneration, npn13G2
cascodes on ``vcas`` (110 mV under VCC_LA) and 1.2 kΩ loads, for a gain of
about 4. Its output is AC-coupled at 3 MHz (52 kΩ of rppd and 1 pF of
cap_cmim per side) into the rectifier pair, so the input pair's offset never
reaches the rectifier. The rectifier pair is 16 Nx = 1 instances a side, with
cascodes on ``vcas2`` (0.45 V under VCC_LA), 2 kΩ loads and two followers
whose joined emitters carry the full-wave rectified signal. A 20 kΩ and 2 pF
low-pass (40 ns) takes its mean.

The reference is a replica of the rectifier stage and its followers whose
inputs sit at a fixed differential voltage from a divider on VCC_LA. The
replica's gain and its followers' levels follow the rectifier's over
temperature and process, so the threshold is set by the divider's resistor
ratio and VCC_LA. A comparator (an sg13_hv_nmos pair with a pmos mirror)
compares the mean with the replica. Its decision picks the divider taps
through four pmos switches: while LOS is asserted the replica sees the
deassert amplitude (about 11.7 mV at tt), and while it is deasserted the assert
amplitude (about 8.9 mV), which gives the hysteresis. An inverter on VDDD drives
LOS, high when no signal is present.

=======  =========  ================================================================
Port     Direction  Use
=======  =========  ================================================================
inp      input      OUTP of the post-amplifier
inn      input      OUTN of the post-amplifier
los      output     loss of signal on VDDD, high when no signal is present
vcc_la   supply     2.375 V to 2.625 V, the limiting amplifier's supply
vddd     supply     logic supply, 1.08 V to 1.32 V
gnd      supply     ground and substrate
ib_los   input      20 µA bias current for the comparator tail, drawn from VCC_LA by the bench
=======  =========  ================================================================

The input stage is not replicated. Its gain is set mostly by the ratio of its
load to its degeneration, with re about 40% of the emitter resistance, so it
moves by a few percent over temperature. The stage tails, the follower sinks
and the cascode bleeds are rppd resistors. Each npn13G2 stays under 1.5 V of
Vce. The input device's Vce is ``vcas`` minus the input level, so a cascode
base that follows VCC_LA keeps it under 1.5 V at the bottom of the
post-amplifier's output window, and the input pair saturates mildly near the
top of the window.

LOS block bench
~~~~~~~~~~~~~~~

``signoff sim signoff/frontend.toml los_detector --corner CORNER`` runs the
command ``tb/los_detector_run.py``. It first runs ``tb/blocks/los_frontend.sp``
on the real front end (TIA core, post-amplifier and the bench photodiode) for
the transimpedance from IN to OUTP − OUTN at 10 MHz and the dark output
common mode. It then runs ``tb/blocks/los_detector.sp``, in which OUTP − OUTN
is that transimpedance times a 1.25 Gb/s PRBS-7 photocurrent, fed through
150 Ω a side with the limiting amplifier's share of the load (80 fF a side
and 6.67 kΩ), plus a seeded trrandom of 0.75 mV rms. The schedule
(``tb/los_schedule.inc``) starts from no light and ramps to 100 µA
peak-to-peak in 20 ns, holds it until 400 ns, runs dark for 500 ns and 5 µA
for 300 ns, then steps of 0.9 dB held for 150 ns, from 2.29 µA down to 1 µA
and back up to 2.82 µA (4.05 µs in all). The operating point is therefore
found with the inputs at balance, and a ``.nodeset`` places the input stage
near its bias point. Before the transient, an .ac at 100 MHz drives the
inputs differentially through the same source and takes the current into
each input.

===============  ====================================================================
Figure           Meaning
===============  ====================================================================
assert_ua        the first step going down with LOS asserted
deassert_ua      the first step going up with LOS deasserted
hysteresis_db    20 log of deassert_ua over assert_ua
time_us          the longer of the assert time after the 100 µA light goes dark and
                 the deassert time after 5 µA comes on, each to the last sample in
                 the old state
power_mw         VCC_LA power in the dark, the bias current included
vce_max_v        the largest npn13G2 Vce over the transient
input_ff         input capacitance a side at 100 MHz, differential drive
input_kohm       resistance between the inputs at 100 MHz
===============  ====================================================================

The levels are resolved to one step (0.9 dB). The true assert level lies
between assert_ua and the step above it, and the true deassert level between
deassert_ua and the step below it, so both level figures are bounds on the
side of their limits, and hysteresis_db can read up to 1.8 dB above the true
hysteresis. It is always a whole number of steps, and the step is chosen so
that no whole number of steps equals 3 or 6 dB. A level found at the first step of its sweep, or a transition that
does not happen, fails the run.
