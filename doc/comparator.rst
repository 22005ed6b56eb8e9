Strobed comparator
==================

The comparator follows Fig. 2 of A Custom Integrated Circuit Comparator for High-Performance Sampling
Applications. A low-gain preamplifier feeds a master latch on the same load nodes, and one tail current is
steered from the preamplifier to the latch by the strobe. EN switches the bias and the tail on a lead time before
the strobe and off again once the slave latch holds the decision, which is the enabling technique of section
II.A of that paper. A StrongARM slave latch and a NAND latch hold OUTP and OUTN until the next strobe, so the
analog stages draw no current between decisions.

Every device is a sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 or res_high_po unit. The
schematic is xschem/comparator.sch, netlisted into cells/comparator.spice.

Ports
-----

========  =========  ==============================================================
Port      Direction  Description
========  =========  ==============================================================
VDD       supply     3.3 V
VSS       supply     ground and substrate
INP       input      signal input
INN       input      reference input, driven by the DAC
EN        input      3.3 V CMOS, high powers the bias, the tail and the cascodes
STROBE    input      3.3 V CMOS, the rising edge samples the input
OUTP      output     high when INP is above INN, held until the next strobe
OUTN      output     complement of OUTP
========  =========  ==============================================================

Circuit
-------

Every matched part is an instance of a primitive from the library, at the size that ``src/pretrack/sizes.py``
gives. The CMOS cells are the comparator's own, each with its own schematic.

==============  =========================  ======================================================================
Instance        Cell                       Job
==============  =========================  ======================================================================
xbias           resistor_array_bias        10 res_high_po_0p35 units of L 20 um in series from VDD to RD,
                                           reference current into the mirror diode while EN is high
xmirror         current_mirror_tail        W 1 um, L 0.5 um, 2 reference and 8 output fingers (1:4), sources on
                                           MS, tail current
xsteer          diff_pair_steer            W 2 um, L 0.5 um, 2 fingers a side, STB to the common source (CS) and
                                           STP to the latch source (LS)
xinput          diff_pair_input            W 16 um, L 1 um, 4 fingers a side (64 um2 a side), INP and INN
xcascode        cascode_pair               W 2 um, L 0.5 um, 2 fingers a side, gates on ENI
xload           resistor_array_load        6 res_high_po_0p69 units of L 5.4 um a side, turned
xlatch          latch_pair                 W 2 um, L 0.5 um, 4 fingers a side, on the master nodes MP and MN
xcs             cs_cap                     MC1 to MC4, pfet_g5v0d10v5 of W 5 um, L 5 um, gate on CS, source,
                                           drain and n-well on VSS (accumulation capacitor, about 0.3 pF)
xenable         enable                     EN buffer, ENI driver of the cascode gates (weak PMOS and a source
                                           follower on EN), bias switch from RD to the mirror gate BG and power
                                           gate from MS to VSS, both on EN
xequalisers     equalisers                 transmission gate across the pair's drains X1 and X2, PMOS across the
                                           master nodes, both on while EN is low
xstrobe         strobe_buffer              STP and STB for the steering pair (STB rises through a weak PMOS over
                                           more than 2 ns), and the slave clock CLKS after two inverters at
                                           L 2 um from the first stage
xslave          slave_latch                NMOS-input StrongARM latch on MP and MN, precharged high
xsr             sr_latch                   NAND latch that holds OUTP and OUTN
==============  =========================  ======================================================================

The enable cell holds its devices as follows.

======  ===================  ==========  ========================================================
Device  Drain, gate, source  W / L (um)  Job
======  ===================  ==========  ========================================================
MP1     ENB, EN, VDD         1 / 0.5     EN buffer
MN1     ENB, EN, VSS         0.5 / 0.5   EN buffer
MP2     ENI, ENB, VDD        0.42 / 2    weak pull-up of the cascode gates to VDD
MN2     ENI, ENB, VSS        0.5 / 0.5   cascode gates to VSS while EN is low
MN4     VDD, EN, ENI         0.42 / 0.5  follower that lifts ENI to a threshold below VDD at once
MN3     RD, EN, BG           1 / 0.5     bias switch
MN5     MS, EN, VSS          8 / 0.5     power gate of the mirror sources
======  ===================  ==========  ========================================================

While EN is low the power gate and the bias switch are open, so no current flows in the bias, the tail or the
preamplifier, and the mirror gate BG keeps its level on its own capacitance. When EN rises the tail current
starts at once, without the slew of the mirror gate from VSS, and RD (which sits at VDD while EN is low) tops BG
up through the bias switch. The cascode gates sit at VSS while EN is low, so the input pair can only charge its
own drains onto the common source. The idle supply current is 0.17 nA at tt_27 with INP at 0, 1.65 or 3.3 V
(tests/test_comparator_netlist.py), and the idle benches below give it at every corner. The capacitor on CS is
a PMOS in accumulation, with its gate on CS and its n-well on VSS. Its gate leakage pulls the floating common
source towards VSS after a long idle, where a PMOS with its well on VDD pulled it to about 2 V in the operating
point of EN low (pre-layout netlist, ss_m40) and delayed the first decision.

Timing
------

A decision cycle runs as follows, with the times of ``TIMING`` in ``src/pretrack/sizes.py``. The delays in the
notes span the nine corners of the timing study below, on the schematic and on the extracted layout.

============  =======================  =================================================================
Event         Time                     Note
============  =======================  =================================================================
EN rises      strobe minus 9 ns        the lead, for the common-source slew and the preamplifier
STROBE rises  0                        tail handed to the latch; CLKS follows 1.09 to 2.06 ns later on
                                       the schematic and 2.09 to 3.99 ns later on the extracted layout
EN falls      strobe plus 3.5 ns       the hold; on the extracted layout the slave latch resolves after
                                       EN falls at tt_125, ss_27 and ss_125, and OUTP crosses after EN
                                       falls at six corners, so read OUTP before the next EN rises, not
                                       when EN falls
STROBE falls  1 ns after EN            STB rises over 2.45 to 4.92 ns (10 to 90 %) on the schematic and
                                       over 5.59 to 10.59 ns on the extracted layout
next EN       5 ns after STROBE falls  idle time for STB and the equalisers; on the extracted layout STB
                                       is still rising when the next EN rises, at 45.5 to 78.1 % of the
                                       supply (86.2 to 98.9 % on the schematic)
============  =======================  =================================================================

One decision cycle therefore lasts 18.5 ns. At 10 MHz, STROBE stays high for half the period, and EN still falls
3.5 ns after the strobe.

The figures come from a timing study outside CI (2026-12-25): ``signoff sim`` of a scratch deck at the nine
corners, on the extracted layout of commit 0f78ec4 and with ``--schematic`` on cells/comparator.spice. The deck
runs the cycle above at 3.3 V. EN and STROBE come from 3.3 V CMOS inverters (pfet_g5v0d10v5 W 4 um and
nfet_g5v0d10v5 W 2 um, L 0.5 um) driven with 0.1 ns edges, OUTP and OUTN each drive 20 fF, and each input comes
through 500 ohm from 1.65 V +- 0.5 mV, so that INP - INN is +-1 mV and the decision flips in every cycle. It runs
a warm-up cycle and four counted ones with reltol 1e-4 and a 10 ps step. Times run from the STROBE pin at half
the supply: CLKS to half the supply, the slave latch to the first of SB and RB falling through half the supply,
and OUTP to OUTP - OUTN crossing zero. Each figure is the latest of the four cycles, and STB at the next EN the
least. EN fell 3.53 to 3.56 ns after the strobe at the pins.

======  ===========  ===========  ===========  ==============  ===========
Corner  CLKS (ns)    Slave (ns)   OUTP (ns)    STB 10 to 90 %  STB at next
                                               (ns)            EN (%)
======  ===========  ===========  ===========  ==============  ===========
ff_m40  1.09, 2.09   1.19, 2.31   1.64, 2.96   2.45, 5.59      98.9, 78.1
ff_27   1.32, 2.51   1.43, 2.78   1.94, 3.52   3.04, 6.95      96.8, 66.9
ff_125  1.61, 3.07   1.75, 3.41   2.33, 4.28   3.79, 8.65      92.7, 58.0
tt_m40  1.24, 2.38   1.34, 2.63   1.84, 3.36   2.69, 6.16      98.2, 71.9
tt_27   1.49, 2.85   1.62, 3.16   2.18, 3.98   3.34, 7.68      95.1, 60.8
tt_125  1.81, 3.48   1.97, 3.87   2.62, 4.84   4.15, 9.52      89.9, 52.4
ss_m40  1.42, 2.74   1.54, 3.03   2.10, 3.84   2.98, 6.85      97.0, 64.7
ss_27   1.71, 3.28   1.85, 3.63   2.49, 4.56   3.71, 8.56      92.7, 55.8
ss_125  2.06, 3.99   2.25, 4.45   2.98, 5.54   4.92, 10.59     86.2, 45.5
======  ===========  ===========  ===========  ==============  ===========

Each cell holds the schematic's figure, then the extracted layout's. On the schematic, OUTP - OUTN held the new
decision by more than half the supply when EN fell, at every corner and in every cycle. On the extracted layout
it did so at ff_m40 in the four cycles and at tt_m40 in two (1.50 V into the new decision in the other two). At
ff_27 the outputs were still crossing (OUTP - OUTN within 0.44 V of zero), and at the other six corners the read
at EN falling saw the previous decision by more than half the supply. Every read at the next EN rise held the
right decision, at every corner on both netlists. The extracted strobe buffer's nets carry the wiring of the
wiring table below: SB1, D1, D2 and CLKS over their budgets, and STB, which rises through a weak PMOS, within
its budget. On the pre-layout netlist, transients of the offset deck (2026-12-25) gave OUTP 2.62 ns after
the strobe at tt_27 and 3.63 ns at ss_125, after EN falls (see Results on the pre-layout netlist).

The slave clock cannot move earlier on the schematic to win time back. With the two delay inverters at L 1.5 um
instead of 2 um, CLKS came 1.02 ns after the strobe at tt_27 and the regeneration bench read tau as 9999 ps at
five corners (``signoff run`` of 2026-12-25 on commit 24f8f30), because the slave latch then samples the master
before it has resolved the bench's 10 uV inputs.

Sizing
------

``python3 -m pretrack.sizing`` runs ngspice operating points and small-signal probes of every kind of device
at the nine corners of the specification and prints the hand figures next to the specification's limits.
The corners and their model cards come from ``signoff/comparator.limits.toml`` and the combined sky130 model
library, with the passive corner swapped in. The equations are:

- Preamplifier gain gm_in R_load, with gm_in of the four input fingers at half the tail current.
- tau = C_node / (gm_latch - 1/R_load), with C_node from the latch pair (its gate-drain capacitances counted
  twice in differential mode), the cascode drains, the slave input, the master equaliser and the load string.
