.. ---------------------------------------------------------------------------
.. studies.rst                 gate-delay estimate and CMOS context rings
.. ---------------------------------------------------------------------------

==========================================
Gate-delay estimate and CMOS context rings
==========================================

Two studies set the delay of the CML stage beside references that do not
come from the stage bench. The first is the hand estimate of gate delay in
*InP HBT Ring Oscillator with 2.0ps/stage Gate Delay* (section IV), recomputed
from the paper's own inputs and then fed with npn13G2 figures taken from the
kit's models. The second is a pair of rings of the kit's CMOS standard cells.
Both are context. Their figures are printed, and none of them gates
sign-off.

1. Gate-delay estimate
======================

The paper takes the stage delay of a CML inverter as the sum of three time
constants (section IV):

.. code-block:: none

   Td = (dV/Ic)(Ccb + Cbe) + Rbb (Ccb + Cbe) + Rbb (tau_b + tau_c)(Ic/dV)

The first term charges the depletion capacitances through the logic swing,
the second through the base resistance, and the third supplies the stored
base and collector charge through the base resistance. Cbe is the depletion
part of the base-emitter capacitance only. ``buildcml.study.estimate``
holds the formula, and every input must be a positive, finite number.

The inputs and terms are given in the table below. The paper's column is
its Table 1 at 4 mA and 100 mV. The npn13G2 columns are Nx = 1 at the x1
bias point of cml_buf_x1 (1.5 mA, 300 mV) at the three corners of
``buildcml/kit.py``, from ``buildcml study estimate --stage-delay 3.015`` on
commit aef433f with the schematic netlist.

==========================  ========  ========  ========  ========
Figure                      Paper     typ       slow      fast
==========================  ========  ========  ========  ========
Ambient                                27 °C     100 °C    0 °C
VCE of the pair device                 0.608 V   0.556 V   0.628 V
Self-heating                           10.4 K    9.5 K     10.7 K
Ic                          4 mA      1.5 mA    1.5 mA    1.5 mA
dV                          100 mV    300 mV    300 mV    300 mV
Cbe, depletion              6 fF      3.085 fF  3.619 fF  2.582 fF
Ccb                         13 fF     2.105 fF  2.810 fF  1.824 fF
Rbb                         43 Ω      71.06 Ω   85.98 Ω   60.67 Ω
tau_b + tau_c               0.42 ps   0.211 ps  0.272 ps  0.176 ps
(dV/Ic)(Ccb + Cbe)          0.475 ps  1.038 ps  1.286 ps  0.881 ps
Rbb (Ccb + Cbe)             0.817 ps  0.369 ps  0.553 ps  0.267 ps
Rbb (tau_b + tau_c)(Ic/dV)  0.722 ps  0.075 ps  0.117 ps  0.053 ps
Td                          2.014 ps  1.482 ps  1.956 ps  1.202 ps
==========================  ========  ========  ========  ========

The paper prints 2.01 ps. Its inputs give 1.292 ps + 0.7224 ps = 2.0144 ps
exactly, and ``tests/test_study_estimate.py`` holds the total and each term
to one part in 10⁹.

2. npn13G2 figures
==================

The kit's npn13G2 is a subcircuit around one VBIC device (ngspice level 9)
with self-heating on, whose thermal node rises about 10 K at the bias point.
The figures are read in three runs at each corner, in the run folder
``build/study/estimate/CORNER``.

The VCE of the switching device comes from an operating point of cml_buf_x1
with A at VCC and A_N at VCC − 0.3 V, VB from the tail replica of the stage
bench (1.5 mA in a copy of the tail) and no load. The conducting device xqa
then has its base at VCC and its collector one swing lower, so its VCE is its
VBE less the swing (0.906 V − 0.298 V = 0.608 V at typ). On the netlist that
``signoff extract`` writes the same run gives 0.604 V.

A lone npn13G2 is then held at that VCE, with the emitter at VEE. A DC sweep
of the base finds the voltage at which the collector draws 1.5 mA, and the
device is biased there. The base-emitter capacitance that ngspice reports
(cbe) holds both the depletion charge and the diffusion charge of the
transit time. The depletion part is separated by a second run in which the
kit's transit-time factor vbic_tf is set to 0. The DC point of the two runs
is the same to 10⁻⁶, and the difference of the two cbe is the diffusion
capacitance. The figures follow from the operating-point variables of the
VBIC device and the model card as in the table below.

==================  ============================================================
Figure              Method
==================  ============================================================
Cbe, depletion      cbe + cbex of the run without transit time, plus the
                    overlap cbeo of the card
Ccb                 cbc + cbcx + cbep of the same run, plus the overlap cbco
Rbb                 rbx of the card at the device temperature (ambient plus
                    self-heating, exponent xrbx), plus 1/gx, the intrinsic
                    base resistance already divided by qb
tau_b + tau_c       difference of cbe between the two runs, over gm
==================  ============================================================

