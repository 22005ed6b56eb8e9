Design review
=============

The comparator and the string DAC were planned before any schematic was drawn. The plan was then read against
the requirements and the locked specification with the aim of breaking it, one kind of failure at a time
(ordinary operation, limits and mode changes, budgets). Each finding below comes with a case worked by hand at
the corner where it is worst, and the plan was changed as the fix says. No requirement or limit was eased to
close a finding.

The last column names the test or run that covers each finding. Where it names a step of the order of work
(the architecture, section Order of work) in parentheses, that check is not built yet and stands on the pending
list until then. The tests named by file run in ``make test``, and the regen bench runs in ``signoff run
signoff/comparator.toml`` at the nine corners.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 36 9 28 24

   * - No.
     - Failing case
     - Severity
     - Fix adopted in the plan
     - Covered by
   * - 1
     - A PMOS-input slave latch sees its gates at 2.3 to 3.3 V on the master nodes, which leaves at most 0.09 V
       of overdrive at tt_27 and none at ss_m40. Its outputs also reset low, the forbidden state of a NAND SR
       latch, so OUTP and OUTN are both high for half of each period.
     - high
     - The slave is an NMOS-input StrongARM latch with its outputs precharged high, and its input is counted in
       C_node.
     - The slave is the NMOS-input StrongARM cell slave_latch, precharged high into the NAND latch sr_latch.
       The regen bench prints a void record when OUTP equals OUTN, and pretrack.regen then fails the run
       (tests/test_regen.py, test_garbled_record_fails). tests/test_comparator_netlist.py holds the idle
       operating point with both latch states. Every bench also ran on the pre-layout netlist (finding 17).
       Extracted benches (step 8) and the crossing run at ss_m40 (step 11) are still to come.
   * - 2
     - An input pair sized for offset (about 28 um2, Cgs about 44 fF) kicks about 500 ohm x I_tail x 0.45 into
       each input when the track switch opens. With a 25 % bias spread, the kickback ceiling of about 36 uA and
       the tau floor at ss_125 of about 35 uA leave no room for the tail current. The review puts the kick at
       about 21 mV at 50 uA, but its own product gives 500 ohm x 50 uA x 0.45 = 11 mV; the sizing test of
       step 3 settles it against the schematic bench.
     - high
     - The last strobe buffer stage stretches the hand-over to 0.3 to 0.5 ns, and a capacitor is placed on the
       common source. The sizing module evaluates the kick equation at every corner with the bias spread and
       holds it to half the specification's limit.
     - The kickback row at the nine corners on the schematic (worst 6.84 mV at ff_m40, at EN falling), and
       tests/test_comparator_sim.py, test_hand_kick_against_the_kickback_bench, which holds the bench at
       0.55 to 1.15 times the kick equation for each of the four edges at tt_27. The extracted row follows in
       step 8.
   * - 3
     - After EN rises the mirror gate charges from VSS on the reference current. With a 1:4 mirror it reaches
       threshold only after 0.6 ns at ss_m40, so a t_lead of five preamplifier constants leaves the tail off or
       partly on at the strobe.
     - high
     - t_lead is the sum of the gate slew, five gate-node constants, the common-source slew and five
       preamplifier constants, all at ss_m40 with high capacitance.
     - The project row tail_settling of the regen bench holds the load current at the strobe within 5 % of its
       value after a long lead at the nine corners (met on the schematic, worst 1.60 % at ss_125).
       tests/test_comparator_sim.py, test_hand_lead_against_an_en_transient, runs the product lead at ss_m40
       after INP at 2.5 V. Extracted benches follow in step 8.
   * - 4
     - A trip point known only to 0.05 mV swamps dVin of 1 to 25 uV. The tau slope then reads 0.5 to 0.76 of the
       true value and a 450 ps latch passes. A latch pair cut to W 0.42 um has gm R near 1 and does not reach
       0.4 V, which voids the run and counts as a crash, not a catch.
     - medium
     - The trip point is bisected to 0.1 uV with reltol 1e-5 and vntol 1e-9, and dVin runs from 10 uV to 10 mV
       on both sides. The fault's W gives a hand tau of twice the limit with gm R of at least 1.3. The plan also
       bounded tau by the EN window where a point does not cross, and case 2 of the second reading below
       replaces that bound.
     - tests/test_regen.py fits synthetic decision times with a known tau and a trip-point error
       (test_known_tau, test_coarse_trip_point_reads_low). tests/test_regen_bench.py checks that 19 bisection
       steps reach 0.1 uV. The shrunk-latch fault follows in step 10.
   * - 5
     - trnoise sources sized only at the tracking point give the latch pair no noise, which reads the noise
       figure 11 to 15 % low.
     - medium
     - The latch pair sources are sized at a held latching point and are active only while the latch
       regenerates.
     - tests/test_noise_sizing.py holds a transient with the sized sources against .noise at the tracking point
       and at the held latching point (test_static_tracking_point_matches_noise,
       test_static_latching_point_matches_noise). The noise bench runs the latch source only while STP is
       high, and a paired run without it is in the comparator guide.
   * - 6
     - The sigma of 40 samples has a relative error of about 11 %, so a hand sigma of 3.0 mV fails on about half
       of all seed sets. The load term was also taken as Vov/2 (82 mV) where Id/gm is 130 mV, the res_high_po
       head mismatch was left out, and load and latch terms were added in quadrature although they act with the
       same sign.
     - medium
     - The hand sigma is held to 2.45 mV and the systematic offset to 1.2 mV, taken from one extracted nominal
       run. The load term uses Id/gm with the head mismatch, and the load and latch terms add linearly.
     - tests/test_offset_bench.py, test_hand_sigma_against_a_monte_carlo, runs 40 seeds of the offset bench at
       tt_27 on the schematic against the hand sigma (2.13 mV against 1.93 mV on 2026-12-24, with the finger
       order of before the pairs were turned), and
       test_systematic_offset_against_the_nominal_run holds the nominal offset within the 0.05 mV resolution.
       The offset rows run at the nine corners on the schematic. The extracted rows follow in step 10.
   * - 7
     - The string DAC drives INN from about 17 kohm at mid-scale, so the kick at INN recovers over nanoseconds
       while INP recovers at once. The difference is an offset that no comparator bench measures.
     - high for the system, outside the first release
     - The DAC step adds a system bench with the extracted DAC at code 32 on INN and sizes the remedy there.
     - The system bench on INN, held to the offset_mean and kickback limits (string DAC, step 12).
   * - 8
     - An NMOS input pair needs a common mode of about 1.2 V (1.55 V at ss_m40), so the icmr_low stretch row
       cannot reach 0.5 V and the claim of an input range across the whole supply was wrong. A 50 mV sweep of
       Vcm at nine corners also cost more than the offset bench.
     - medium
     - The claim is corrected, and the row stays printed as unmet with this analysis until a complementary PMOS
       pair is added. Each edge is bisected with a 10 mV decision criterion, and the expected misses are listed
       in may_fail.
     - The icmr bench at the nine corners on the schematic. Its criterion is a 10 mV input decided the right
       way, and without noise or mismatch the latch still resolves a master difference of well under 1 mV, so
       the low edge reads 0.24 to 0.72 V, lower than this finding's 1.2 V. At that edge the preamplifier gain is
       below 0.01, so the offset, not the pair's headroom, sets the useful range there. The row stays unmet at
       0.72 V (ss_m40).
   * - 9
     - About 20,000 decision cycles at 1 s each on the extracted netlist take 2.8 h on two cores, against the CI
       limit of 60 minutes.
     - high
     - Each bench has a budget in decision cycles, decision cycles last 20 ns outside the energy bench, edges
       are bisected, and the time of one extracted cycle is measured with the first comparator layout.
     - .ci/run prints the time of each step, which step 1 delivers. These times are compared with the
       decision-cycle budget once step 8 has measured one extracted cycle, and step 9 sets each bench's cost.
   * - 10
     - A single issue for the comparator layout with the whole table leaves room for one full sign-off run and
       no rerun in three hours.
     - medium
     - The work is split into layout and extraction, then extracted benches without mismatch, then mismatch rows
       and faults.
     - The order of work itself (steps 8, 9 and 10).

