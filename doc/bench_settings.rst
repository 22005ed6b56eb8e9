Bench time steps and solvers
============================

Each comparator bench is to run with the coarsest transient step limit and the cheapest solver whose figures
stay within a stated tolerance of the finest setting tried. The benches do not use the chosen settings yet; they
still run at the steps and solver of their writers. The settings below were measured on 2026-12-25 at commit
bc01103, with ngspice-45 on one thread and one core a run, at tt_27, ss_125 and ff_m40, on the schematic and on
the extracted netlist that ``signoff sim`` builds today (Magic, C parasitics only). Each run was a copy of a
``signoff sim`` run folder with only its tran step and an ``option klu`` line changed.

Tolerances
----------

=================================================  ============================================================
Figure                                             Held against the finest setting
=================================================  ============================================================
tau, kick, energy, settled ratio                   within 1 %
tail settling                                      within 1 % of its value or 0.01 points, whichever is larger
offset and memory offsets, ICMR edges              the same bisection result (0.05 mV, 12.9 mV)
noise                                              within its standard error, 7.1 % over 100 strobes
residue                                            the same verdict against 0.1 uV
=================================================  ============================================================

The residue is read with a resolution of vntol over the preamplifier gain, 1e-9 V / 6.3 = 1.6e-4 uV at tt_27.
On the schematic every setting reads it below that resolution, so the digits it prints there carry no meaning.
Where the extracted netlist gives no offset, memory or ICMR figure (tt_27 and ss_125), and for noise, which
does not run on the extracted netlist, the schematic decides.

Settings
--------

========  =======  =======  ==================================================================================
Bench     Step     Solver   Limit found
========  =======  =======  ==================================================================================
regen     20 ps    default  30 ps moves tau at ff_m40 (schematic) by 1.01 % from 5 ps, KLU is no faster
kickback  10 ps    KLU      20 ps reads the kick at ff_m40 (extracted) 1.6 % below 5 ps
offset    500 ps   KLU      nominal and 24 mismatch offsets are the same at every step and solver
memory    100 ps   KLU      200 ps moves the nominal memory offset at ff_m40 from +0.025 to -0.025 mV
icmr      500 ps   KLU      both edges are the same at every step and solver
energy    500 ps   default  energy moves by 0.3 % at most
noise     100 ps   default  the noise sources' PWL points set the step, so 500 ps saves 7 % at tt_27
========  =======  =======  ==================================================================================

At the chosen settings KLU gives the same figures as the default solver. It stopped with a timestep too small
once in the noise bench (200 ps, ff_m40), so a bench that uses it must keep voiding a run on any ngspice error.
The noise step stays at 100 ps because, with its sources sized on the schematic, the extracted netlist's noise
moved by 10 % (1.4 standard errors) at 200 ps at ff_m40.

Cost
----

Core-seconds of one run at tt_27 on the extracted netlist, median of three. The offset and ICMR runs print no
figure there, and ICMR stops after its first level, so its full run is 7.9 s before and 5.9 s after at ff_m40.
Noise includes 2.3 s for sizing its sources.

========  ======  =====
Bench     Before  After
========  ======  =====
regen     50.5    28.6
kickback  9.1     8.3
offset    2.41    1.90
memory    8.6     7.4
icmr      1.05    0.83
energy    1.46    0.85
noise     58.2    58.2
========  ======  =====

A whole comparator sign-off is projected from the runs at the chosen settings at the nine corners on the extracted
netlist. It counts the regen slope and a residue bench of its own, 360 offset samples in 10 cycles (0.92 of a
12-cycle run at tt_27), the other benches once a corner, and the two faults, which rerun the 360 offset samples
and the regen slope. The slope and the residue bench take 0.85 and 0.28 of a whole regen run, as measured at
tt_27. DRC, LVS and extraction are not counted.

==================================  ============
Runs                                Core-seconds
==================================  ============
offset, 360 samples                 683
offset again, half-width fault      683
noise, 9 corners                    529
regen slope, 9 corners              232
regen slope again, latch fault      232
residue bench, 9 corners            78
kickback, 9 corners                 75
memory, 9 corners                   68
icmr, 9 corners                     53
energy, 9 corners                   7
total                               2640
==================================  ============

That is 22.0 minutes on two cores, against 29.7 minutes for the present steps with a 12-cycle offset search.

Note that resistance changes this budget. With ``parasitics = "rc"`` on the comparator (7,149 resistors), one
nominal offset run at ff_m40 took 84.6 s at 100 ps and 61.5 s with KLU at 500 ps, against 2.7 and 2.3 s on the
netlist above, and KLU stopped with a timestep too small at 100 ps. The offset rows alone would then take hours,
so an RC sign-off needs a smaller resistor network before any step or solver matters.