The same runs drive each port of the device in turn at 1 GHz and 10 GHz.
That two-port gives a second opinion at typ on Ccb, Rbb and the transit
time, and the junction formula of the model card, evaluated at the internal
VBE, gives one on the depletion Cbe. Each must lie within 25% of its figure,
and the run fails beyond that, after printing. The second opinions are
compared in the table below.

==================  =========  =========  ======  ===========================================
Figure              Product    Second     Gap     Second method
==================  =========  =========  ======  ===========================================
Cbe, depletion      3.085 fF   3.070 fF   −0.5%   card junction (cje, pe, me, fc and the linear
                                                  part above fc·pe) at the internal VBE, plus cbeo
Ccb                 2.105 fF   2.100 fF   −0.2%   −Im(y12)/ω at 1 GHz
Rbb                 71.06 Ω    60.85 Ω    −14.4%  Re(z11 − z12) at 10 GHz
tau_b + tau_c       0.2107 ps  0.2107 ps  +0.0%   Im[(y11 + y12)/(y21 − y12)]/ω at 10 GHz, less
                                                  the same without transit time
==================  =========  =========  ======  ===========================================

The ratio (y11 + y12)/(y21 − y12) is yπ/gm whatever the emitter resistance,
which matters here because gm·re is about 1.1 at Nx = 1. Re(z11 − z12)
equals rb, to 0.01%, in a hybrid-π whose whole Ccb sits at the internal
base, and ``tests/test_study_npn.py`` checks the arithmetic on such a
circuit. The kit's device puts part of Ccb at its extrinsic base and part at
the terminal, and there the two-port figure reads 14% low. With
vbic_rbx = 2, which doubles rbx and rbi, the product figure doubles but the
two-port figure rises only 1.48 times. That test is kept as an expected
failure, and the two-port figure serves only to catch a gross error in the
product figure.

3. Estimate against the stage bench
===================================

The estimate is printed beside the post-layout stage delay, which the command
takes as a number (``--stage-delay``, in ps). The figure used is the extracted
FO1 delay of cml_buf_x1 at typ, worst single-ended, 3.015 ps, from
``buildcml sim cml_buf_x1 --corner typ``. The estimate at typ is 1.482 ps, a
ratio of 0.491. The comparison is printed and never gated.

The estimate counts the switching device alone. It leaves out the load
resistor's own capacitance, the emitter degeneration and peaking network,
the tail and its common node, the wiring and the input of the next stage,
and the emitter resistance of npn13G2 (28 Ω at Nx = 1). It does show which
terms dominate. At typ the swing term, 1.04 ps, is 70% of the estimate,
within the 60% to 80% that chart 3 of *A 204.8GHz Static Divide-by-8
Frequency Divider in 250nm InP HBT* gives for its gates, while the stored-charge term is only 0.075 ps
because Ic/dV is 5 mS against the paper's 40 mS.

4. CMOS context
===============

The rings use the kit's standard-cell SPICE netlist and its MOS models at
mos_tt, 27 °C. The supply is the kit's nominal 1.20 V, read as nom_voltage
from ``sg13g2_stdcell_typ_1p20V_25C.lib`` of the kit's standard-cell Liberty.
The circuits are listed in the table below.

==================  ==========================================================
Part                Value
==================  ==========================================================
Inverter ring       17 sg13g2_inv_1, each driving the next, run to 7.5 ns
AND ring            17 sg13g2_and2_1 with the ring on A and B held at VDD,
                    closed through one sg13g2_inv_1 on a supply of its own
                    (an AND ring alone latches, design review DR-6), run to
                    19 ns
Start               the output of the first stage is held at 0 V for the
                    operating point and released at the start of the run
Run                 transient with 1 ps steps, one ngspice thread a run
Chain               one sg13g2_inv_1 on its own supply between two before and
                    two after, driven by a 20 ps ramp up at 100 ps and down
                    at 600 ps, as a second simulation
==================  ==========================================================

The rings are measured by the same code as the CML ring
(*Ring oscillator bench and mode sweep*, section 3), each stage output paired
with its own mirror about its middle, so that a single node stands for a
differential pair. The window runs from 1 ns (2.5 ns for the AND ring),
after start-up, to the end of the run. Each node is read at its own 50%
level, the middle of its high and low in the window, and the measured delay
of a stage runs from each crossing of the stage before it to the next
crossing of its own output, whatever its sense. The power of a stage is the
mean supply power over the whole periods, over the count of stages on that
supply. A ring that does not swing 80% of VDD reports f0 = 0 and no delay,
and the command then fails; one that holds too few whole periods or whose
stages disagree on the period fails as unsettled.

For the AND ring the and2 delay from f0 is (T/2 − T_inv)/17, with T_inv the
delay of the closing inverter measured in the same ring. The figures of
``buildcml study cmos`` after the change to the shared measurement (the
commit that removed ``buildcml/study/oscillator.py``) are given in the table
below. They equal those of commit aef433f, but for the closing inverter's
power (3.19 µW there).