Checks after the review
-----------------------

Findings 1, 3 and 8 follow from the device thresholds alone and were checked by reading only. The mismatch
figures behind findings 2 and 6 come from a 40-sample schematic Monte Carlo under ``signoff sim`` at tt_27 on a
probe cell outside the project. That probe is not part of this repository, and it was not rerun here.

================  ==============================  =======================  =======
Matched pair      Size                            Figure                   Sigma
================  ==============================  =======================  =======
nfet_g5v0d10v5    W 7 um, L 4 um (28 um2), 20 uA  gate voltage difference  2.64 mV
res_high_po_1p41  L 7 um                          resistance ratio         1.15 %
================  ==============================  =======================  =======

The transistor figure is about 20 % worse than the hand estimate of 2.2 mV, and the resistor figure alone puts
the load term near 1.5 mV. The input pair is therefore sized at 60 to 80 um2, and the loads use wider resistors.

The primitive library now measures the same kind of figure on its own cells. In ``signoff run
signoff/primitives.toml`` of 2026-12-23, the extracted diff_pair at W 8 um, L 2 um with four fingers a side
(64 um2 a side, 20 uA a side) gave a pair_sigma of 1.25 mV over 40 samples at tt_27, and the resistor_array
(two series groups of four res_high_po_1p41 units at L 7 um) gave a resistor_sigma of 0.65 %. These are
stretch rows of the primitive specification and cover none of the findings by themselves. The comparator's
own offset sizing test of finding 6 is still to be written.