- The lead is the longest of three paths, plus four preamplifier constants R_load C_node. The tail starts with
  EN, because the mirror gate kept its level, so the paths run side by side. The first is the recovery of the
  mirror gate from the bump and dip of the switches, five constants C_gate / g_gate of the gate node with the
  bias switch closed. The second is the common-source slew C_source dVs / I_tail. dVs is the charge that the
  INP half of the pair lifts onto the common source through its gate capacitance while INP sits at 2.5 V and EN
  is low, plus the charge that it draws from its drain node, shared over the common source, the tail node and
  the drains. The third is the ENI driver taking the cascode gates to the level where the cascodes conduct,
  integrated over the summed current curve of the weak PMOS and the follower on EN.
- The kick into 500 ohm at each of the four edges, with Cgs read as the gate current of an input finger whose
  source is driven. STROBE rising takes the faster of two common-source slopes through Cgs. One is the pair's
  own, min(I_tail / C_source, Vov / T_handover). The other is the latch source charge that STP dumps onto the
  tail and C_source while STB is still high, over the 10 to 90 % rise time of STP. EN rising takes the larger of
  the common-source slew through Cgs and the drain swing through Cgd over the ENI rise time, because the two
  pull the gate opposite ways at the same time. STROBE falling is the charge of the tail node shared with
  C_source while STB climbs 0.3 V past the point where the track device turns on, through Cgs of the pair at
  the edge of conduction. EN falling is the drain drop that the gate-source overlap of the cascodes, which
  are off, couples in as MN2 pulls ENI across the supply. Its time is the fall of ENI at its mean slope from
  90 to 10 %, integrated over the current curve of MN2 with ENB high.
- The offset sigma: the input pair, plus the load and the latch terms added linearly, scaled by area from the
  40-sample figures of the primitive library (signoff run signoff/primitives.toml of 2026-12-23: pair
  1.25 mV at 64 um2, latch 7.68 mV, resistor ratio 0.65 %).
- The energy: the bias and tail currents over the EN window (lead and hold), the common-source step, the
  recharge of RD, and the gate area of the CMOS cells switched once at VDD squared.
- The input-referred noise: the input pair (gamma 2/3) and the loads over the noise bandwidth
  1/(4 R_load C_node) of the master nodes, and the latch pair and loads gathered by the regeneration,
  S_i / (4 C_node (gm_latch - 1/R_load)), over the squared gain. The cascodes are left out.

The table below is the output of ``python3 -m pretrack.sizing`` on 2026-12-25 at commit 6700fc5.

==========================  =====  ======  ======  ======  =====  ======  ======  =====  ======  ========
Figure                      tt_27  tt_m40  tt_125  ss_m40  ss_27  ss_125  ff_m40  ff_27  ff_125  Limit
==========================  =====  ======  ======  ======  =====  ======  ======  =====  ======  ========
tail current (uA)           35.5   34.7    35.9    30.2    31.0   31.4    40.9    41.8   42.0
load resistance (kohm)      18.4   18.0    19.4    20.1    20.6   21.7    15.6    16.0   16.8
preamplifier gain           6.12   7.39    4.98    7.31    6.06   4.94    7.43    6.14   4.99
latch gm R                  4.79   5.81    3.89    5.79    4.78   3.89    5.78    4.75   3.84
master node (fF)            26.0   26.1    26.0    26.0    25.9   25.8    26.3    26.3   26.2
tau (ps)                    126    97.4    174     109     141    193     85.9    112    155     max 300
mirror gate recovery (ns)   0.87   0.72    1.11    0.81    0.98   1.25    0.63    0.77   0.97
cascode gate rise (ns)      2.88   2.58    3.19    2.94    3.27   3.62    2.28    2.55   2.82
common-source step (V)      0.382  0.385   0.387   0.378   0.375  0.376   0.392   0.389  0.402
common-source slew (ns)     6.36   6.63    6.15    7.44    7.11   6.84    5.76    5.54   5.40
preamplifier constant (ns)  0.479  0.469   0.503   0.522   0.533  0.559   0.411   0.420  0.442
lead (ns)                   8.28   8.51    8.16    9.53    9.25   9.08    7.40    7.22   7.16
10 uV to 0.4 V (ns)         1.11   0.84    1.57    0.94    1.24   1.74    0.74    0.99   1.40
offset sigma (mV)           2.12   1.88    2.48    1.88    2.13   2.49    1.88    2.13   2.49    max 3
energy (pJ)                 2.93   2.90    2.88    2.65    2.67   2.64    3.25    3.27   3.20    max 5
kick, STROBE rising (mV)    5.76   6.64    5.16    5.87    5.07   4.44    7.52    6.56   6.04    max 10
kick, STROBE falling (mV)   4.30   5.27    3.55    4.55    3.71   3.03    6.06    4.95   4.14    max 10
kick, EN rising (mV)        4.69   5.31    4.13    4.36    3.86   3.41    6.44    5.67   5.00    max 10
kick, EN falling (mV)       5.59   6.51    4.42    5.67    4.86   3.83    7.39    6.36   5.06    max 10
noise (uV)                  229    177     308     179     232    311     176     228    307     max 500
==========================  =====  ======  ======  ======  =====  ======  ======  =====  ======  ========

The hand lead is longest at ss_m40, 9.53 ns, and rounds up to 10 ns, where the product lead is 9 ns. This is a
listed miss (tests/test_sizing.py, test_product_lead_covers_the_hand_lead, marked as an expected failure). The
simulation holds the 9 ns lead at that corner: the transient of test_hand_lead_against_an_en_transient settles
the master difference to 0.994 of its long-lead value, and the schematic's settled row reads 0.99 or more at
every corner. The hand slew reads long because C_source counts the whole gate capacitance of both halves of the
pair, where the slope of the transient at tt_27 implies 470 to 510 fF against the 592 fF of the equation.

How the hand figures compare with simulation at one point each (``make test``, 2026-12-25):

==============================  =========  =================================================  =========================
Figure                          Hand       Simulation                                         Test
==============================  =========  =================================================  =========================
common-source step, tt_27       382 mV     360 mV (memory-case transient, 4 times the lead)   test_comparator_sim.py
common-source slew, tt_27       6.36 ns    3.73 ns to within 10 % of the step                 test_comparator_sim.py
mirror gate recovery, tt_27     0.87 ns    1.22 ns to within e^-5 of the first deviation      test_comparator_sim.py
lead, tt_27                     8.28 ns    7.75 ns (master difference and load within e^-4)   test_comparator_sim.py
cascode gate rise, tt_27        2.88 ns    2.03 ns (EN transient)                             test_comparator_sim.py
energy, tt_27                   2.93 pJ    3.33 pJ (energy bench)                             test_comparator_sim.py
kick, EN rising, tt_27          4.69 mV    4.09 mV (kickback bench)                           test_comparator_sim.py
==============================  =========  =================================================  =========================

The tests hold each ratio inside a band that a factor of 2 leaves: 0.75 to 1.25 for the step, 0.4 to 1.0 for
the slew, 0.75 to 2.0 for the gate recovery, 0.7 to 1.2 for the lead, 0.5 to 1.2 for the cascode rise and 0.75
to 1.5 for the energy. The tau, gain, R_load C_node and the other three kicks keep the comparisons of
tests/test_comparator_sim.py from the step before. The EN-rising kick used to add its two terms, which read
8.14 mV against 4.09 mV. Now that the tail starts with EN, the common source falls while the drains rise, and
the larger of the two is the bound.

Regeneration and settling benches
---------------------------------

Two benches share the post script ``python3 -m pretrack.regen``. The regen bench gives tau, the locked row,
from decision times, and the settling bench gives the project's rows tail settling and residue from repeated
decisions in one transient. They are kept apart so that a fault of tau (the shrunk latch pair) reruns the slope
transients alone. Both decks run with reltol 1e-5 and vntol 1e-9 and a 10 ps step limit.

The regen bench is written by ``xschem/regen_tb.py`` into xschem/regen_tb.sch, with the lead of ``TIMING``,
and netlisted into benches/regen.spice. Each of its transients holds one decision from the operating point
with EN low. EN rises at 2 ns, STROBE a lead later, and EN stays high for 8 ns after the strobe, which is
enough for a 600 ps latch at the lowest hand gain.

1. Decisions at the two ends of the search range, +-20 mV, which must decide opposite ways.
2. The trip point, bisected in 19 steps to 76 nV.
3. Decisions at 10 uV, 30 uV, 100 uV, 300 uV, 1 mV, 3 mV and 10 mV on both sides of the trip point. Each
   decision time runs from STROBE at 50 % to a 0.4 V difference on MP and MN.

The post script fits tau as the slope of decision time against ln(1/dVin) on each side and prints the larger.
A point that misses the window or decides the wrong way makes tau_ps 9999, and a run in which OUTP equals OUTN
prints no figure.

The settling bench is written by ``xschem/settling_tb.py`` into xschem/settling_tb.sch and netlisted into
benches/settling.spice. It runs nine cycles with the regen bench's window in one transient, 6 ns apart, and
reads the master difference and the load current 2 VDD - V(MP) - V(MN) at each strobe:

=====  ==============  ====================================================
Cycle  dVin            Use
=====  ==============  ====================================================
1      0               warm-up
2      0               reference master difference and load current
3      +10 mV          decision
4      0               residue after the positive decision
5      -10 mV          decision
6      0               residue after the negative decision
7      0, four leads   load current after a long lead
8      +1 mV           gain
9      -1 mV           gain
=====  ==============  ====================================================

The residue is the master difference of a zero cycle after a decision, less the reference, over the gain of
the two linear-input cycles (their difference over 2 mV). The tail settling compares the load current at the
reference strobe with its value after the long lead. Its post script is ``python3 -m pretrack.regen --bench
settling``, and a log without the records of the linear-input cycles fails with no figure.

The residue sits at the solver's floor on the schematic, so it is judged against its 0.1 uV bound and never
against earlier digits. Its resolution is vntol over the gain, 1.6e-4 uV at tt_27 and 1.9e-4 uV at ss_125, and
a figure below it means that no residue was seen. Such a figure looks to signoff like a missing unit prefix, so
the bench lists residue_uv in as_printed.

========  ==============  =================================================================
Bench     Figure          Meaning
========  ==============  =================================================================
regen     tau_ps          the larger of tau_pos_ps and tau_neg_ps
regen     gain            master difference at the strobe over dVin, fitted within 1 mV
regen     trip_uv         trip point
settling  tail_pct        load current at the strobe, % of its value after a long lead
settling  tail_error_pct  abs(100 - tail_pct), the project row tail_settling, at most 5
settling  residue_uv      the larger residue of the two signs over the gain, the project row residue, at most 0.1
settling  gain            master difference at the strobe of the linear-input cycles over dVin
========  ==============  =================================================================