==================================  =========  ==========  ===========  ===========
Ring                                f0         Td from f0  Td measured  Power/stage
==================================  =========  ==========  ===========  ===========
17 sg13g2_inv_1                     1114 MHz   26.40 ps    26.40 ps     9.71 µW
17 sg13g2_and2_1 and sg13g2_inv_1   428.2 MHz  67.16 ps    67.16 ps     7.13 µW
its closing sg13g2_inv_1                                   25.78 ps     3.17 µW
==================================  =========  ==========  ===========  ===========

The two delay columns agree by construction, since the crossing delays
round a ring add up to half a period. They differ only when the reading of
the waveforms goes wrong. The chain is the independent check. Its inverter
takes 26.34 ps (−0.2% from the ring) and draws 8.73 fJ a cycle, 9.73 µW at
the ring's f0 (+0.3%). Both must lie within 25%.

The command prints cml_buf_x1 beside the rings. Its stage delay is the
3.015 ps given on the command line, and its power is 5.92 mW, from an
operating point of the schematic at typ with the inputs held, drawn from the
cell's own VCC source.

The CMOS figures are those of unloaded rings at 1.2 V. They show the delay
and energy of the kit's smallest cells against one CML stage, and nothing
of how either family behaves with wiring, fanout or a clock. The and2 power
per stage is lower than that of the inverter only because the AND ring runs
at 0.38 times the frequency. Its energy a cycle is 16.7 fJ against 8.7 fJ.

5. Commands and benches
=======================

Both studies are ``buildcml`` subcommands, listed in the table below. Each
writes its table to ``report.txt`` in its run folder as well as to the
terminal. The core-seconds are user plus system time from ``/usr/bin/time
-v`` on the shared eight-core machine.

================================================  ============================  =============
Command                                           Run folder                    Core-seconds
================================================  ============================  =============
``buildcml study estimate --stage-delay 3.015``   ``build/study/estimate``      3.8
``buildcml study cmos --stage-delay 3.015``       ``build/study/cmos``          39 to 52
The four test files of section 6                  pytest's own folders          16
================================================  ============================  =============

The AND ring sets the cost of the CMOS study. Run alone from its folder it
took 35 s of one core, the inverter ring 6.5 s and the chain 0.4 s. The
cmos figures spread with the load of other jobs on the machine, which ran
at a load average of about 4 during these runs.

``--signoff`` runs either study as a signoff ``[[bench]]``. It takes the
corner, header, extracted netlist of cml_buf_x1 and run folder from the
``SIGNOFF_*`` variables, and prints its figures as ``name = value``. The
estimate then runs at signoff's corner alone, on the extracted netlist, and
has no ``no_corners`` because its figures follow the corner. The CMOS bench
prints the power of the extracted cml_buf_x1 at that corner beside the
rings. signoff refuses a command bench that does not read
``$SIGNOFF_NETLIST``, and these are the figures that each bench takes from
it.

Both benches stand in ``signoff/cml.toml`` with stretch rows that print
their figures and gate nothing (``estimate_td``, ``cmos_inv_td`` and
``cmos_and2_td``), because ``signoff run`` leaves out a bench that no row
reads. The CMOS rows name the typ corner alone, and in the run of f55544a
signoff ran the CMOS bench once. ``signoff sim signoff/cml.toml estimate
-j 1`` ran the estimate at the three corners in 14.0 core-seconds, signoff's
extraction of cml_buf_x1 included, and ``signoff sim signoff/cml.toml cmos
--corner typ -j 1`` took 47.8. The ring bench prints the same estimate
beside the stage delay of the extracted cml_ring17 at each corner
(*cml_ring17 ring oscillator block*, section 6), so the signoff benches no
longer take a stage delay on the command line. On the extracted netlist at
typ the switching device sits at 0.604 V, the estimate is 1.483 ps and the
cell draws 5.73 mW.

6. Tests
========

The tests below run in ``make check``.

==============================  ==============================================================
File                            Holds
==============================  ==============================================================
test_study_estimate.py          the paper's 2.0144 ps and each term, swapped and dropped terms,
                                missing, unknown, non-positive and garbled inputs
test_study_npn.py               the agreement limit just past in both senses, two-port
                                arithmetic on a hybrid-π, operating-point figures against
                                hand formulas, the runs at typ against their second opinion
                                and the working point against a hand formula, doubled base
                                resistance (one expected failure)
test_study_cmos.py              the kit's nominal supply, decks, single-ended synthetic rings
                                of known period and delays, unequal delays in both orders,
                                followers closed through an inverter, a swing just under 80%
                                of VDD, a flat ring, ring tables against hand values,
                                garbled or missing tables and Liberty, the inverter ring
                                against the chain, and 17 sg13g2_and2_1 closed on themselves,
                                which must report no oscillation
==============================  ==============================================================