A larger input pair does not raise the kick without bound. While the track switch opens, each gate carries
I_tail Cgs / C_source, which is at most half the tail current, so the kick through 500 ohm is at most 250 ohm
times I_tail. The capacitor on the common source lowers it further by the ratio 2 Cgs / C_source. Its slew at EN
rise enters t_lead and the energy.

Cases from the second reading of the plan
-----------------------------------------

The plan with the fixes above was read a second time, and two more cases were found. They are numbered on from
the findings above. The decision times of finding 12 follow t = tau ln(0.4 V / (gain x dVin)).

.. list-table::
   :header-rows: 1
   :widths: 3 42 8 27 20

   * - No.
     - Case
     - Severity
     - Rule adopted
     - Checked in
   * - 11
     - While EN is low the input pair can charge C_source and nothing discharges it, so the node keeps the
       input's earlier peak. With INP held at 2.5 V and returned to 1.65 V just before EN rises (INN at 1.65 V),
       the common source starts about 0.85 V high. At the 0.17 V/ns that the kick budget allows, the tail needs
       about 5 ns more, while the five preamplifier constants in t_lead (5 kohm, 100 fF) give only about 2.5 ns.
       At the strobe the pair is still off and the latch offset decides.
     - high
     - t_lead takes dVs from the highest input allowed while EN is low, and the energy is checked again with
       that lead.
     - The sizing module takes dVs as the charge that the pair can move from its drains once the cascodes are
       off, which does not grow with the input. tests/test_comparator_sim.py runs the product lead at ss_m40
       with INP at 2.5 V until 1 ns before EN rises (test_hand_lead_against_an_en_transient), and half that
       lead must leave the master unsettled (test_half_the_lead_is_not_enough). The memory bench holds the
       offset after INP at 2.5 V within 2 mV at the nine corners (project row memory_offset), and
       tests/test_offset_bench.py, test_memory_case_at_the_lead, runs it at ss_m40 at the lead and at half of
       it.
   * - 12
     - With a preamplifier gain of 4, a true tau of 400 ps and EN falling 2.5 ns after the strobe, the times to
       0.4 V for dVin of 10 mV, 1 mV, 0.1 mV and 10 uV are 0.92, 1.84, 2.76 and 3.68 ns. The last two are
       entered as 2.5 ns, which fits a slope of 234 ps, and the bound 2.5 ns / ln(0.4 V / 40 uV) gives 271 ps.
       Both pass the 300 ps row, because the EN window gives only a lower bound on tau.
     - medium
     - The regen bench keeps EN high until every point reaches 0.4 V even at twice the tau limit. Where a point
       still misses, the bench prints a fixed figure far above the limit.
     - The regen bench keeps EN high for 8 ns after the strobe, and tests/test_regen_bench.py checks that this
       covers a 600 ps latch at the lowest hand gain (test_window_covers_twice_the_tau_limit). A miss prints
       tau_ps = 9999 (tests/test_regen.py, test_miss_fails_tau). The shrunk-latch fault follows in step 10.

Review of the comparator step
-----------------------------