The split was checked against the regen bench before it (commit bc01103) with ``signoff sim`` at two corners
on 2026-12-25. Tau and tail settling are the same to every printed digit, and so is the master difference of
each residue on the extracted netlist. The gain moves because the linear-input cycles follow a decision and a
6 ns idle, as the residue cycles do, while the slope transients start from the operating point. On the
extracted netlist that moves the residue with it.

=====================  ============  ============  ==============  ====================
Corner and netlist     Gain before   Gain after    Tail settling   Residue before, after
=====================  ============  ============  ==============  ====================
tt_27, schematic       6.323         6.332         0.0048 %        1.4e-7, 1.2e-7 uV
ss_125, schematic      5.316         5.195         0.53 %          1.12e-4, 1.15e-4 uV
tt_27, extracted       6.371         6.127         6.44 %          0.0874, 0.0909 uV
ss_125, extracted      5.148         5.189         25.1 %          3.57, 3.55 uV
=====================  ============  ============  ==============  ====================

tests/test_settling_bench.py runs both benches on the schematic at tt_27 and holds the gain within 1 %, the
tail settling within 1 % and the residue within its resolution of the bench before the split. It also runs the
settling bench without its linear-input cycles, which must fail.

Each run below is the median of three ``signoff sim`` runs with one ngspice thread, pinned to a core of its
own with two runs side by side, and counts the ngspice time of the run folder:

==================  =============  ===========  ==============  ====================
Corner and netlist  Before split   regen        settling        regen and settling
==================  =============  ===========  ==============  ====================
tt_27, schematic    42.4 s         32.4 s       11.2 s          43.6 s
ss_125, schematic   49.9 s         38.3 s       12.5 s          50.8 s
tt_27, extracted    58.9 s         43.5 s       15.9 s          59.4 s
ss_125, extracted   61.2 s         43.5 s       16.2 s          59.7 s
==================  =============  ===========  ==============  ====================

The two benches together cost what the one did, and a fault of tau now reruns 71 to 77 % of it.

Results of ``signoff run signoff/comparator.toml`` of 2026-12-25 on the schematic, at commit 21b529b,
with the regen bench before the split:

==============  =====  ======  ======  ======  =====  ======  ======  =====  ======  =======
Figure          tt_27  tt_m40  tt_125  ss_m40  ss_27  ss_125  ff_m40  ff_27  ff_125  Limit
==============  =====  ======  ======  ======  =====  ======  ======  =====  ======  =======
tau (ps)        109.3  80.8    160.0   90.9    122.7  175.7   71.3    96.3   143.6   max 300
tail (%)        0.005  0.009   0.19    0.024   0.11   0.53    0.001   0.007  0.034   max 5
residue (uV)    1e-7   6e-7    2e-6    8e-7    2e-7   1.1e-4  5e-7    1e-6   1e-7    max 0.1
==============  =====  ======  ======  ======  =====  ======  ======  =====  ======  =======

The regen bench also ran once outside CI at two crossings of the transistor and passive corners, with the
deck's model line replaced by the cards of ``pretrack.corners`` (2026-12-24, on the design of the step before,
with a 14 ns lead and the mirror gate pulled to VSS while EN is low; not run again on this design):

====================================  ========  =======  =========  =====
Crossing                              tau       tail     residue    gain
====================================  ========  =======  =========  =====
ss, -40 C, low resistance and cap     87.4 ps   0.007 %  2e-7 uV    7.02
ff, 125 C, high resistance and cap    179.4 ps  0.004 %  2.4e-4 uV  5.80
====================================  ========  =======  =========  =====

The specification has one supply, 3.3 V, so no low-supply crossing was run.

Offset and memory benches
-------------------------

Both benches are written by ``xschem/offset_tb.py`` and ``xschem/memory_tb.py`` (with the sheet code they share
in ``xschem/benchwriter.py``) and netlisted into benches/offset.spice and benches/memory.spice. INP sits at
1.65 V, and INN is searched by successive approximation inside one ngspice run. Nine halvings of the +-12.8 mV
span bring the trip point into a bracket 0.05 mV wide, and the bench prints the middle of that bracket. The whole
search is one transient of ten decision cycles in the product timing: a warm-up cycle at the low end of the span,
then one cycle for each of the nine halvings. The control script stops the transient (``stop when time > ...``)
once STROBE is low after each cycle, reads the decision from OUTP and OUTN at the time EN fell, alters INN for
the next decision while EN is low, and resumes. One decision can follow another in the same run because the
master nodes and the pair's drains are equalised while EN is low and the residue of a decision is under 0.1 uV
at the next strobe (project row residue). The benches run with reltol 1e-4 and a 100 ps step, which gave the
same offsets as reltol 1e-5 and 20 ps on two mismatch samples.

Both ends of the last bracket must have been decided, one each way. When every halving decides the same way, the
bracket still ends at an end of the span that no decision has confirmed, and the figure is left unprinted, so
the run fails. The search therefore reads offsets within +-12.75 mV, and an offset in the last 0.05 mV step at
either end of the span fails like one outside it. A decision with OUTP equal to OUTN also leaves the figure
unprinted.

The offset bench prints offset_mv, the value of INP - INN at which the decision flips. The specification rows
offset_sigma and offset_mean take the sigma and the mean of 40 fixed-seed mismatch samples at each corner.

In the memory bench, INP sits at the history level while EN is low for 20 ns before each decision, and it
returns to 1.65 V 1 ns before EN rises. Each search is again one transient of a warm-up cycle and nine
decisions. The bench prints offset_mv with a history of 2.5 V, offset_33_mv with
3.3 V (a printed case with no row), and settled. Settled is the master difference at the strobe for a 1 mV input
after the 2.5 V history, over the same difference with a static input and four times the lead. It tells a
preamplifier that has not settled from a nominal run that decides correctly on its own, because a nominal latch
has almost no offset. The project rows memory_offset (within 2 mV) and settled (0.95 or more) hold these at the
nine corners without mismatch.

Results of ``signoff run signoff/comparator.toml`` of 2026-12-25 on the schematic, at commit 21b529b,
with the regen bench before the split:

==================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ========
Figure              tt_27   tt_m40  tt_125  ss_m40  ss_27   ss_125  ff_m40  ff_27   ff_125  Limit
==================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ========
offset sigma (mV)   1.66    1.54    1.85    1.54    1.66    1.84    1.54    1.67    1.86    max 3
offset mean (mV)    -0.18   -0.20   -0.17   -0.19   -0.19   -0.18   -0.19   -0.19   -0.17   -2 to 2
memory, 2.5 V (mV)  0.025   0.025   0.025   0.025   0.025   0.025   0.025   0.025   0.025   -2 to 2
memory, 3.3 V (mV)  0.025   0.025   0.025   0.025   0.025   0.025   0.025   0.025   0.025   printed
settled             0.997   0.999   0.995   0.994   0.992   0.990   1.000   1.000   0.999   min 0.95
==================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ========

The memory offsets are 0.025 mV, the middle of the last 0.05 mV step above zero. The sigma sits under the hand
figure of the sizing module (2.12 mV at tt_27) and leaves 1.14 mV to the 3 mV limit for the layout.

One search in one transient
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Before 2026-12-24 each decision of these searches was a transient of its own with a warm-up cycle, so an offset
sample was 22 decision cycles. The one-transient searches were compared with the old decks (commit 7842949) on
the schematic, in ngspice runs of the same model cards, corners and seeds:

========================================  ==========================  ==========================
Case                                      Old decks                   One transient
========================================  ==========================  ==========================
offset, nominal, nine corners             -0.025 or +0.025 mV         the same at every corner
offset, seeds 1, 2, 3 at tt_27            +1.175, -0.275, +2.225 mV   the same
offset, seeds 1, 2, 3 at ss_125           +1.075, -0.275, +2.775 mV   the same
memory at ss_m40 (2.5 V, 3.3 V, settled)  +0.025, +0.025, 0.996246    -0.025, -0.025, 0.996246
memory at ff_125 (2.5 V, 3.3 V, settled)  +0.025, +0.025, 0.999699    the same
icmr at ss_m40 (low, high)                0.721875, 3.3 V             the same
icmr at ff_125 (low, high)                0.244921, 3.3 V             the same
========================================  ==========================  ==========================