Before the comparator was drawn, the revised plan was read once more with the primitives as built, on a small
ngspice model of the plan. Four more cases were found, and the plan now carries the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 3 42 8 27 20

   * - No.
     - Case
     - Severity
     - Fix adopted
     - Checked in
   * - 13
     - With INP at 2.5 V until 5 ns before EN rises, the common source starts 0.80 V high at ss_m40, and the
       preamplifier needs 22.6 ns after EN to settle within 5 % (9.3 ns with a static input). That lead costs
       3.3 V x 72.9 uA x 24.6 ns = 5.9 pJ at ff_m40 before any CMOS switching, and it does not fit a 20 ns
       decision cycle.
     - high
     - The cascode gates go to VSS while EN is low, switches gated by EN equalise the pair's drains and the
       master nodes, and t_lead takes the remaining step. Decision cycles last t_lead, t_hold and the STROBE
       high time.
     - The cells enable and equalisers. tests/test_comparator_netlist.py holds the idle supply current under
       10 nA with INP at 0, 1.65 and 3.3 V. tests/test_comparator_sim.py, test_hand_lead_against_an_en_transient,
       at ss_m40. The memory bench (project rows memory_offset and settled) at the nine corners. The energy row
       follows.
   * - 14
     - A nominal memory run has almost no latch offset (0.005 mV in the extracted latch pair), so it decides
       correctly even when the preamplifier has reached only 9 % of its settled output at the strobe. With
       mismatch, a latch sigma of 7.68 mV then refers to about 22 mV at the input.
     - high
     - The memory bench also prints the master difference at the strobe over its value with a long lead and a
       static input, held at 0.95 or more at the nine corners.
     - The memory bench's project row settled, 0.95 or more at the nine corners. tests/test_offset_bench.py,
       test_memory_case_at_the_lead, shows the ratio falling to 0.08 at ss_m40 with half the lead while the
       nominal offset stays within the resolution, which is this case.
   * - 15
     - While EN is low and STROBE is high, the tail node follows the latch common source up to about 2.4 V. When
       STROBE falls, the track device shares that charge with the common source, which jumps 34 to 39 mV, and
       the kick through 500 ohm is 10.0 to 12.7 mV at five corners. The kick equation covered only STROBE rising
       and EN rising.
     - high
     - STROBE_B rises over at least 2 ns, the tail node is kept small, and the kick equation and the kickback
       bench cover both STROBE edges and both EN edges.
     - The last stage of strobe_buffer pulls STB up through a weak PMOS (W 0.42 um, L 4 um). The sizing module
       prints the kick at all four edges at the nine corners, and the kickback bench measures each edge (STROBE
       falling at most 2.37 mV, at ff_m40), with the comparison at tt_27 in tests/test_comparator_sim.py.
   * - 16
     - At ss_m40 in a 20 ns cycle, a decision of 10 mV leaves 105 uV on the master nodes at the next strobe
       (28 uV at the input), because it decays only with R_load C_node of about 1.5 ns. A +10 uV point then
       decides the wrong way after a negative decision, and reads as 38 uV after a positive one, which makes a
       370 ps latch fit as 300 ps.
     - medium
     - The master nodes are equalised while EN is low, and the regen bench prints the residue after a decision
       of each sign.
     - The project row residue of the regen bench, under 0.1 uV at the nine corners (met on the schematic,
       worst 0.0017 uV at ss_125). tests/test_comparator_sim.py, test_master_decay_follows_the_load, removes
       the equalisers in a copy and fits the decay after EN falls against R_load C_node.

Review of the layout step
-------------------------

The review of the plan with the primitives extracted added findings 17 to 21. The figures of the pre-layout
netlist below are from the study run of 2026-12-24 in the comparator guide (section Pre-layout netlist).