The memory offset at ss_m40 moves by one step of the 0.05 mV resolution, from one side of zero to the other. In
the sign-off run on two cores of 2026-12-24 (commit 3f496ed's decks for offset and memory) the 40-sample sigma
and mean moved by at most 0.01 mV at every corner against the run before it with the old decks (sigma 2.13, 2.02, 2.29, 2.02, 2.13,
2.29, 2.03, 2.14 and 2.30 mV; mean 0.19, 0.17, 0.21, 0.17, 0.18, 0.21, 0.18, 0.19 and 0.21 mV), and the memory
offsets at ss_m40, ff_m40 and ff_27 moved by one step.

The search of commit bc01103 decided both ends of the span before the halvings, in twelve cycles. The ten-cycle
search was compared with it on the schematic, with ``signoff sim signoff/comparator.toml offset --corner
tt_27,ss_125,ff_m40 --samples 40 --schematic -j 2`` three times for each deck on two cores (``taskset -c 2,3``).
Every run gave the same figures as the other runs of its deck. The times are the ngspice time of the 40 runs at
each corner, taken from the run folders, median of three.

======  =============  ==================  ===============  ===============
Corner  Samples equal  Largest difference  Twelve cycles    Ten cycles
======  =============  ==================  ===============  ===============
tt_27   39 of 40       0.05 mV             104.0 s          86.2 s
ss_125  40 of 40       0                   94.0 s           85.7 s
ff_m40  39 of 40       0.05 mV             104.2 s          88.6 s
======  =============  ==================  ===============  ===============

In each of the two samples that moved, both decks tested the same inputs down to one grid point and decided that
point opposite ways (INN 3.6 mV above INP in sample 28 at tt_27, 1.1 mV below it in sample 11 at ff_m40), so
the two brackets share that point and the trip point sits on it within what the different history of the cycles
moves it. The whole ``signoff sim`` took 260 core-seconds against 302 (user and system time, median of three),
14 % less rather than the 17 % of the cycle count, because each run also reads the model cards. The times
spread by up to 10 % between repeats.

Decision cycles of a CI run
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The count below is taken from the benches as built. A decision cycle of the offset, memory and icmr benches is
one EN window with its idle time (24.1 ns, 39.1 ns in the memory bench); the regen bench counts its transients
of one cycle each, the settling bench the cycles of its one transient, and the noise bench its strobes.

====================================================  ======  ================  ==============
Run                                                   Runs    Cycles each       Cycles
====================================================  ======  ================  ==============
offset, 40 samples at nine corners                    360     10                3,600
regen (tau slope), nine corners                       9       35                315
settling (tail settling and residue), nine corners    9       9                 81
memory, nine corners                                  9       24                216
icmr, nine corners                                    9       52 at most        468 at most
noise, nine corners                                   9       about 105         about 945
energy and kickback, nine corners                     18      2 periods         36
half-width input fault, offset_mean on 360 samples    360     10                3,600
shrunk-latch fault, tau on nine corners               9       35                315
clean copy of the spec benches but noise              -       -                 about 4,700
====================================================  ======  ================  ==============

Without the faults a CI run simulates about 5,670 decision cycles (about 6,400 with the twelve-cycle offset
search, and about 10,300 before the one-transient searches). A toy fault with fails = "spec:offset_mean" (one
input device at half width in a scratch copy, ``signoff run --only faults`` of 2026-12-24) simulated the offset
bench at all nine corners with 40 samples each, 360 runs, and before it a clean copy of every spec bench but
noise at the nine corners (the folder faults/clean-spec, 405 runs). Whether a whole ``signoff run`` takes the
clean figures from its own spec run instead was not tried. With both faults and that clean copy the count is
about 14,300 cycles; with the clean figures reused it is about 9,580.

One offset sample of twelve cycles took 3.4 to 3.7 s at tt_27 with four runs side by side on this machine
(2026-12-24), of which about 0.3 s is reading the model cards, so a schematic decision cycle costs about 0.27 s
of one core. The tests read the kit's models from the section's files, as signoff does, instead of the .lib
line of the bench decks, because ngspice reads every section of a library named by .lib, which took about 7.5 s
a run against 0.34 s (tests/test_benches.py, test_device_current_is_the_same_with_the_lib_line, holds the two
to every printed digit).

Kickback, energy and common-mode benches
----------------------------------------

The kickback and energy benches run at a 10 MHz strobe: a warm-up period of 100 ns and the period that counts,
EN high for the lead and the hold, and STROBE high for 50 ns. Their writers are ``xschem/kickback_tb.py`` and
``xschem/energy_tb.py``.

In the kickback bench, each input is driven through 500 ohm from 1.65 V +- 0.5 mV. The deck records the largest
deviation of each input from its source in four windows (EN rising, STROBE rising, EN falling and STROBE
falling), and ``python3 -m pretrack.kickback`` prints kick_mv, the largest of them, with one figure per edge and
the edge and input that set kick_mv in its log.

The energy bench integrates the VDD current over the 100 ns period and prints energy_pj, with OUTP and OUTN
unloaded. Each fF on an output adds about 11 fJ to a flipping decision, the OUTP and OUTN sensitivity of the
wiring budget below: a load C on each output costs about C VDD^2 in each flip, 0.218 pJ for 20 fF (see Results
after extraction). Only VDD is counted. The charge that the EN and STROBE drivers supply to the pins in each
cycle is not counted.

The counted decision flips the outputs. INP sits 0.5 mV below INN for the warm-up decision and 0.5 mV above it
for the counted one, at a common mode of 1.65 V, and the step comes 20 ns before the counted EN rise, while EN
is low. The bench prints the difference of OUTP and OUTN at the start and at the end of the counted period as
decision_before_v and decision_after_v, and tests/test_energy_bench.py holds them to opposite signs. A
repeated decision costs less. The table below is from ``signoff sim signoff/comparator.toml energy --corner
tt_27,ff_125 -j 2`` on 2026-12-24, once on the bench and once on a scratch copy of it with INP held 0.5 mV
above INN throughout.

========================  ======  ======
Counted decision          tt_27   ff_125
========================  ======  ======
flips (pJ)                4.1833  4.8519
repeats (pJ)              4.0918  4.7571
difference (pJ)           0.0915  0.0948
========================  ======  ======

The common-mode bench uses the decision cycle of the offset bench and calls a common mode good when +10 mV and
-10 mV inputs are both decided the right way. It checks 1.65 V, then each rail, and bisects each edge in seven
halvings to 12.9 mV. It prints vcm_low_v and vcm_high_v, the outermost good levels. The whole bench is one
transient, in which each common-mode level takes a warm-up cycle at that level and then a decision of each sign.
The warm-up at each level stays because the common mode steps by up to 1.65 V while EN is low: with a single
warm-up for the whole bench, the bench read 0.528 V at tt_27, where plain transients that start at that level
decide both signs the wrong way (tests/test_icmr_bench.py, test_schematic_edges_against_direct_transients).

Results of ``signoff run signoff/comparator.toml`` of 2026-12-25 on the schematic, at commit 21b529b,
with the regen bench before the split:

================  =====  ======  ======  ======  =====  ======  ======  =====  ======  ==========
Figure            tt_27  tt_m40  tt_125  ss_m40  ss_27  ss_125  ff_m40  ff_27  ff_125  Limit
================  =====  ======  ======  ======  =====  ======  ======  =====  ======  ==========
kick (mV)         5.16   6.30    4.84    6.23    4.28   3.67    6.98    6.61   6.65    max 10
energy (pJ)       3.33   3.25    3.39    2.96    3.04   3.10    3.65    3.72   3.79    max 5
vcm_low_v (V)     0.59   0.72    0.40    0.77    0.63   0.44    0.68    0.55   0.34    max 0.5
vcm_high_v (V)    3.3    3.3     3.3     3.3     3.3    3.3     3.3     3.3    3.3     min 2.5
================  =====  ======  ======  ======  =====  ======  ======  =====  ======  ==========

The energy bench counts a flipping decision. The largest kick comes at EN falling at tt_27, tt_125, ss_125 and
the three ff corners, and at STROBE rising at tt_m40, ss_m40 and ss_27. Energy is held under the 3.8 pJ that the
schematic is allowed (section Energy and the enable window). The kick leaves 3 mV to the limit at ff_m40, the
margin that the plan aims for.

The common-mode range is wider than the 1.2 V that the plan expected at the low end, because without noise or
mismatch the latch still resolves master differences far below 1 mV. At 0.55 V and tt_27 a 10 mV input leaves
only 0.07 mV between MP and MN at the strobe, a preamplifier gain under 0.01. The gain is 1.5 at 0.8 V and 4 at
1.0 V (tt_27), so below about 0.8 V the offset, and not the decision, sets the range. The stretch row icmr_low stays unmet at 0.77 V (ss_m40).

Noise bench
-----------

ngspice has no device noise in a transient, so the noise bench adds noise sources of its own, sized at each
corner from a .noise analysis of the same cell. ``python3 -m pretrack.noise`` does the sizing and runs the bench.
Under ``signoff run`` it is the command of the bench noise, and with ``--corner tt_27`` it runs on its own into
build/noise/.

The preamplifier source is sized at the tracking point (EN high, STROBE low, both inputs at 1.65 V). The .noise
output is the master difference MP - MN from 415 kHz (one 100-strobe record) to 5 GHz, and the ac gain from INP
to the same output is taken over the same band. The source is a voltage in series with INP, with Gaussian
samples of amplitude A every T = 100 ps, linearly interpolated. Its output power is matched to the summed
.noise power P of the counted elements through the shape of the sample train:

.. math::

   2 A^2 T \int \mathrm{sinc}^4(f T) \, |H(f)|^2 \, df = P

The latch source is sized at the held latching point. STROBE is high, and MP and MN are tied through two 0 V
sources to one floating node, so that the hold sources carry the differential current alone. The mean density
of that current from 415 kHz to 5 GHz sets a current source across the master nodes with T = 20 ps, at the same
density at low frequency (2 A^2 T). In the bench it drives the nodes only while STP, the strobe of the latch side
of the steering pair, is high.

The kit gives a fully-on nfet_g5v0d10v5 a negative or nan thermal noise, so the steering pair, the enable cell
and the strobe buffer, which hold such switches, are left out of the sum. So is the slave latch, whose input
devices are fully on at the held point, and the SR latch. Their noise reaches the master nodes only as common
mode. At tt_27 the counted power splits as follows.

=================  ================  ====================
Group              Tracking point    Held latching point
=================  ================  ====================
input pair         74.0 %            0.0 %
cascodes           12.7 %            0.02 %
loads              13.2 %            17.5 %
latch pair         0.01 %            82.5 %
=================  ================  ====================

The sources are PWL waveforms of the kind that trnoise draws, written from a fixed seed by the command. trnoise
itself is not used, because in ngspice 45 it gave different samples in two runs of one deck with ``.option
seed=7``, and again with ``setseed 7``. trrandom does repeat, but it runs through the whole transient, and a
trial with it took 3.9 s a decision. The preamplifier source runs from 5 ns before each strobe to 1 ns after
it, and the latch source from the strobe to 2 ns after it. Both are zero in between. The sample grid is moved
3.7 ps off the 0.1 ns grid of the EN and STROBE edges, because breakpoints that fell together stopped that
trial with a timestep too small.

The decision variable is the master difference at a fixed delay after the strobe. Two noiseless runs at +50 uV
and -50 uV give the first delay at which the difference is 50 times the input, and the gain there. At tt_27 that
is 449 ps after the strobe. There the latch is still linear: in a probe of the same runs at 50 uV and 1 mV, the
1 mV input gave 0.994 of the small-signal gain at 450 ps.
The bench (``xschem/noise_tb.py``, netlisted into benches/noise.spice) then runs 101 decisions at zero input in
the product timing, and noise_uv is the sigma of the 100 counted samples over the gain. The command also prints
the source densities and amplitudes, the delay, the gain, the noiseless offset, the largest sample and the
share of decisions that agree in sign with their sample.

Results of ``signoff run signoff/comparator.toml`` of 2026-12-25 on the schematic, at commit 21b529b,
with the regen bench before the split:

==========================  =====  ======  ======  ======  =====  ======  ======  =====  ======  =======
Figure                      tt_27  tt_m40  tt_125  ss_m40  ss_27  ss_125  ff_m40  ff_27  ff_125  Limit
==========================  =====  ======  ======  ======  =====  ======  ======  =====  ======  =======
preamplifier (nV/rtHz)      11.2   8.86    14.7    9.42    11.9   15.7    8.28    10.4   13.7
latch (pA/rtHz)             1.75   1.68    1.83    1.58    1.65   1.73    1.81    1.88   1.95
sample delay (ps)           467    365     650     402     515    718     336     425    583
noise (uV)                  253.0  188.3   314.5   206.0   255.9  302.9   193.8   248.1   312.9  max 500
==========================  =====  ======  ======  ======  =====  ======  ======  =====  ======  =======

The row holds with 185 uV to spare at tt_125, but the 150 uV that the plan aims for is missed at every corner.
The smaller master node of the 0p69 loads (26 fF in the sizing table against 32 fF before) raises the
preamplifier's thermal floor at the master nodes, and the gain of 5 to 7.4 refers it to the input.

Each corner costs about 60 s of one core: 2 s of sizing, two noiseless runs of two decisions, and 101 decisions
with the sources at about 0.55 s each.

The sampled figure was compared with the sigma of the S-curve of the decisions against a DC input at tt_27,
the second simulation of this figure (tests/test_noise_bench.py, ``make test`` of 2026-12-24). Eight levels of
60 decisions each gave 255.1 uV against 229.2 uV from 200 sampled strobes. The test allows 30 %, since the two
estimates carry about 9 % and 5 % of sampling error. A planted input of 443 uV rms, held through each decision
with the device sources off, read back as 441.9 uV in the sampled method, and a planted 500 uV as 464.2 uV from
an S-curve of nine levels.

The static cases of tests/test_noise_sizing.py run a transient with the sized sources on the held points and
compare it with the .noise output over the same band. At tt_27 the master difference at the tracking point read
1579 uV against 1535 uV over 1 us, and the hold current at the latching point read 241.7 nA against 234.4 nA
over 200 ns (the .noise density over the noise bandwidth 1/(3T) of the sample train). A 10 kohm resistor into
100 fF, sized the same way, comes back 2.6 % above 4kTR, which is the correction for the sample shape.

The latch source is what finding 5 of the design review asks for. In a study run of 2026-12-24, three paired
runs of 100 strobes at tt_27 with and without it, on the same preamplifier samples, gave 224.8 uV and 211.8 uV
over the 300 strobes, so leaving the latch out reads the figure 5.8 % low. The review expected 11 to 15 %.

Only the schematic is judged, so all these rows stand in signoff/pending until the layout exists.

Idle benches
------------

Three benches check the comparator while EN is low and after it. Each is a plain deck in benches/ with an
ngspice control script, and ``python3 -m pretrack.idle`` runs it at its corners. For each corner the command
puts the model cards of ``pretrack.corners`` and cells/comparator.spice in place of the deck's ``.lib``, ``.param
vdd`` and ``.include`` lines, runs ngspice on one thread in build/idle/BENCH/CORNER and prints a table:

.. code-block:: sh

   python3 -m pretrack.idle current --jobs 2
   python3 -m pretrack.idle wake --corner tt_125
   python3 -m pretrack.idle startup --corner tt_27 --log build/idle/startup/tt_27/startup.log

``--log`` reads a log that is already there. The deck's ``.param lead=`` line must equal ``TIMING``, or the
command refuses the deck. It exits 1 when a log is missing, empty or garbled, when ngspice reports an error, a
failed measurement or an aborted run, and when a figure is past its limit.

=======  ======================  ================================  ================================================
Bench    Deck                    Corners                           Run
=======  ======================  ================================  ================================================
current  idle_current.spice      the nine of the specification     INN at 1.65 V, EN and STROBE low, INP at 0, 1.65
                                                                   and 3.3 V: an .op, then one decision of +1 mV
                                                                   and 10 us with EN low, INP moving to its level
                                                                   1 ns after EN falls
wake     idle_wake.spice         tt_125, ss_125, ff_125            one decision, 10 us with EN low, then eight
                                                                   decisions in the product timing, at +1 and -1 mV
startup  idle_startup.spice      ss_m40, ss_125, tt_27, ff_m40     twelve decisions in the product timing from the
                                                                   .op with EN low, at +0.5 and -0.5 mV
=======  ======================  ================================  ================================================

The held current is the mean VDD current over the last microsecond of the idle. The steady master difference
is the mean of the last three cycles at the strobe, and a log whose last three cycles spread by more than 1 %
is refused. The limits are in ``src/pretrack/idle.py``:

=======  ========================================================================================================
Bench    Limit
=======  ========================================================================================================
current  held and .op supply current below 10 nA at every level, the limit of tests/test_comparator_netlist.py
wake     the first decision after the idle is right, and its master difference is within 5 % of the steady one
startup  every decision is right, and the master difference is within 5 % of the steady one from the second
         cycle on, because the offset, memory and noise benches count from their second decision
=======  ========================================================================================================

The SR latch holds with SB and RB high, so a free .op can land on its metastable balance, where it draws
crowbar current. The bench prints OUTP - OUTN with the .op current, and an .op with the outputs less than half
the supply apart is marked in the table and is not held against the limit. The held current after a decision
covers the same level.

The transients run with reltol 1e-5 and a 100 ps step limit. With reltol 1e-4 and a 1 ns limit the start-up
bench decided the final design wrongly from cycle 6 at ss_m40 and ss_125 for both signs of the input, while the
master difference at each strobe was right: the latch regenerated the wrong way in the coarse solution. With
reltol 1e-5 and 100 ps every decision is right (2026-12-25, commit e9ff63f's netlist).

Results on the schematic
^^^^^^^^^^^^^^^^^^^^^^^^

Schematic of commit e7d33bd. The .op current does not change with INP, and the held current changes by at most
11 %, so the table gives the largest over the three levels.

===================  =====  ======  ======  ======  =====  ======  ======  =====  ======  ========
Figure               tt_27  tt_m40  tt_125  ss_m40  ss_27  ss_125  ff_m40  ff_27  ff_125  Limit
===================  =====  ======  ======  ======  =====  ======  ======  =====  ======  ========
.op current (nA)     0.173  0.146   4.18    0.145   0.155  2.32    0.147   0.230  8.17    max 10
held current (nA)    0.208  0.179   2.82    0.179   0.194  1.47    0.172   0.253  6.30    max 10
===================  =====  ======  ======  ======  =====  ======  ======  =====  ======  ========

At ff_27 with INP at 1.65 V the .op landed on the metastable balance of the SR latch (OUTP = OUTN = 1.35 V) and
drew 100.6 uA. The other two levels at ff_27 give 0.230 nA.

After 10 us with EN low the mirror gate has sagged by 0.35 to 0.40 V. It leaks through the diode fingers of the
mirror into MS, which the open power gate leaks to VSS (at tt_125 in the run of commit e7d33bd, BG 0.543 V and
MS 0.452 V at the end of the idle). The bias switch joins BG to RD as EN rises, so BG is back at its operating
level by the strobe and the first decision comes within 0.5 % of the steady master difference:

========  ======  ========  ==========  ===========  ======  ===========  =========
Corner    Input   Decision  Wake (mV)   Steady (mV)  Ratio   BG idle (V)  BG op (V)
========  ======  ========  ==========  ===========  ======  ===========  =========
tt_125    +1 mV   right     5.2685      5.2848       0.9969  0.550        0.911
tt_125    -1 mV   right     -5.2668     -5.2831      0.9969  0.550        0.911
ss_125    +1 mV   right     5.1770      5.2024       0.9951  0.625        0.964
ss_125    -1 mV   right     -5.1753     -5.2007      0.9951  0.625        0.964
ff_125    +1 mV   right     5.3056      5.3152       0.9982  0.464        0.863
ff_125    -1 mV   right     -5.3040     -5.3136      0.9982  0.464        0.863
========  ======  ========  ==========  ===========  ======  ===========  =========

The wake and start-up tables are from ``python3 -m pretrack.idle wake`` and ``startup`` of 2026-12-25 on the
netlist of commit e9ff63f, with reltol 1e-5 and a 100 ps step limit.

From power-up the master difference is within 5 % of its steady value from the first cycle at the four corners,
and every decision is right. The first cycle reads highest at ss_125:

========  ============  ==============  ==============  ===========
Corner    Settled from  First, +0.5 mV  First, -0.5 mV  Steady (mV)
========  ============  ==============  ==============  ===========
ss_m40    cycle 1       0.9988          0.9988          3.6708
ss_125    cycle 1       1.0220          1.0220          2.6010
tt_27     cycle 1       0.9985          0.9985          3.1667
ff_m40    cycle 1       0.9991          0.9991          3.7929
========  ============  ==============  ==============  ===========

The first columns are the master difference of the first cycle over the steady one, and the steady figure is at
+0.5 mV (the -0.5 mV figures differ by less than 0.03 %).

On two cores the current bench takes 55 s for the nine corners. The wake bench took 76 s for its three corners
on three cores, and the start-up bench 5 s for its four on four.
tests/test_idle.py runs the three benches once at one corner each, and the current bench with a planted leak of
320 Mohm and 1000 Mohm from VDD to VSS (tests/cases/idle_leak.spice), in 86 s on four workers.

Energy and the enable window
----------------------------

Energy is the tightest row, and the layout only adds to it. The schematic is held to 3.8 pJ at its worst corner
with the flipping decision, which leaves the layout 0.9 pJ for 10 fF on each switching net and 0.2 pJ for the
internal nets under the 5 pJ limit. The design aims for 3.5 pJ. Split by supply branch in the energy deck at
ff_125 (2026-12-25, commit 6700fc5, with a 0 V source in the VDD lead of each instance), one decision costs:

===================================  ========
Branch                               ff_125
===================================  ========
loads (tail and preamplifier)        2.16 pJ
bias resistor                        0.53 pJ
strobe buffer                        0.62 pJ
enable cell                          0.21 pJ
slave latch                          0.20 pJ
SR latch                             0.08 pJ
total                                3.79 pJ
===================================  ========

The EN window costs 0.19 pJ per ns of lead and 0.25 pJ per ns of hold at ff_125. Each attempt below was run
with ``signoff sim`` at the corners named, on 2026-12-24 and 2026-12-25, before the next was tried. From the
row of commit 7e12a62 on, each attempt is an edit of copies of that commit's schematic netlist and of its
pre-layout netlist, and the figures marked pre-layout are on the second. Energy is the energy bench at ff_125
on the schematic.

==========================================================  ==================================================
Attempt                                                     Result
==========================================================  ==================================================
step before (14 ns lead, 4 ns hold, ENI from a weak PMOS)   4.85 pJ (CI run of commit 8b32b5b)
NMOS follower on EN lifts ENI, ENI PMOS at L 2 um,          3.87 pJ, tail settling 1.1 % at ss_125
common-source capacitor halved, 9 ns lead, 4 ns hold
res_high_po_0p69 loads (less capacitance on MP and MN)      tau 173 ps at ss_125; pre-layout tau 287 ps and
                                                            tail settling 44 % at ss_125
3 ns hold with the three-inverter slave clock delay         memory bench void at ss_125, OUTP 3.14 ns after
                                                            the strobe
delay inverters at L 1 um                                   tau 9999 ps: CLKS 1.22 ns after the strobe, the
                                                            slave samples the master too early
two delay inverters from SB1 at L 2 um, 3 ns hold           3.55 pJ, every row held at nine corners (commit
                                                            7e12a62); pre-layout: tail settling 44 % and
                                                            settled 0.0002 to 0.11 at seven corners, no
                                                            offset figure at tt_125, ss_27 and ss_125
STB driven from STROBE, so it falls before STP rises        pre-layout kick 6.98 mV at ff_m40 (9.22 mV
                                                            before), tail settling 43 %; with the capacitor at
                                                            W 3.5 um the schematic kick reads 15.1 mV at
                                                            strobe rising, so it was dropped
capacitor at W 3.5 um and 2.5 um with that STB              pre-layout tail settling 34 % and 26 %, kick 8.4
                                                            and 9.7 mV at ff_m40
capacitor switched off CS while EN is low                   schematic kick 30.4 mV at EN rising
power gate in the mirror sources, BG pull-down removed,     pre-layout tail settling 0.9 % and settled 0.98 at
RTOP switch kept                                            ss_m40, but 10.8 mV kick at EN rising: RTOP's
                                                            charge lifts BG to 2 V while EN is low
bias resistor from VDD through an NMOS switch on EN         kick 9.3 mV; settled 0.001 at ss_m40, because the
                                                            common source starts at 2.0 V from the operating
                                                            point of EN low (gate leakage of the PMOS
                                                            capacitor to VDD)
capacitor in accumulation on an n-well at VSS               pre-layout settled 0.98 at ss_m40 and tt_m40, tail
                                                            2.1 % at tt_125, kick 9.5 mV at ff_m40, energy
                                                            4.61 pJ; a timestep too small at EN falling in the
                                                            regen bench at ss_125 and ss_27 with a W 4 um gate
power gate at W 8 um                                        the regen bench runs at every corner, tail 2.3 %
                                                            at ss_27, kick 9.5 mV, settled 0.945 at ss_125
3.5 ns hold, delay inverters at L 1.5 um                    3.75 pJ; pre-layout offset measured at tt_125,
                                                            ss_27 and ss_125, but the schematic's tau is
                                                            9999 ps at five corners
3.5 ns hold, delay inverters at L 2 um (this design)        3.79 pJ
==========================================================  ==================================================

The design holds the schematic's energy at 3.79 pJ at ff_125 (``signoff run`` of 2026-12-25 at commit
21b529b), 0.01 pJ under the 3.8 pJ bar and 0.29 pJ above the 3.5 pJ aim, which is missed. The 0.5 ns of hold
that it added over the 3 ns attempts costs about 0.13 pJ, and buys the decision of the pre-layout netlist before
EN falls at ss_27. The delay inverters at L 2 um cost 0.04 pJ more than at L 1.5 um.

Pre-layout netlist
------------------

The comparator is sized against a netlist that stands for the layout before the layout exists. ``make
prelayout`` extracts the seven primitives with ``signoff extract`` (Magic RC extraction, the parasitics of
signoff/primitives.toml), and ``python3 -m pretrack.prelayout`` writes build/prelayout/comparator.spice: the
schematic netlist cells/comparator.spice with each primitive's subcircuit replaced by its extracted one, and
the routing allowance below as capacitors named Croute_*. The file is generated and never committed. You run a
bench on it with

.. code-block:: sh

   make prelayout
   signoff sim signoff/comparator.toml regen --corner ss_125 -D netlist=build/prelayout

The variable ``netlist`` of signoff/comparator.toml names the folder of the comparator netlist, cells by
default.

============================================  ===========================  =================================
Nets                                          Allowance                    Source of the figure
============================================  ===========================  =================================
CLKS, ENB, STB, STP, SB, RB, BG, MS           10 fF each to VSS            wiring budget of a switching net
RD                                            2 fF to VSS                  the bias switch sits at the end
                                                                           of the bias resistor
ENI                                           1.5 fF to VSS                tail settling at ss_125
SB1, D1, D2 (strobe_buffer), T, P1, P2        2 fF each to VSS             wiring budget of an internal net
(slave_latch), N1, N2 (sr_latch)
OUTP, OUTN                                    5 fF each to VSS             wiring budget
MP, MN                                        4 fF each to VSS and 1 fF    route from the load through the
                                              from MP to MN                equalisers, cascode and latch
                                                                           pair to the slave latch on the
                                                                           core's axis
============================================  ===========================  =================================

RD sits at VDD while EN is low and shares its charge with the mirror gate when EN rises. With 10 fF on RD the
tail starts with a burst, and the pre-layout kick read 14.96 mV at ff_m40 at EN rising and the energy 5.10 pJ at
ff_125 (study run of 2026-12-25 at commit a9e0b27's netlist, with RD at 10 fF). At 2 fF they read 9.57 mV and
4.87 pJ.

Results on the pre-layout netlist
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table is from ``signoff run signoff/comparator.toml -D netlist=build/study/pl5 --only spec --out
build/study/run_pl5`` of 2026-12-25, a study run outside CI on a copy of build/prelayout at commit 4d5d301. The
energy bench counts a flipping decision, and the offset rows take 40 samples a corner. A dash means that the
bench printed no figure at that corner, for the reason given below the table. The last column is the worst
corner of the schematic in the sign-off run of 2026-12-25 at commit 21b529b.

==================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ========  =========
Figure              tt_27   tt_m40  tt_125  ss_m40  ss_27   ss_125  ff_m40  ff_27   ff_125  Limit     Schematic
==================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ========  =========
tau (ps)            181.7   -       266.9   -       -       -       120.9   162.4   -       max 300   175.7
tail (%)            1.50    -       2.44    -       -       -       0.09    0.52    -       max 5     0.53
residue (uV)        3e-4    -       0.0037  -       -       -       3e-4    8e-4    -       max 0.1   1.1e-4
offset sigma (mV)   2.05    1.94    2.62*   1.94    2.06    -       1.93    2.04    2.23    max 3     1.86
offset mean (mV)    -0.46   -0.40   -0.09*  -0.40   -0.45   -       -0.41   -0.47   -0.56   -2 to 2   -0.20
memory (mV)         -0.075  -0.075  -       -0.075  -0.075  -       -0.075  -0.125  -0.125  -2 to 2   0.025
settled             0.987   0.986   0.984   0.979   0.972   0.954   0.994   0.992   0.992   min 0.95  0.990
noise (uV)          182.9   150.8   -       145.9   189.1   238.8   145.8   185.8   237.7   max 500   314.5
energy (pJ)         4.36    4.28    4.46    3.98    4.06    4.15    4.69    4.78    4.87    max 5     3.79
kick (mV)           7.11    9.29    5.23    9.01    6.83    4.93    9.57    7.41    5.57    max 10    6.98
==================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ========  =========

\* from the 10 of 40 samples at tt_125 that decided; the other 30 printed no figure. Sign-off gives no offset
figure when a sample fails, so the offset rows are the sample sigma and mean of each corner's offset_mv lines
in build/study/run_pl5, read from its logs.

Energy, kickback and settled now hold at the nine corners, where the design of the step before missed tail
settling by 44 % and settled at seven corners. Two faults remain, and both are listed misses in signoff/pending.

- The regen bench stops on a timestep too small at EN falling (19.1 ns, the first EN fall, at most corners) at
  tt_m40, ss_m40, ss_27, ss_125 and ff_125, with its trouble node on a VSS node inside the extracted cascode
  pair. The same netlist with the capacitor's well back on VDD ran through the first 25 ns of the bench at six
  corners, and a power gate of W 2 um ran the whole bench at ss_125 and ff_125 (but tau read 310.4 ps at
  ss_125). Neither is the design: the well on VDD brings back the common source at 2 V after a long idle, and
  the small gate takes headroom from the tail. An NMOS capacitor of W 2 or 4 um and L 5 um on MS, which held
  the dip that the power gate injects into MS at EN falling to -0.09 to -0.12 V against -0.14 V without it,
  still stopped at ss_125 in one of the two. On the netlist with RD at 10 fF the first 25 ns of the bench ran
  through at ff_27 and ss_m40 and stopped at ff_125 and ss_125, while the whole bench stopped at all four, so
  the failure is sensitive to the solver's step history. It is left to the layout step,
  whose extracted netlist replaces these primitives.
- At ss_125 and tt_125 the decision comes after the read at EN falling. OUTP rose 3.63 ns after the strobe at
  ss_125 in a transient of the offset deck (2026-12-25), against a 3.5 ns hold. A slave clock from delay
  inverters at L 1.5 um brings OUTP to 2.83 ns there, but then samples the master too early on the schematic
  (tau 9999 ps at five corners), and a 4 ns hold costs 0.13 pJ that the schematic's 3.8 pJ does not have. The
  master's tau, 267 ps at tt_125 against 160 ps on the schematic, sets the time it needs before the slave
  clock. The offset, memory and noise rows therefore print no figure at these corners.

Wiring budget
^^^^^^^^^^^^^

The layout may add the capacitance below to each net, in place of the pre-layout allowance. The budget comes from
the sensitivities that ``python3 scripts/wiring_study.py`` measured on the pre-layout netlist (study run of
2026-12-25, 00:12 to 00:45, on commit e7d33bd's netlist, with RD at 10 fF and the delay inverters at L 1.5 um):
energy at ff_125, tau and tail settling at ss_125, kick at ff_m40 and the fine offset at tt_27, ss_125 and
ff_m40, one step a net. The regen base at ss_125 stopped on the timestep failure above, so the tau and tail
slopes there come from five extra runs at +2 fF, with tau fitted on the negative side only.

=======================================  ==========  ==========================================================
Net                                      Budget      Sensitivity that sets it
=======================================  ==========  ==========================================================
CLKS, ENB, STB, STP                      10 fF       energy 10.8 to 13.6 fJ/fF
SB, RB                                   10 fF       energy 18.2 fJ/fF (the net that falls)
OUTP, OUTN                               5 fF        energy 11.0 fJ/fF
RD                                       2 fF        energy 28.5 fJ/fF, and the kick at EN rising: 14.96 mV at
                                                     ff_m40 with 10 fF, 9.57 mV with 2 fF
BG                                       10 fF       energy 0.09 fJ/fF, tail +0.02 %/fF; more capacitance holds
                                                     the gate better while EN is low
MS                                       10 fF       energy 1.0 fJ/fF, tail +0.002 %/fF
ENI                                      1.5 fF      energy 10.2 fJ/fF, tail +1.2 %/fF at ss_125
MP, MN to VSS                            4 fF each   tau +2.6 ps/fF, tail +0.22 %/fF
MP to MN                                 1 fF        tau +4.5 ps/fF
MP against MN                            0.3 fF      offset -1.1 mV/fF at ss_125
STP to MP against STP to MN              0.015 fF    offset -10.9 mV/fF at ss_125
SB1, D1, D2, T, P1, P2, N1, N2           2 fF        energy 7.1 to 19.9 fJ/fF
ENB, STP or ENI to INP or INN            0.1 fF      kick +3.0, +3.6 and +4.1 mV/fF at ff_m40
=======================================  ==========  ==========================================================

The budgets equal the pre-layout allowance, so the pre-layout table above is the comparator with
every net at its budget: 4.87 pJ at ff_125 (0.13 pJ under 5 pJ) and 9.57 mV at ff_m40 (0.43 mV under 10 mV). The
kick leaves room for 0.1 fF in all from the switching nets to each input. The two offset terms add to 0.33 +
0.16 = 0.49 mV against the 0.5 mV that the extracted layout is allowed. The critical nets are RD, ENI, the
coupling of MP to MN and their differences, and every coupling to INP and INN. The slave clock delay also rests
on SB1, D1, D2 and CLKS: with their allowance and the extracted primitives CLKS moved from 2.06 ns to 2.93 ns
after the strobe at ss_125 (transients of the schematic and of the pre-layout netlist), so they are not to be
loaded past their budget. The study's slopes
are straight lines from one step a net, and no regen or kick case covers RD.

``make budget`` extracts the own cells and judges each of their nets against this table with
``python3 -m pretrack.budget``. A port is judged under the name of the comparator net that it is tied to (INP of
slave_latch is MP), and the capacitance from MP to MN is left out of their 4 fF because it has a budget of its
own. The figure of a port net covers only the cell's own share, so the wiring of the block must still fit in the
rest of that net's budget.

Systematic offset
^^^^^^^^^^^^^^^^^

The systematic offset of the layout is the nominal offset of the pre-layout netlist, without mismatch. The
offset bench resolves 0.05 mV, so a study bench, offset_fine, runs the same search in 16 halvings to 0.39 uV and
reads each decision 3.9 ns after EN falls, long after STROBE, so that a slow slave latch still counts (at
ss_125 a read 1.1 ns after EN fell caught outputs still switching). The input then moves 1.1 ns before EN
rises again. Its writer is ``xschem/offset_fine_tb.py``, and signoff/study/prelayout.toml adds it to the
comparator's configuration for ``signoff sim`` only:

.. code-block:: sh

   signoff sim signoff/study/prelayout.toml offset_fine --corner tt_27,ss_125,ff_m40 --samples 0 \
       -D netlist=build/prelayout

Runs of 2026-12-24 on the layouts of commit f83dd23:

=======================================  ==========  ==========  ==========
Netlist                                  tt_27       ss_125      ff_m40
=======================================  ==========  ==========  ==========
schematic (mV)                           -0.0002     0.0002      -0.0002
pre-layout (mV)                          -0.0525     -0.0588     -0.0518
pre-layout, load sides exchanged (mV)    0.0447      0.0584      0.0416
=======================================  ==========  ==========  ==========

The pre-layout netlist is within the 0.3 mV that this step aims for at the three corners, and within the 0.5 mV
that the extracted layout is allowed. The paired differences of the seven primitives are all zero (doc/
primitives.rst, section Paired differences), and the allowance is symmetric, but the turned load array carries
the 10 ohm difference of Magic's top and bottom head links between its two groups. With the load's two sides
exchanged in a copy of the netlist the offset changes sign, so the load gives -0.047 to -0.059 mV and the rest of
the netlist at most 0.005 mV. A first version of the study bench kept the twelve strobes of the offset bench for
its nineteen cycles, so its last decisions read a held output (tests/test_offset_fine_bench.py,
test_every_decision_has_its_strobe, now holds the count). Its figure of -0.0998 mV at all three corners is
void.

Own cell layouts
----------------

The CMOS cells of the comparator are drawn by one generator, ``CmosCell`` in src/pretrack/cmos.py, from the
device table of src/pretrack/sizes.py that their schematics are checked against. Each cell is an NMOS row inside
a closed p-tap ring below a PMOS row inside an n-well with a closed n-tap ring, and every finger is the kit's
nf=1 device (the PMOS drawn turned, with its gate contact below). Sources and drains run in met1 to li tracks on
the outer side of their row, or straight to the ring where they sit on the ring's net (VSS for NMOS, the
n-well's net for PMOS). Gates run in met1 to li tracks in the channel between the two rings, whose facing
sides carry tap and li but no met1, so that met1 crosses them. A net that both sides of the channel use meets
there through a met1 link in a gap of each row. Neighbouring fingers on one gate net are joined in poly at their
gate heads, and one of them (both middle ones in a mirrored cell) takes the stub. The channel tracks are packed
by a left-edge search under the rule that a net coming from the PMOS side lies above one coming from the NMOS
side in the same column, and a plan whose rule has no order is refused. The cells keep to li and met1, so that the block can run met2
over them, and each port is labelled on the met1 pad of one of its contacts.

Fingers stand 0.6 um apart, and 1.1 um where their widths differ or one is narrower than 0.6 um, because
such neighbours leave notches in the thick-oxide marker that fail its 0.7 um spacing (hvi.2a). A device wider
than it should stand in a row is drawn as fingers whose parallel sum is its width (MN5 of enable as 4 of W 2
um), and LVS merges them.

The plan of each cell is in src/pretrack/own.py: the order of each row from left to right, the devices drawn
with their drain on the left, the split fingers and, for a mirrored cell, the pair of nets that changes sides
at the axis. You draw the cells with the primitives:

.. code-block:: sh

   make layout            # build/gds/CELL.gds of every primitive and own cell
   make layoutcheck       # rings, devices inside them, PMOS inside the n-well
   make pairs             # paired differences, the slave latch among them
   make budget            # wiring of each own cell against the wiring budget

Every own cell is a cell of signoff/comparator.toml, checked for DRC in Magic's full rules and the KLayout
deck, for LVS against its xschem netlist with pins and sizes, and extracted with C parasitics. The figures
below are from ``signoff run signoff/comparator.toml --only drc,lvs,pex`` on the cells of commit
e7eaacc, 2026-12-25.

=============  ==========================  ========================  ===========  =====  =====  =====
Cell           NMOS row, left to right     PMOS row, left to right   Area (um2)   DRC    LVS    PEX
=============  ==========================  ========================  ===========  =====  =====  =====
enable         MN1 MN2 MN4 MN3 MN5 (4)     MP1 MP2                   253.68       clean  clean  done
equalisers     MN1                         MP1 MP2                   84.26        clean  clean  done
strobe_buffer  MN3 MN2 MN1 MN4 MN5 MN7     MP3 MP2 MP1 MP4 MP5 MP7   302.69       clean  clean  done
slave_latch    MN4 MN2 MN1 (2) MN3 MN5     MP1 MP3 MP5 MP6 MP4 MP2   216.69       clean  clean  done
sr_latch       MN2 MN1 MN3 MN4             MP2 MP1 MP3 MP4           126.15       clean  clean  done
cs_cap         (none)                      MC1 MC2 MC3 MC4           259.27       clean  clean  done
=============  ==========================  ========================  ===========  =====  =====  =====

The common-source capacitor has no NMOS row: its four PMOS of W 5 and L 5 um sit in an n-well whose tap ring
is on VSS, and its gates meet on a CS track below the ring.

.. image:: enable.png
   :width: 45%
.. image:: strobe_buffer.png
   :width: 45%

.. image:: slave_latch.png
   :width: 45%
.. image:: sr_latch.png
   :width: 45%

.. image:: equalisers.png
   :width: 30%
.. image:: cs_cap.png
   :width: 45%

Slave latch symmetry
^^^^^^^^^^^^^^^^^^^^

The slave latch is drawn mirror-symmetric about its own axis, so that MP and MN reach its inputs as mirror
images from the core (finding 18 of the design review). Each row is a palindrome of finger sizes, the tail
device MN1 is split into two fingers on either side of the axis, and the generator takes each net's mirror
image from the rows (INP and INN, SB and RB, P1 and P2). SB and RB, which each drive the gates of the other
half, change sides at the axis: each jogs up one track on one side of the axis and two on the other, over a
middle track of its own, so both carry the same lengths of met1 and met2 and the same vias. The clock stubs
sit on MP3 and MP4, away from the axis, so that no other vertical passes the crossing. Outside the crossing
every shape maps onto one of its own kind (tests/test_cmos.py).

``make pairs`` judges the paired nets of the extracted slave latch by the paired-difference figure of the
primitives against 0.05 fF. On the cells of commit e7eaacc the worst is -0.0232 fF, the difference of the total capacitances of SB
and RB. The first version, whose second net crossed over a
single middle track while the first went straight up the axis, read +0.0491 fF (total RB against total SB).

Wiring against the budget
^^^^^^^^^^^^^^^^^^^^^^^^^

``make budget`` on the cells of commit e7eaacc gives the figures below. Each is the cell's own share of
the net, the whole of an inner net.

==============  ==============  ============  ===========  ========
Cell            Net             Figure (fF)   Budget (fF)  Verdict
==============  ==============  ============  ===========  ========
enable          ENB             4.98          10           met
enable          ENI             3.16          1.5          over
enable          RD              0.59          2            met
enable          BG              0.59          10           met
enable          MS              2.38          10           met
equalisers      MN, MP          0.31, 0.36    4            met
equalisers      ENB             0.91          10           met
equalisers      ENI             1.24          1.5          met
equalisers      MP to MN        0.15          1            met
equalisers      MP against MN   +0.059        0.3          met
strobe_buffer   STP             5.70          10           met
strobe_buffer   STB             3.79          10           met
strobe_buffer   CLKS            3.32          10           met
strobe_buffer   SB1             6.68          2            over
strobe_buffer   D1              4.36          2            over
strobe_buffer   D2              3.80          2            over
slave_latch     CLKS            5.71          10           met
slave_latch     MP, MN          0.81, 0.81    4            met
slave_latch     SB, RB          6.48, 6.50    10           met
slave_latch     P1, P2          3.14, 3.14    2            over
slave_latch     T               2.32          2            over
slave_latch     MP to MN        0.002         1            met
slave_latch     MP against MN   0.000         0.3          met
sr_latch        SB, RB          1.47, 1.52    10           met
sr_latch        OUTP            4.89          5            met
sr_latch        OUTN            5.21          5            over
sr_latch        N1, N2          0.74, 1.16    2            met
==============  ==============  ============  ===========  ========

Eight figures are over their budget. The inner nets of the strobe buffer and of the slave latch, and the share
of ENI in the enable cell, each cross the channel between the two rings: a net that a source or drain on each
side and a gate join needs two links of about 4 um through the rows and the ring sides and a channel track, so
about 10 um of wire even when its devices stand one above the other, and at about 0.1 fF/um of met1 and met2
over field, with its pads and crossings, a net that crosses the channel starts at about 2 fF. SB1 joins two
drains and four gates. Five layouts were extracted (build runs of 2026-12-25, figures in fF; a dash is a net
that was not extracted in that run):

======================================================  =====  =====  =====  =====  ============  =====  =====
Layout                                                  SB1    D1     D2     P1     ENI (enable   T      OUTN
                                                                                    and equal.)
======================================================  =====  =====  =====  =====  ============  =====  =====
first draw                                              8.11   4.39   3.97   3.33   6.48          2.39   5.33
channel 1 um, track pitch 0.5 um, clearances 0.35 um    8.04   4.34   3.92   3.28   -             2.37   5.23
rows in signal order, one stub for a poly run (kept)    6.68   4.32   3.90   3.28   4.53          2.37   5.23
wide devices split to lower the rows (not kept)         7.57   4.38   3.38   -      4.86          -      -
tracks in li in place of met2 (kept)                    6.68   4.36   3.80   3.14   4.40          2.32   5.21
======================================================  =====  =====  =====  =====  ============  =====  =====

These misses load the nets whose sensitivities set the budget: ENI the tail settling (+1.2 %/fF at ss_125) and
SB1, D1 and D2 the slave clock. They are judged on the comparator after its extraction, in the layout step,
where the energy, tail settling and timing rows show their effect. ``make budget`` is not part of CI while it
fails on these listed misses, and its tests are.

Comparator layout
-----------------

The comparator is one Magic cell, drawn by ``python3 -m pretrack.block`` (and by ``make layout``) from
instances of the primitives and the own cells at the sizes of src/pretrack/sizes.py. The matched core is one
column on the axis x = 0, from the top: the load array, the equalisers, the cascode pair, the master latch
pair, the slave latch, the input pair, the common-source capacitor, the steering pair and the tail mirror.
Each cell is centred on the axis, so the slave latch receives MP and MN as mirror images of each other. The
enable cell, the SR latch and the strobe buffer stand in a second column to the right, each level with the
core cell that it drives (the cascode pair, the slave latch and the steering pair). The bias array is turned
over and placed right of the enable cell with its RD end level with the bias switch, so that RD is a single
14.5 um met4 run. In the floorplan of Pretrack architecture (section Layout) the bias array closes the core
column at the bottom, and RD would then run the height of the core, far past its 2 fF budget: the first
placement, with the array there, gave 18.7 fF on RD and 19.1 mV of kick at ff_m40 (signoff run of 2026-12-25
on the layout of commit 09367eb). INP and INN enter at the left edge, away from the CMOS column, at the height
of the input pair's gate buses.

.. image:: comparator.png
   :width: 60%

Each pin of a cell is stacked up to met4, runs on met4 to its net's vertical met3 spine, and every other pin
of the net joins the spine the same way. The spines of MP and MN stand at x = -4 and 4 um and those of X1 and
X2 at -7.035 and 7.035 um, and each pair's spines span the same heights. The spines of the nets that join the
two columns stand in the channel between them. ENI's two jogs into the core run on past the axis to x = -7.7
um, so that ENI crosses the spines of both sides of each pair. VDD and VSS run on met3 rails left of the core,
in the channel and right of the bias array, joined by met4 straps above and below the block, and every ring
is tied to them by a met2 strap, the core cells on both sides. The own cells keep to li and met1, so met2 is
free above them, and the primitives keep met2 to themselves. Before Magic draws the block the generator
checks that no two of its own shapes of different nets come closer than the metal spacing.

Results of ``signoff run signoff/comparator.toml`` on the layout of commit 1992367 (2026-12-25): DRC clean
in Magic's full rules and the KLayout deck, LVS clean with pins and sizes (101 devices and 8 ports match),
extracted with C parasitics. The area is 14687 um2.

Wiring table
^^^^^^^^^^^^

``make budget`` extracts the primitives, the own cells and the block, and ``python3 -m pretrack.budget
comparator`` judges the block's own wiring: the extracted block less each primitive instance extracted alone,
which the pre-layout netlist already held. The own cells' inner nets count under their names (xslave_t is
T). Beside the budget of each net, the table holds the coupling of MP to MN, the differences within MP and
MN, X1 and X2 and INP and INN, each switching net's coupling to MP against its coupling to MN (0.15 fF,
finding 18) and to each input (0.3 fF, finding 19). On the layout of commit 1992367:

==========================  ==================  ===========  =======
Net or figure               Figure (fF)         Budget (fF)  Verdict
==========================  ==================  ===========  =======
MP, MN                      9.51, 9.31          4            over
MP to MN                    1.37                1            over
MP against MN (total)       +0.20               0.3          met
X1 against X2 (total)       +0.76               0.15         over
INP against INN (total)     -0.13               0.15         met
switching nets, MP vs MN    0.11 worst          0.15         met
switching nets to inputs    0.005 worst         0.3          met
ENI                         15.06               1.5          over
RD                          2.17                2            over
CLKS                        19.45               10           over
ENB                         13.06               10           over
SB, RB                      12.36, 13.09        10           over
STP, STB                    9.94, 7.63          10           met
BG, MS                      18.56, 19.16        10           over
OUTP, OUTN                  8.59, 8.96          5            over
SB1, D1, D2                 6.79, 4.45, 3.88    2            over
T, P1, P2                   2.33, 3.20, 3.21    2            over
N1, N2                      0.75, 1.16          2            met
==========================  ==================  ===========  =======

The balance of the pairs came from three steps, each extracted (``make budget`` on the block of each step):
with every ring tied on the left only, MP against MN read +0.60 fF and X1 against X2 +1.13 fF; ring ties on
both sides and the cascode gate and latch source taken at their middle links gave +0.38 and +0.76 fF; every
switching jog run across the core made X1 against X2 worse, and only ENI's are kept, which took ENI's
coupling to MP against MN from -0.28 to -0.01 fF. X1 against X2 stays over; the X1 spine has 0.42 fF more to
VDD and 0.24 fF more to MP than X2 has to VDD and MN.

Cycle time after extraction
^^^^^^^^^^^^^^^^^^^^^^^^^^^

One run of the offset deck (12 decision cycles in one transient, the deck that ``signoff sim signoff/
comparator.toml offset --samples 0`` writes) took, in ngspice alone on one core (median of three, 2026-12-25,
layout of commit 1992367):

=========  ===========  =========  =====
Corner     Extracted    Schematic  Ratio
=========  ===========  =========  =====
tt_27      2.87 s       2.62 s     1.10
ss_125     2.82 s       2.56 s     1.10
=========  ===========  =========  =====

The C-only extraction adds about a tenth to a cycle, and the whole ``signoff run`` of the comparator took 304
s on six cores on the extracted layout (the same run on the schematic took 266 s on eight cores in CI).

Results after extraction
^^^^^^^^^^^^^^^^^^^^^^^^

The table is from ``signoff run signoff/comparator.toml`` of 2026-12-25 on the layout of commit 1992367 (run on
six cores outside CI), each offset row over 40 samples. A dash is a corner with no figure.

==================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ========
Figure              tt_27   tt_m40  tt_125  ss_m40  ss_27   ss_125  ff_m40  ff_27   ff_125  Limit
==================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ========
tau (ps)            197.9   146.9   285.0   164.5   221.4   316.2   130.2   175.5   255.7   max 300
tail (%)            6.44    1.98    13.8    7.29    15.5    25.1    0.30    2.01    6.05    max 5
residue (uV)        0.087   0.019   0.50    0.38    1.21    3.57    0.030   0.103   0.076   max 0.1
offset sigma (mV)   -       2.19    -       -       -       -       2.18    2.33    -       max 3
offset mean (mV)    -       0.08    -       -       -       -       0.10    0.11    -       -2 to 2
memory (mV)         -       -0.275  -       -       -       -       -0.225  -0.225  -       -2 to 2
settled             0.985   0.973   1.028   0.870   0.918   1.015   1.000   1.009   1.033   min 0.95
noise (uV)          -       -       -       -       -       -       -       -       -       max 500
energy (pJ)         5.04    4.95    5.14    4.64    4.73    4.82    5.37    5.47    5.57    max 5
kick (mV)           6.34    7.71    5.26    7.43    5.89    5.40    8.03    6.64    6.01    max 10
==================  ======  ======  ======  ======  ======  ======  ======  ======  ======  ========

Kickback holds at every corner; RD's short run took the kick at ff_m40 from 19.1 mV (bias array at the foot
of the core) to 8.03 mV. Every other row misses somewhere, and each miss is an item of signoff/pending with
its figures, for the next step to close.