.. list-table::
   :header-rows: 1
   :widths: 3 42 8 27 20

   * - No.
     - Case
     - Severity
     - Fix adopted
     - Checked in
   * - 17
     - The primitives alone use the master nodes' wiring budget. With the seven primitives extracted, tau at
       ss_125 is 367 ps (limit 300), tail settling 12.2 % (limit 5) and the residue 0.70 uV (limit 0.1).
       Coupling between MP and MN counts twice: 5 fF of 10 fF moved into it takes tau from 261 to 301 ps.
     - high
     - The comparator is sized against a pre-layout netlist (extracted primitives and a routing allowance), with
       the MP to MN coupling counted twice, and the latch pair is redrawn so its D1 and D2 rails do not run side
       by side.
     - ``make prelayout`` and tests/test_prelayout.py. The latch pair is drawn with D1 below the row and D2
       above it (tests/test_more_primitives.py, test_latch_rails_on_opposite_sides), which takes D1 to D2 from
       3.24 to 0.97 fF and each master node from 11.1 to 6.8 fF. Every bench ran at the nine corners on the
       pre-layout netlist with 5 fF on each master node, 1 fF of it coupling: tau 310 ps, tail settling 23.1 %
       and the residue 0.023 uV at ss_125. After the sizing of step 6 (held bias, study run of 2026-12-25 in
       the comparator guide) tail settling and residue hold where the regen bench ran, 2.44 % and 0.0037 uV at
       tt_125, and tau reads 266.9 ps there; the bench stops on a timestep failure at five corners, a listed
       miss for the layout step.
   * - 18
     - The layout builds in an offset. One fF of difference between MP and MN is 1.68 mV at tt_27, ss_125 and
       ff_m40 alike, 0.05 fF from STP to MP alone is 0.71 mV, and the extracted primitives already give -0.34,
       -0.65 and -0.21 mV (tt_27, ss_125, ff_m40). A slave latch in a side column puts about 0.8 fF more on one
       master net, 1.3 mV.
     - high
     - Symmetric primitive generators, each printing the difference of its paired nets; the slave latch on the
       core's axis; differences within MP and MN, and in any switching net's coupling to them, under 0.15 fF in
       the wiring table.
     - The pairs are drawn turned half a turn, and ``make pairs`` in CI prints every paired difference
       (tests/test_pairs.py, and the point-symmetry tests of tests/test_primitives.py). Every difference of the
       primitives that the comparator uses is 0.000 fF. The ratio arrays resistor_array and resistor_array_wide
       miss and stand as tool rows in signoff/pending. The nominal offset of the pre-layout netlist is -0.053,
       -0.059 and -0.052 mV at tt_27, ss_125 and ff_m40 (fine offset bench, 0.39 uV), almost all of it from
       the load array. The slave latch is drawn mirror-symmetric about its own axis (step 7,
       tests/test_cmos.py, test_slave_latch_is_mirror_symmetric_apart_from_the_crossing), and ``make pairs``
       judges its paired nets against 0.05 fF: -0.023 fF at worst (total SB against total RB) and 0.000
       fF between its inputs, on the cells of commit e7eaacc. In the block (step 8, layout of commit 1992367)
       it sits on the core's axis, and the wiring table (``python3 -m pretrack.budget comparator``,
       tests/test_budget.py) reads MP against MN +0.20 fF, every switching net's coupling to MP against MN
       0.11 fF at worst, and X1 against X2 +0.76 fF, over the 0.15 fF (listed miss). The nominal extracted
       offset is -0.258, -0.283 and -0.224 mV at tt_27, ss_125 and ff_m40 (offset_fine).
   * - 19
     - ENI's capacitance sets the lead and its coupling sets the kick. At ss_125, 2 fF more on ENI takes tail
       settling from 1.6 % to 5.6 % (27 % at 10 fF). One fF from ENI to INP lifts the kick at ff_m40 from 6.84
       to 14.0 mV (ENB 11.3, STP 9.2). The plan budgeted ENI by its energy only and kept switching nets away from
       the master nodes but not from the inputs.
     - high
     - The ENI driver and the lead are sized for the extracted load; INP and INN join the nets that no switching
       net crosses, with at most 0.3 fF of coupling from any switching net.
     - The tail settling row (then of the regen bench, now of the settling bench) and the kickback bench on the
       pre-layout netlist: with the cascode pair's 3.5 fF on ENI and the 1.5 fF allowance, tail settling is
       23.1 % at ss_125 and the kick at most 5.68 mV (ff_m40). Step 6 lifts ENI through a follower on EN and holds the bias while EN is low, and the
       pre-layout kick reads 9.57 mV at ff_m40 and settled 0.954 or more at the nine corners (study run of
       2026-12-25). The wiring budget in the comparator guide gives ENI 1.5 fF and the switching nets 0.1 fF in
       all to each input; the wiring table of the layout (step 8) is judged against it. The drawn own cells
       already put 3.16 fF of ENI in the enable cell and 1.24 fF in the equalisers (``make budget`` on commit
       e7eaacc), a listed miss of step 7 that the extracted comparator is judged with. In the block ENI carries 15.1
       fF and tail settling reads 25.1 % at ss_125 after extraction (signoff run of 2026-12-25 on commit
       1992367), a pending item; no switching net couples more than 0.005 fF to either input, and the kick is
       8.03 mV at worst (ff_m40).
   * - 20
     - The energy budget does not close. Fifteen fF on each of the eight switching nets adds 1.15 pJ and the
       CMOS cells' internal nets with OUTP and OUTN 0.18 pJ more, so a 3.8 pJ schematic ends at 5.13 pJ.
     - medium
     - Every net, internal ones included, is budgeted: 10 fF for a switching net (about 0.9 pJ in all) and 2 fF
       for an internal one (0.2 pJ), so the schematic target is 3.8 pJ, with 3.5 pJ as the aim.
     - The energy bench counts a flipping decision (tests/test_energy_bench.py). On the pre-layout netlist with
       its allowance it reads 5.75 pJ at ff_125, against 4.85 pJ on the schematic. After step 6 the schematic
       reads 3.79 pJ at ff_125 (sign-off run of 2026-12-25), under the 3.8 pJ target and over the 3.5 pJ
       aim, and the pre-layout netlist 4.87 pJ. The drawn own cells miss the 2 fF of their inner nets (SB1
       6.68, D1 4.36, D2 3.80, P1 and P2 3.14, T 2.32 fF, ``make budget`` on commit e7eaacc), 11.4 fF over in
       all, which the study's slopes of 7.1 to 19.9 fJ/fF put at 0.08 to 0.23 pJ more after extraction (step 8).
   * - 21
     - The CI count is about half of what the benches run: each offset decision was two cycles, so the offset
       rows were 7,920 cycles and the half-width fault another 7,920, about 18,700 in all, and CI on two cores
       came to 61 to 71 minutes once the faults and the extraction are added.
     - high
     - Tests spread over the cores with pytest-xdist, runs that several tests compare made once for the
       session, and one transient for each search of the offset, memory and icmr benches.
     - The recount and the comparison of the old and new decks in the comparator guide (section Decision
       cycles of a CI run, from the runs of 2026-12-24), and the clean-clone CI runs on eight cores and on
       two (taskset) of the closing note of the CI budget issue.
   * - 22
     - A fast offset read does not land on the decision threshold: the latch pair's mismatch acts only while it
       regenerates, so a linear read of MP - MN confirmed within 0.05 mV only 10 of 60 samples.
     - high
     - No linear read. The search keeps its decisions and folds its two end decisions into the halvings (12
       cycles to 10); any other shortcut is measured on 40 samples at tt_27, ss_125 and ff_m40 first.
     - The ten-cycle search (xschem/benchwriter.py, tests/test_offset_bench.py with planted offsets of both
       signs and spans that do not flip) and its comparison with the twelve-cycle search on the schematic in
       the comparator guide: 119 of 120 samples equal, the two others 0.05 mV apart.
   * - 25
     - A residue bench of its own cannot refer the residue to the input without sampled points for its gain,
       and the residue sits at the vntol floor.
     - medium
     - A settling bench with two linear-input cycles (plus and minus 1 mV) for its own gain; the residue is
       judged against its bound with a stated resolution of vntol over the gain.
     - tests/test_settling_bench.py: the gain against the former combined bench at tt_27 (+0.14 %), tail
       settling equal, the residue within vntol over the gain, and a run without the linear-input cycles fails.
   * - 26
     - Confirming decisions 0.05 mV either side of an estimate make a 0.1 mV bracket.
     - low
     - A confirming pair is 0.05 mV wide in all and the sample reports its midpoint.
     - The search's last bracket is one 0.05 mV step, read at its midpoint (tests/test_offset_bench.py,
       planted offsets read within 0.025 mV).
   * - 27
     - Guide timing was the schematic's and energy assumed unloaded outputs; extracted, OUTP read at EN falling
       misses the new decision at seven corners.
     - medium
     - Read OUTP before next EN; energy names its load.
     - Guide sections Timing and Results after extraction.