- The decision comes too late. At tt_27 the slave clock CLKS rose 2.8 ns after the strobe (2.06 ns on the
  schematic) and SB fell only after EN had fallen, so the read at EN falling saw the old outputs: no offset
  or memory figure at six corners. The master also regenerates more slowly, tau 316 ps at ss_125. SB1, D1, D2
  and CLKS carry 6.8, 4.5, 3.9 and 19.5 fF of wiring against 2, 2, 2 and 10 fF.
- ENI carries 15.1 fF against 1.5 fF, and tail settling reads 25.1 % at ss_125; the lead and the residue
  follow.
- Energy is over 5 pJ at five corners, up to 5.57 pJ at ff_125, from the switching nets over their budgets,
  with OUTP and OUTN unloaded. With 20 fF on each output it is over at tt_m40 and ss_125 as well (table below).
- The noise bench cannot size its sources on the flat extracted netlist (see signoff/pending).

The energy with a load on the outputs comes from ``signoff sim signoff/comparator.toml energy`` at the nine
corners and the same run of a scratch copy of the energy bench with 20 fF from OUTP and from OUTN to VSS (study
run outside CI, 2026-12-25, extracted layout of commit 0f78ec4). The difference is 0.7 to 3.1 % above C VDD^2,
0.218 pJ. The unloaded row is this run's; it reads 5.465 pJ at ff_27, where the table above, from the run of
commit 1992367, gives 5.47 pJ.

==========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  =======
Energy (pJ)                 tt_27   tt_m40  tt_125  ss_m40  ss_27   ss_125  ff_m40  ff_27   ff_125  Limit
==========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  =======
OUTP and OUTN unloaded      5.039   4.949   5.141   4.641   4.725   4.823   5.367   5.465   5.575   max 5
20 fF on each output        5.264   5.168   5.364   4.864   4.948   5.046   5.590   5.686   5.797   max 5
difference                  0.225   0.219   0.223   0.223   0.222   0.223   0.222   0.222   0.222
==========================  ======  ======  ======  ======  ======  ======  ======  ======  ======  =======

The nominal offset of the extracted layout, from the fine offset study bench, which reads each decision 3.9
ns after EN falls (``signoff sim signoff/study/prelayout.toml offset_fine --corner tt_27,ss_125,ff_m40
--samples 0``, 2026-12-25, layout of commit 1992367), is -0.258 mV at tt_27, -0.283 mV at ss_125 and -0.224
mV at ff_m40, within the 0.5 mV that the layout is allowed (0.0002 mV on the schematic).
