Sizing manual
=============

chimatch sizes the block from the kit's devices, read as numbers from lookup tables that it writes itself. This manual describes the tables, the procedures that read them, and the run times of the commands that build them.

Device tables
-------------

``chimatch tables`` runs one ngspice DC sweep per corner of signoff/lna.limits.toml and writes build/tables/CORNER.tsv. The corners are read from the limits file by Python's TOML reader, so no corner is typed twice. The process corner selects the section of the kit's sky130.lib.spice, and the temperature is the one that the limits file pairs with it.

Every device of design/devices.tcl is swept at each of its lengths as one finger of its width, at every VSB of the grid. Each sweep steps VGS from 0 to the corner's supply in 25 mV steps inside VDS from 0 to the supply in 0.1 V steps. The pfet is swept with its voltages mirrored, and its table holds magnitudes, so both kinds read alike.

.. list-table::
   :header-rows: 1

   * - flavour
     - finger width (um)
     - lengths (um)
   * - nfet_01v8
     - 5
     - 0.15, 0.18, 0.25, 0.35, 0.5, 1.0
   * - nfet_01v8_lvt
     - 5
     - 0.15, 0.18, 0.25, 0.35, 0.5, 1.0
   * - pfet_01v8
     - 5
     - 0.15, 0.18, 0.25, 0.35, 0.5, 1.0
   * - nfet_01v8@2
     - 2
     - 0.15
   * - pfet_01v8@2
     - 2
     - 0.15
   * - nfet_01v8_lvt@4
     - 4
     - 0.35

A device named flavour@width is the same flavour in narrower fingers. The block draws M1, M12, M7, M9 to M11 and the bias cell's MON in 2 um fingers, the core devices MCA, MCB and MNP in single 1.2 um fingers at L = 1.2 um and M8 in 4 um fingers, and a 2 um finger carries less current per um than a 5 um one: in ``tables-narrow-1`` the 5 um row scaled to 2 um misses a .op of one 2 um finger by more than 5 %, while the 2 um row holds within 2 %. A transistor of design/sizes.tcl reads the table of its own finger width where there is one, and the flavour's 5 um fingers otherwise.

VSB takes 0, 0.4, 0.8 and 1.2 V. The sources of M2 and M6 sit between 0.7 and 0.95 V, and a table without body bias mispredicts gm2 by 15 to 19 %.

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - meaning
   * - id
     - A
     - drain current
   * - gm, gmb, gds
     - S
     - gate, body and output conductance
   * - cgs, cgd, cgg
     - F
     - the model's intrinsic gate capacitances, without overlap
   * - cgso, cgdo
     - F
     - gate-source and gate-drain overlap capacitance
   * - cdb, csb
     - F
     - drain and source junction capacitance at the model's default junction areas
   * - vth
     - V
     - the model's threshold
   * - gmid
     - 1/V
     - gm/ID, not defined where no current flows
   * - ft
     - Hz
     - gm/(2 pi cgg)
   * - d2id, d3id
     - A/V2, A/V3
     - second and third derivatives of ID against VGS

The derivatives are central differences along the VGS sweep, over three points for the second and five points for the third. They are not defined at the two ends of a sweep, where the file holds nan. The kit's BSIM4 reports the overlap capacitance apart from cgs, cgd and cgg. In build/tables/tt_27.tsv of ``make tables``, a 5 um finger of nfet_01v8_lvt at 0.35 um and VGS = VDS = 0.7 V reads cgso 1.30 fF and cgdo 1.28 fF against an intrinsic cgd of 0.006 fF, so the small-signal prediction adds cgso and cgdo to every gate capacitance. ngspice takes a command of at most about a thousand words, so the sweep saves its vectors in lines of 200 and writes the plot whole.

Capacitor table
---------------

``chimatch tables`` writes build/tables/capacitors_CORNER.tsv with the capacitance of cap_mim_m3_1 at every pair of the sides 2 and 25 um, read by an operating point. The kit's model is area times one coefficient plus perimeter times another, after a fixed growth of each side, so the capacitance is bilinear in width and length. ``chimatch::lookup::capacitance`` interpolates the four points bilinearly, which is exact for that form, and refuses a side outside them. In build/tables/capacitors_tt_27.tsv of ``make tables`` a 2 x 2 um capacitor (CX) reads 9.25 fF and a 25 x 25 um one 1.265 pF.

Resistor table
--------------

``chimatch tables`` also writes build/tables/resistors_CORNER.tsv, with the resistance of each poly resistor of fixed width at 0.5, 5 and 40 um, read by an operating point with 0.1 V across it. ``chimatch::lookup::resistance`` interpolates linearly in length between them and refuses a length outside. In build/tables/resistors_tt_27.tsv of ``make tables`` res_high_po_1p41 reads 393, 1429 and 9490 ohm, which lie on one straight line (230.3 ohm/um) within 0.1 ohm, so the end resistance is carried. The voltage coefficient of res_xhigh_po is left out. The bias core's resistor has about 0.22 V across it, and the extracted runs of the bias cell still hold V(vbn) within 0.4 mV. res_generic_po is not in the table, because the block's only one (RDAMP) carries no DC current.

Noise table
-----------

``chimatch tables`` then writes build/tables/noise_CORNER.tsv from one .noise run a corner. Each device and length is biased at VDS = 0.9 V and VSB = 0 at gm/ID of 4, 5, 6.5, 8, 9.5, 11, 12.5, 15, 18, 21 and 24, with VGS found in the device table. A point above the device's greatest gm/ID on the branch above weak inversion has no bias and is left out. In the noise tables of ``make tables``, pfet_01v8 at 0.15 um stops at 12.5 at the 80 C corners, and nfet_01v8 at 0.15 um at 18 at ss_80 and sf_80. The drain current is read by a zero-volt source, and a current-controlled voltage source of unit gain makes it the output of the analysis. The table gives the density at 0.1, 0.2 and 1.0 GHz, its flicker part, and gamma, the channel part over 4kT gm.

``chimatch::lookup::gamma`` reads gamma and the flicker share (flicker density over channel density) at a device's gm/ID, interpolated linearly between the listed points, with the flicker share taken at the nearest table frequency below and scaled as 1/f. A gm/ID outside the device's points fails. In ``chimatch predict`` at the seven corners M2 and M12 run at gm/ID 14 to 20, which is why the list reaches 24.

Lookup
------

``chimatch::lookup::value`` reads any column at a length, VSB, VDS and VGS, and ``chimatch::lookup::at_gmid`` and ``density`` read it at a gm/ID. A request outside the table fails with the axis and its range, and nothing is extrapolated. The interpolation is linear in VGS and VDS. Lengths are mixed in 1/L, in which currents and capacitances are nearly linear. Between two VSB rows, each row is read at the same overdrive, with the threshold mixed in sqrt(0.8 V + VSB), because a plain mix of currents missed the .op of the same bias by 7 %.

gm/ID is inverted on the branch above weak inversion, where it falls as VGS rises. The search starts at the top of the sweep and takes the first crossing, so the low-VGS branch of the short pfet, whose gm/ID at tt_27 rises again below 0.43 V, is never used.

Table checks
------------

tests/tables.test builds a small table (nfet_01v8 at 0.15 and 0.5 um, nfet_01v8@2 and pfet_01v8 at 0.15 um, res_high_po_5p73, at tt_27 and ss_80) and checks it against separate ngspice runs.

.. list-table::
   :header-rows: 1

   * - case
     - check
     - tolerance
   * - tables-op-*
     - gm, gds, cgg and id of a row against a single-device .op, at tt_27 and ss_80, for both kinds
     - 2 %
   * - tables-op-between
     - gm and id between grid lines (VGS 0.8125 V, VDS 0.95 V, VSB 0.2 V) against a .op
     - 2 %
   * - tables-vsb-1
     - threshold shift and gmb/gm of the VSB = 0.8 V row against .op runs at VSB 0 and 0.8 V
     - 2 %
   * - tables-derivative-1
     - d3id from five separate .op runs at VGS 0.75 V and steps of 25 mV, d2id from the middle three
     - 2 %
   * - tables-noise-3
     - density at 1 GHz against a .noise run of the same device loaded by a noiseless 1 ohm resistor
     - 5 %
   * - tables-length-1
     - gm and id at L = 0.3 um, between the 0.15 and 0.5 um rows, against a .op
     - 10 %
   * - tables-narrow-1
     - id of the nfet_01v8@2 row against a .op of one 2 um finger (the 5 um row scaled to 2 um misses by more than 5 %)
     - 2 %
   * - tables-resistor-1
     - res_high_po_5p73 at 12 um, between the 0.5 and 40 um rows, against a .op at ss_80
     - 1 %

Run time
--------

Both runs below built the tables of design/devices.tcl (with the narrow fingers, the VSB row at 1.2 V and the resistor table) into an empty folder on this 8-core machine, through ``chimatch::tables::build`` with the jobs given, and were timed by /usr/bin/time.

.. list-table::
   :header-rows: 1

   * - jobs
     - wall time
   * - 1
     - 196.7 s
   * - 8
     - 109.7 s

The ngspice runs share the jobs, but the output of each corner is read and written by one Tcl process, one corner after another, so eight jobs do not give eight times the speed. ``make tables`` uses as many jobs as the machine has cores.

Input match
-----------

The input node ``in`` is the source of the common-gate device M2, whose gate is driven in antiphase by the gm-boost stage M1 and R1. At low frequency the input conductance is

    G_in = gm2 (1 + gm1 R1) + gmb2

and the matched source resistance is Rs = 1/G_in. This is the low-frequency form of "A CMOS 3.5 GHz Bandwidth Low Noise Amplifier Using Active Inductor", section 2.3 (equation 6), with gmb2 added because M2's source sits about 0.8 V above its body. Solved for M2 it gives gm2 = 1/(Rs (1 + gm1 R1 + gmb2/gm2)). The procedures are ``chimatch::match::input_conductance``, ``matched_resistance`` and ``matching_gm2``.

The input impedance over frequency follows section 2.2 (equation 4), extended by the terms that this block has:

    Y_in = (gm2 + j w Cgs2)(1 + A) + gmb2 + gds2 (1 - a_d2) + g12 + j w C_p1,  Z_in = 1/Y_in

.. list-table::
   :header-rows: 1

   * - term
     - meaning
   * - A = -v(g2)/v(in)
     - boost gain, from the node equations of g2 and d2
   * - a_d2 = v(d2)/v(in)
     - CG drain gain, from the same equations
   * - g2 node
     - R1 and gds1, the capacitance at g2 (Cgb2, Cdb1, the end capacitance of R1), Cgs2 to ``in``, Cgd2 to d2, Cgd1 to g1
   * - d2 node
     - R3 and gds2, the capacitance at d2 (Cdb2, the end capacitance of R3, Cgd6 and Cgb6), Cgd2
   * - k1 = C1/(C1 + Cgs1 + (1 + gm1 R1) Cgd1)
     - share of ``in`` that reaches M1's gate, which scales gm1
   * - g12 = gds12/(1 + (gm12 + gmb12 + gds12) R12)
     - output conductance of the degenerated sink M12

The input node capacitance follows equation 5, with each gate in series with its 10 pF coupling capacitor (the series combination is written ||s):

    C_p1 = Csb2 + Cd12 + C1 ||s (Cgs1 + (1 + gm1 R1) Cgd1) + C3 ||s (Cgs3 + (1 + a_cs) Cgd3) + C4 ||s (Cgs4 + (1 + a_cs) Cgd4)

where a_cs is the magnitude of the low-frequency gain from the CS pair's gates to d3. The procedures are ``chimatch::match::input_capacitance`` and ``input_impedance``, and ``return_loss`` gives S11 = 20 log10 |(Z_in - Rs)/(Z_in + Rs)|. With gds1, gds2, Cgd2 and the g2 and d2 capacitances at zero and k1 = 1 the procedure reduces to equation 4. The bias resistors R7, R4 and R8 are left out, because behind 10 pF they draw a negligible share of the input current. M6's Cgs is left out of the d2 load, because ``out`` follows d2 at the cancelling split, and M12's gate coupling to vbn is left out.

The match case in tests/match.test drives the block's schematic netlist at tt_27 from a 50 ohm source through a 1 F DC block, with a 50 ohm load, and reads Z_in = v(in)/i(source) from .ac. Device values come from a .op of the same deck, each capacitance being the intrinsic value plus the overlap (Cgs2 = -cgs + cgso in the kit's sign convention), and R1, R3, R12, R5 and R6 come from the node voltages and branch currents. The d3 load behind a_cs is Rp || Rs of the active inductor from equation 2 of the reference paper, in parallel with the outputs of M3 and M4. Equation 2 prints R7 in Rs where R5 is meant, and R5 is used. Re and |Z_in| must agree within 10 % and Im within 5 ohm at each frequency, a margin set from the terms left out, which in an estimate on the first cut, made before ngspice ran with ``set ngbehavior=hsa``, added up to about 3 ohm in Im and 4 % in Re at 1.2 GHz. ``tclsh tests/match.test`` printed:

.. list-table::
   :header-rows: 1

   * - frequency
     - simulated Z_in (ohm)
     - predicted Z_in (ohm)
     - Re error
     - Im error
   * - 0.1 GHz
     - 75.59 - 0.29j
     - 74.50 - 0.18j
     - -1.4 %
     - +0.11 ohm
   * - 0.6 GHz
     - 77.71 - 2.80j
     - 77.53 - 2.01j
     - -0.2 %
     - +0.79 ohm
   * - 1.2 GHz
     - 81.48 - 9.69j
     - 85.14 - 9.83j
     - +4.5 %
     - -0.14 ohm

In the same run the low-frequency form gives 66.11 ohm, 13 % below the figure at 0.1 GHz. The difference is mainly the feedback of gds2 through R3 (gds2 R3 = 0.12 in the run's .op) and gds1 beside R1, so a match sized with G_in alone must be checked with ``input_impedance``. The block is not matched yet, at 76 ohm.

The planted fault matching_sign_flip (tests/faults/matching_sign_flip.patch) turns 1 + gm1 R1 into 1 - gm1 R1 in ``input_conductance``, and ``signoff`` expects tests/match.test to fail on the copy with the line ``==== match-conductance-1 gm2(1 + gm1 R1) + gmb2 FAILED``.

Signal paths and cancellation
-----------------------------

Gains are taken from ``in`` to ``out``. They follow the gain analysis of "A CMOS 3.5 GHz Bandwidth Low Noise Amplifier Using Active Inductor", section 2.3 (equations 8 and 9), kept complex and without assuming a matched input. The procedures are in ``chimatch::paths``.

.. list-table::
   :header-rows: 1

   * - quantity
     - expression
   * - CG transconductance
     - G(f) = gm2 (1 + gm1 R1'/(1 + j w R1' C_g2)) + gmb2, with R1' = R1 || 1/gds1
   * - CG gain
     - H_CG = (G + gds2)/(1/R3 + gds2 + j w C_d2) gm6/Y_out
   * - CS gain
     - H_CS = (gm3 + gm4) Z_d3 gm5/Y_out
   * - output node
     - Y_out = gm6 + gmb6 + gds6 + 1/RL + gds5 + j w C_out
   * - mismatch
     - delta = (H_CS - H_CG)/(H_CS + H_CG)

The body effect sits in gmb6, so the follower gives about 0.45 in the .op of tests/cancellation.test and S21 comes out near 0.8 R3/Rs. The cancelling condition of section 2.4 (equation 18) reads H_CS = H_CG in this notation, that is gm3 + gm4 = |gm6 (G + gds2)/(gm5 Z_d3 Y_d2)|, in which the output node drops out. A form without C_g2 and gds1 in the CG path, never committed and evaluated on the first cut before ngspice ran with ``set ngbehavior=hsa``, put the path's phase at 1.2 GHz at -4 degrees against -34 degrees simulated, so both are arguments of ``cg_gain``. With them, the run of tests/cancellation.test gives -28.2 degrees predicted against -34.6 degrees simulated.

Noise factor
------------

The noise factor is referred to a 290 K source and is the sum of the terms below, each a procedure of ``chimatch::noisefactor``. Here mu = (1 + g_in Rs)^2/4 is 1 for a matched input, T is the circuit temperature and T0 = 290 K.

.. list-table::
   :header-rows: 1

   * - term
     - expression
   * - CS pair
     - mu |1 + delta|^2 (T/T0) (gamma3 gm3 + gamma4 gm4)/((gm3 + gm4)^2 Rs)
   * - R3
     - mu |1 - delta|^2 (T/T0)/(R3 (G + gds2)^2 Rs)
   * - active inductor
     - mu |1 + delta|^2 S_ai/(4 k T0 Rs (gm3 + gm4)^2), with S_ai the noise current injected at d3
   * - output stage and load
     - mu |1 - delta|^2 (T/T0) (gamma5 gm5 + gamma6 gm6 + 1/RL) |Y_d2|^2/((G + gds2)^2 gm6^2 Rs)
   * - flicker
     - F_channel rho f_rho/f
   * - bias resistor
     - mu |1 + delta|^2 (T/T0) (R/Rs) k^2/|1 + R (j w C_gate + 1/Z_x)|^2, with Z_x = Rs/(1 + g_in Rs) + 1/(j w C) and k = gm/(gm3 + gm4)
   * - current sink
     - (T/T0) Rs (gamma12 gm12 + gm12'^2 R12)/(1 + gm12' R12)^2, with gm12' = gm12 + gmb12
   * - residual
     - |delta|^2 F_unc, with F_unc = (T/T0) Rs (gamma2 gm2 + (gamma1 gm1 + 1/R1) gm2^2 R1'^2)

The output-stage term counts the 50 ohm load, as the noise bench does. The bias-resistor term tends to k^2/(w^2 C^2 R Rs) well above its RC corner. The residual holds for a matched input only and carries the uncancelled noise of M1, R1 and M2. The terms use the low-frequency G and leave out the input node's capacitance, the Cgd feedforward, the divider of the coupling capacitors and the resistors' own capacitance. The flicker of M3 and M4 is carried, that of M5 and M6 is not. The current sink's term is not in the reference paper; M12 and R12 inject their noise at ``in``, where nothing cancels it.

The case that checks both groups
--------------------------------

tests/cancellation.test runs the block's schematic netlist at tt_27 alone, with an ideal 50 ohm source and load behind 100 nF, in five runs: .noise with the CS path on, .noise on a copy of the netlist with C3 and C4 returned to vss and vdd (the CS path off), Z_d3 from a 1 A AC current injected at d3 with ``in`` held at AC ground through 1 F, a .op for the device values, and single-device .noise runs at the .op node voltages, which give gamma (channel density over 4kT gm), the flicker ratio and S_ai, the active inductor's short-circuit noise current at V(d3). The kit's BSIM4 reports the overlap capacitances (cgso, cgdo) apart from cgs and cgd, so the case adds the two, and node capacitances take Miller factors at low frequency. The tolerances are 10 % and 10 degrees on the path gains, 15 % and 15 degrees on the CS/CG ratio, 0.5 dB on NF, and a cut of at least 10 dB in M2's output noise at 0.6 GHz. ``tclsh tests/cancellation.test`` printed:

.. list-table::
   :header-rows: 1

   * - frequency
     - M2 noise, CS on (V2/Hz)
     - M2 noise, CS off (V2/Hz)
     - cut
   * - 0.2 GHz
     - 7.73e-20
     - 1.62e-18
     - 13.2 dB
   * - 0.6 GHz
     - 1.12e-19
     - 1.23e-18
     - 10.4 dB
   * - 1.2 GHz
     - 3.63e-19
     - 1.07e-18
     - 4.7 dB

.. list-table::
   :header-rows: 1

   * - frequency
     - CG predicted, measured
     - CS predicted, measured
     - CS/CG predicted, measured
     - NF predicted, measured
   * - 0.2 GHz
     - 2.3004 at -5.45, 2.2261 at -6.21 degrees
     - 2.8419 at -3.72, 2.7443 at -4.15 degrees
     - 1.2354 at 1.73, 1.2328 at 2.06 degrees
     - 5.10, 5.45 dB
   * - 0.6 GHz
     - 2.2022 at -15.73, 2.1466 at -18.32 degrees
     - 2.9144 at -12.18, 2.8267 at -13.55 degrees
     - 1.3234 at 3.56, 1.3168 at 4.77 degrees
     - 5.17, 5.35 dB
   * - 1.2 GHz
     - 1.9563 at -28.23, 1.9163 at -34.60 degrees
     - 3.0051 at -29.48, 2.9511 at -32.50 degrees
     - 1.5361 at -1.25, 1.5400 at 2.10 degrees
     - 5.41, 5.52 dB

The block is not at the cancelling split. Its CS path is 1.23 to 1.54 times the CG path, and the gm3 + gm4 that would cancel is 22.35, 20.87 and 17.98 mS at the three frequencies, against 27.62 mS. The input conductance from the devices is 13.46 mS against 12.85 mS for Re(Y_in) from the same run, where a match needs 20 mS. M2's noise therefore falls by only 4.7 dB at 1.2 GHz. In the on run the CS pair adds 0.99 to 1.04 to the noise factor and the active inductor 0.78 to 0.88.

The individual noise terms are printed against the on run's shares without a tolerance, and they miss by up to about 42 %: the output stage by 0.101 against 0.165 at 0.2 GHz (the flicker of M6 is left out), R3 by 21 to 33 %, and the residual by 0.190 against 0.328 at 1.2 GHz. The bias-resistor term (2e-4 to 4e-5 of F here) is not compared with a simulation yet.

Resistor noise
--------------

ngspice makes the body of res_xhigh_po, whose value depends on its own voltage, a behavioural resistor, and such a resistor has no thermal noise unless ``set enable_noisy_r`` is in effect. Without it only the two end resistors are noisy, and a res_xhigh_po_0p35 of 20 um gives 0.0015 of 4kTR. The line therefore stands in the ``[spice] init`` of signoff/lna.toml, and ``chimatch::sim::spiceinit`` writes the same lines into a .spiceinit in the folder of every ngspice run of the tool (``sim``, ``op``, ``check`` and ``tables``) and of every test. tests/kitnoise.test runs each resistor model of the block through ``chimatch::sim::run`` and holds its noise within 10 % of 4kTR: res_xhigh_po_0p35, res_xhigh_po_0p69, res_high_po_1p41, res_high_po_5p73 and res_generic_po all read between 0.99999 and 1.00001. The case ``kitnoise-without-1`` runs the same deck in a folder without the line and still finds res_xhigh_po_0p35 below 0.01 of 4kTR, so a run that loses the line shows it.

The noise bench at tt_27 on the schematic (``tclsh bin/chimatch sim benches/noise.sp --corner tt_27``) gives a largest NF from 0.2 to 1.2 GHz of 5.4502 dB with the line and 5.4482 dB without it (the same deck through ``chimatch::sim::run`` with only ``set ngbehavior=hsa`` and ``set num_threads=1`` in its .spiceinit), and 5.6464 against 5.6417 dB at 0.1 GHz. The block's res_xhigh_po gate lines of 295 kohm sit behind 10 pF coupling capacitors, a corner near 54 kHz, so their noise moves NF by 0.002 to 0.005 dB in band.

Bias network noise
------------------

The noise bench prints ``bias_nf_delta_db``, the greatest difference from 0.1 to 1.2 GHz between NF with every source and NF with the noise of the bias network taken out. The bias network is every device of ``bias_cgm`` and the gate lines R7 and R8. On the schematic these sources could be picked from ngspice's per-source vectors by name, but the extracted netlist numbers its devices (X0, X1 and so on), so the bench finds their noise by node instead.

The bias network reaches the signal path through four noise currents: R7's between g1 and vbn, R8's between g4 and vbp, and the cell's own at its outputs vbn and vbp, where RFN and RFP feed the filter capacitors from the diodes. The bench places a 1 Tohm probe resistor across each of these node pairs (vbn to vss, vbp to vdd for the cell). A probe's noise current takes exactly the path of the current beside it, so its output noise times R_probe G is that current's share, where G is the conductance found across the same nodes by a 1 A test current at 1 Hz. The test current runs in a small-signal analysis, because the operating point resolves a DC step of a few millivolts only to about 1 %. Since the gates draw no current, G is 1/R7 and 1/R8 for the lines and 1/(RFN + 1/gm) for the cell. The probes load the nodes by 1 pS, and their own noise is subtracted from the total before NF is formed.

The cell is therefore counted as the thermal noise of its output conductance. This leaves out the excess noise of its transistors over that of a resistor of 1/gm, and the noise that its branch currents put on the supplies through the bond wires. In one run of the noise deck at tt_27 whose per-source vectors were summed by device name on the schematic and by device number on the extracted netlist, a comparison that the project did not keep and that was made before ngspice ran with ``set ngbehavior=hsa``, the probes gave 0.97 to 0.995 of that sum over the band, and the probe beside R7 matched R7's own vectors within 1e-6. The comparison that is kept is tests/biasnoise.test, below.

``tclsh tests/biasnoise.test`` checks the figure and the filtered line on the schematic at tt_27. It runs the bench with its noise plot written out, sums the vectors of the bias cell's devices and of R7 and R8 by name, and holds the bench's figure within 5 % of the result. A case checks that those vectors, with the rest, add up to the output noise within 1e-6. The hand check is the noise that RFN alone puts on vbn at 0.1 GHz, from a .noise with vbn as its output, against v² = 4kT R_FN / |1 + jωC (R_FN + 1/(gm + gds))|². Here gm and gds belong to the diode MON, and C is CFN plus M12's gate capacitance, whose gate-source part is reduced by the share of the gate voltage that M12's source follows through R12. R_FN comes from a 1 Hz test current across RFN. The tolerance is 2 %, because M12's drain node and the resistors' own capacitance at vbn are left out (about 0.3 %). The run printed:

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - RFN
     - 294.7 kohm
   * - MON, 1/(gm + gds)
     - 2.46 kohm
   * - C at vbn (CFN 1265.0 fF)
     - 1335.2 fF
   * - RFN's noise at vbn, simulated
     - 0.2798 nV/√Hz
   * - RFN's noise at vbn, from the formula above
     - 0.2804 nV/√Hz
   * - ``bias_nf_delta_db``, bench
     - 0.00367 dB
   * - ``bias_nf_delta_db``, named sources
     - 0.003745 dB

On the extracted netlist the sign-off run of the bench manual's results table gives the figures below. The lines' RC filters pass the most noise at the low end of the band, and on the schematic at tt_27 the figure is greatest at 0.1 GHz (tests/biasnoise.test).

.. list-table::
   :header-rows: 1

   * - corner
     - ``bias_nf_delta_db``
   * - tt_27
     - 0.0031 dB
   * - ss_80
     - 0.0032 dB
   * - ff_m20
     - 0.0029 dB
   * - sf_m20
     - 0.0029 dB
   * - sf_80
     - 0.0033 dB
   * - fs_m20
     - 0.0028 dB
   * - fs_80
     - 0.0032 dB

Active inductor
---------------

The cell ``active_inductor`` loads ``d3`` with an inductive admittance. Its equations follow "A CMOS 3.5 GHz Bandwidth Low Noise Amplifier Using Active Inductor", section 2.1 (equations 1 to 3), with the additions noted below, and are the procedures of ``chimatch::inductor``.

.. list-table::
   :header-rows: 1

   * - quantity
     - expression
   * - C_T
     - Cx + Cgs7 + Cgs10
   * - gx
     - gm7 + gds7 + gds8
   * - Ry
     - (R6 + 1/(gm11 + gds11)) || 1/gds10
   * - Gm9
     - gm9/(1 + (gm9 + gmb9 + gds9) R5)
   * - Cy
     - Cgs9 (1 + (gmb9 + gds9) R5)/(1 + (gm9 + gmb9 + gds9) R5) + Cgb9 + Cgd9 + Cdb10 + Cgd10
   * - Rs
     - gx/(gm8 gm10 Ry Gm9)
   * - Ls
     - (C_T + gx Cy Ry)/(gm8 gm10 Ry Gm9)
   * - Rp
     - (1 + (gm9 + gmb9) R5)/gds9 + R5
   * - Cp
     - Cgs8 + (1 + gm8/gx) Cgd8 + Cd9
   * - w0
     - 1/sqrt(Ls Cp)
   * - Q
     - w0 Ls/Rs
   * - Z(f)
     - (Rs + j w Ls) || Rp || 1/(j w Cp)

The printed Rs of equation 2 has R7 where equation 1 has R5. The cell has no R7 and M9 is degenerated by R5, so R5 is used. The right-hand side printed for 1/Q in equation 3 works out to w0 Ls/Rs, which is Q itself, and the tool computes Q. With gds7, gds8, gmb9, gds9, gds10, gds11 and Cy at zero and Cd9 left out, the equations reduce to the reference paper's form. The gds and gmb9 terms are kept because at L = 0.15 um gds7 and gds10 are near a seventh of gm7 and gm10, and Cy is added because the pole at y adds about a third of Ls at the first-cut sizes. Ls is first order in the two time constants C_T/gx and Cy Ry, and the second-order term, which lowers the real part of the port impedance as w^2 rises, is left out. C_T takes the paper's three terms only, and the junctions of M7 and M8 and the Miller terms of Cgd8 and Cgd10 at x are left out. The gate capacitances of M7, M8 and M10 include the gate-body charge, because body and source share a node.

The one-port case in tests/inductor.test places the cell alone from the block's netlist at tt_27, with an ideal 1.8 V supply and the port held at 0.68 V by a source that also carries the AC drive, and runs .ac from 10 MHz to 6 GHz at 20 points a decade. The port impedance is fitted to Z(f) over 10 MHz to 1.2 GHz by Nelder-Mead on the logarithms of Ls, Rs, Rp and Cp, in four rounds of at most 4000 iterations from the 10 MHz point. Above that band the simulated real part falls and turns negative at 3.77 GHz, which the passive equivalent circuit cannot follow. In the run of ``tclsh tests/inductor.test`` the port drew 0.343 mA, with R5 at 404.6 ohm, R6 at 1429.4 ohm, C_T at 22.55 fF and Cy at 15.22 fF. The fit settled within 3.42 % of the simulation from 10 MHz to 1.2 GHz, against a limit of 5 %.

.. list-table::
   :header-rows: 1

   * - quantity
     - fitted
     - predicted
     - tolerance
     - result
   * - Ls
     - 25.6 nH
     - 22.5 nH
     - 15 %
     - pass
   * - Rs
     - 308.9 ohm
     - 317.2 ohm
     - 15 %
     - pass
   * - Rp
     - 2.2e16 ohm
     - 11.49 kohm
     - 25 %
     - miss
   * - Cp
     - below 1e-21 fF
     - 25.06 fF
     - 25 %
     - miss
   * - w0
     - 1.8e14 Grad/s
     - 42.12 Grad/s
     - 20 %
     - miss
   * - Q
     - 1.5e13
     - 2.99
     - 30 %
     - miss

In the same run the reference paper's form gives Ls = 10.4 nH and Rs = 196 ohm. The fit leaves Rp and Cp open. Inside the band the loop's second-order term (-Rs tau_x tau_y, about -3.7e-19 ohm s^2 with tau_x = 45.5 ps and tau_y = 25.4 ps, from the run's .op) offsets the effect of Rp and Cp (2 Cp Ls Rs + Ls^2/Rp, about +4.0e-19 ohm s^2), so in band the port looks like Rs + j w Ls and the one-port case cannot find the two parallel elements. The predicted equivalent circuit is within 16.9 % of the simulation up to 1.2 GHz. The comparisons of Rp, Cp, w0 and Q fail and are kept on the pending list. Checking them needs a case with the loop broken at y, which is not built.

DC level of d3
--------------

At DC R4 carries no current, so M3 is diode-connected with VGS3 = V(d3). M4's gate sits at V(vbp), so VSG4 = vdd - V(vbp) and VSD4 = vdd - V(d3). The active inductor's port sinks M9's current from d3, so the level of d3 comes from KCL with the port included:

    I4(V(d3)) = I3(V(d3)) + I9(V(d3))

I9 comes from the active inductor's own DC chain at the given V(d3). M8 conducts with VGS8 = V(d3) and VDS8 = V(x), and the diode M7 carries I8 and sets V(x) = vdd - VSG7. M10 mirrors it with VSG10 = VSG7 and VSD10 = vdd - V(y). I10 flows through R6 and the diode M11, so V(y) = VGS11 + I10 R6, and M9 with R5 meets VGS9 + I9 R5 = V(y), with its source at I9 R5 above vss. Each loop, and KCL at d3, is solved by bisection with 40 halvings inside a bracket. ``chimatch::dcpoint::port`` gives the chain at a given V(d3), and ``chimatch::dcpoint::solve`` gives V(d3), I3, I4, I9, I5, V(x) and V(y). M5 is read at VGS5 = V(d3) with VDS5 at the out level that the caller gives, because the solution does not compute the out level. A search that brackets no root fails with its ends and the residual at each end.

Device currents come from the table's single finger, scaled by total width over the finger width. At the block's bias at tt_27 (VSG4 0.878 V and VSD4 1.111 V, VGS3 0.684 V and VDS3 0.683 V, from ``tclsh bin/chimatch op --corner tt_27``), the table scaled to M4 (pfet_01v8, 180 um in 36 fingers) gives 0.1 % more current than one schematic instance with nf = 36, and scaled to M3 (nfet_01v8_lvt, 120 um in 24 fingers) 0.5 % more, in the cases ``dcpoint-fingers-M4`` and ``dcpoint-fingers-M3`` of tests/dcpoint.test, which hold each within 10 %. With ``set ngbehavior=hsa`` a multi-finger instance at tt draws what its separate fingers draw. Before that line was set, the same cases gave 8.4 % and 4.5 % less at the first cut's bias, which was a difference of the schematic's instance and not of the table.

The .op case in tests/dcpoint.test (``dcpoint-op-tt_27`` and ``dcpoint-op-ss_80``) runs the schematic netlist, reads V(vbp) and the out level from the same .op, and reads R5 = V(s9)/I9 and R6 = (V(y) - V(z))/I10 from it. The tables come from tests/cases/dcpoint_devices.tcl. The tolerances are 10 % on currents and 20 mV on V(d3), and V(x) and V(y) are printed without a tolerance. ``tclsh tests/dcpoint.test`` printed:

.. list-table::
   :header-rows: 1

   * - corner
     - quantity
     - procedure
     - .op
     - difference
   * - tt_27
     - I3
     - 1.271 mA
     - 1.281 mA
     - -0.8 %
   * - tt_27
     - I4
     - 1.644 mA
     - 1.639 mA
     - +0.3 %
   * - tt_27
     - I9
     - 0.3733 mA
     - 0.3584 mA
     - +4.1 %
   * - tt_27
     - I5
     - 1.924 mA
     - 1.939 mA
     - -0.8 %
   * - tt_27
     - V(d3)
     - 0.6836 V
     - 0.6846 V
     - -1.1 mV
   * - ss_80
     - I3
     - 1.458 mA
     - 1.490 mA
     - -2.1 %
   * - ss_80
     - I4
     - 1.895 mA
     - 1.909 mA
     - -0.7 %
   * - ss_80
     - I9
     - 0.4366 mA
     - 0.4187 mA
     - +4.3 %
   * - ss_80
     - I5
     - 2.164 mA
     - 2.211 mA
     - -2.1 %
   * - ss_80
     - V(d3)
     - 0.7125 V
     - 0.7139 V
     - -1.4 mV

At the .op's own V(d3) the port alone gives I9 5.2 % high at tt_27 and 5.5 % high at ss_80. The currents of M3, M4 and M5 lie within 2.1 % of the .op, and I9 runs 4 to 6 % high. The case's table holds 5 um fingers only, while the active inductor is drawn in 2 um fingers, which carry less current per um (``tables-narrow-1``). Every current holds the 10 % of the prediction rows with a margin of at least 4.5 %.

IIP3-optimal split
------------------

A is the gain from ``in`` to d2 (M6's gate) and B the magnitude of the gain from ``in`` to d3 (M5's gate). RL is the load, and K5 and K6 are the third-order coefficients of M5 and M6, the tables' d3id/6 scaled to the device width. "A CMOS 3.5 GHz Bandwidth Low Noise Amplifier Using Active Inductor", section 2.5, defines X = RL (gm5 B + gm6 A) and Y = 1 + gm6 RL (equation 21). Its equation 20 as printed does not balance in units, so ``chimatch::split::aip3`` follows the paper's method of equation 19, the derivatives of the DC relation of ``out`` against ``in`` with both devices in saturation, keeping third-order terms only and leaving out gmb6:

    alpha1 = X/Y,  alpha3 = RL (K6 (A Y - X)^3 + K5 B^3 Y^3)/Y^4,  AIP3 = sqrt(4/3 |alpha1/alpha3|)

Equation 22 is the zero of the factor 2(A Y - X) + A Y in the printed denominator of equation 20, which gives A = 2 RL gm5 B/(3 + gm6 RL), returned by ``chimatch::split::optimal``. ``chimatch::split::cancelling`` returns the noise-cancelling split A = gm5 RL B, at which M6's gate and source move together, and ``chimatch::split::greatest`` the candidate with the greatest AIP3. Each reports A/B, the CG share of the output gain gm6 A/(gm5 B + gm6 A), and A over the cancelling A. The split of equation 22 is reported only and never chosen, because it falls to 2/(3 + gm6 RL) of the cancelling A and gives up the cancellation of M2's noise.

The two-tone case in tests/split.test runs the schematic netlist at tt_27 with tones at 1.0 and 1.01 GHz at -40 dBm, a 30 ns settle and a 100 ns window. The split is moved by R3's length in copies of the netlist, with the length for each target A taken from a straight line of A against length through two .op runs. At the block's .op gm5 = 21.7 mS, gm6 = 18.9 mS, B = 5.535 and A = 4.634 at 1 GHz. Equation 22 gives A = 3.044, which is 0.51 of the cancelling A of 6.008, and the block sits at 0.77. The output stage's AIP3 is ``aip3`` at each run's measured A and B, converted to available power at a matched input. ``tclsh tests/split.test`` printed:

.. list-table::
   :header-rows: 1

   * - point
     - R3 length
     - A
     - B
     - A over the cancelling A
     - two-tone IIP3
     - output stage AIP3
   * - 0.7 times equation 22
     - 1.356 um
     - 2.011
     - 5.613
     - 0.33
     - -13.64 dBm
     - -5.56 dBm
   * - equation 22
     - 2.868 um
     - 3.041
     - 5.602
     - 0.50
     - -13.30 dBm
     - -5.27 dBm
   * - 1.4 times equation 22
     - 4.883 um
     - 4.273
     - 5.584
     - 0.71
     - -12.94 dBm
     - -4.83 dBm

The figures come from the run after the case's window was moved to edges between grid points, as the sign-off two-tone bench's was (bench manual, The IIP3 cross-check). The window that dropped the point at 30 ns gave each IIP3 0.04 dB higher.

IIP3 does not peak at the split of equation 22 and rises by 0.7 dB towards the cancelling split. The expansion of equation 19 predicts the same direction at this block, because K5 and K6 are both negative and no real split cancels the third-order terms. The case that asserts a peak at the split, ``split-twotone-2``, fails and is kept on the pending list. The block's IIP3 lies about 8 dB below the output stage's own, so it is set before the output stage.

Constant-gm bias cell
---------------------

The bias cell ``bias_cgm`` (xschem/bias_cgm.sch, layout/bias_cgm.tcl) is a beta multiplier whose current makes gm of its devices a ratio of resistors, so that the gm of every device biased from it holds over process and temperature better than a bias from a resistor and a diode. It replaces the first cut's ``bias_simple`` in the block. Its outputs are vbn, which biases M1 through R7 and M12 directly, and vbp, which biases M4 through R8.

.. list-table::
   :header-rows: 1

   * - device
     - kind and size
     - role
   * - MCA
     - nfet_01v8, 1.2/1.2 um
     - core diode, gate nr
   * - MCB1 to MCB4
     - nfet_01v8, 1.2/1.2 um each
     - core device of K = 4, source at ns
   * - RREFX, RREFH
     - res_xhigh_po_1p41 of 0.76 um in series with res_high_po_0p69 of RREFH.l
     - core resistor from ns to vss
   * - MPA1 to MPA4, MPB1 to MPB4
     - pfet_01v8, 5/0.5 um each
     - 1:1 mirror that closes the loop, diode pr
   * - MPN1 to MPN4, MON
     - pfet_01v8 5/0.5 um each, nfet_01v8 2/0.15 um
     - copy of the core current into a diode drawn like one finger of M1 and M12
   * - MNP, RP, MOP
     - nfet_01v8 1.2/1.2 um, res_xhigh_po_0p35 of RP.l, pfet_01v8 5/0.15 um
     - vbp diode, drawn like one finger of M4, fed by a copy of the core current and by RP
   * - RFN, CFN, RFP, CFP
     - res_xhigh_po_0p35 of 40 um, cap_mim_m3_1 of 25 x 25 um
     - gate-line filters of vbn (to vss) and vbp (to vdd)
   * - MSG, MSD, MSU
     - pfet_01v8 0.84/2 um, nfet_01v8 0.84/4 um, nfet_01v8 0.84/2 um
     - start-up: an inverter from nr drives MSU, which pulls pr low while the core is off

The core runs where VGS(MCA) - VGS(MCB) = I R, with MCB four times as wide as MCA. The res_high_po segment flattens the resistor's temperature coefficient. Note that ngspice 45 leaves the model card's body coefficient out of res_xhigh_po, so the simulated resistor differs from the kit's description by that coefficient over temperature. The start-up devices need finger widths of at least 0.8 um for the layout generator's bar wiring, so they are drawn at 0.84 um with the lengths doubled against a first study at 0.42 um.

Prediction and sizing
~~~~~~~~~~~~~~~~~~~~~

``chimatch::bias::solve`` finds the cell's nets from the tables. The core is searched in the voltage across its resistor, from 5 mV upwards in steps of 20 mV, and the first sign change of the loop residual (what MPB delivers less what MCA takes, with MPA carrying V(ns)/R and MCB setting nr) is refined by regula falsi. Below the running state the residual is positive, so the zero-current state is never taken. The mirrors then set nb (vbn) and pb (vbp), where MOP feeds MNP and RP. tests/bias.test holds the solution on square-law tables against the closed form I = 1 / (2 k R^2) and its mirrors within 1e-3.

``chimatch bias`` sizes the cell from the branch currents of the design at tt_27, which design/sizes.tcl keeps in its targets array (M2 347.1 uA and M4 1640 uA, the first cut's currents as predicted with its simple bias). It finds the vbn that gives M2 its current through M12 and the vbp that gives M4 its current, then the length of RREFH for which the cell gives that vbn, and the length of RP for which it gives that vbp, both rounded to the 5 nm grid. ``chimatch bias --write`` puts the lengths into design/sizes.tcl. The run for this chapter chose vbn 0.8083 V, vbp 0.9201 V, RREFH.l = 10.590 um and RP.l = 25.070 um.

The gate lines must filter a decade below 100 MHz. ``chimatch bias`` prints each line's corner 1/(2 pi R C) from the resistor and capacitor tables at tt_27 and fails above 10 MHz:

.. list-table::
   :header-rows: 1

   * - line
     - resistor
     - capacitor
     - corner
   * - vbn
     - RFN, 294.8 kohm
     - CFN, 1.265 pF
     - 0.427 MHz
   * - vbp
     - RFP, 294.8 kohm
     - CFP, 1.265 pF
     - 0.427 MHz

Currents and gm over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below is the .op of the extracted block, from ``tclsh bin/chimatch bias --netlist build/extracted/chimatch_lna.spice`` on the tables, netlists and layout of the commit that adds this chapter. Each gm is followed by its change against tt_27. The tool's prediction in the same run agrees with every current and gm of the table within 0.4 % and with vbn and vbp within 0.5 mV, and ``make check`` holds the prediction against the .op of the extracted block at all seven corners within 1.2 % in every current and gm.

.. list-table::
   :header-rows: 1

   * - corner
     - core (uA)
     - MON (uA)
     - MOP (uA)
     - vbn (V)
     - vbp (V)
     - gm1 (mS)
     - gm2 (mS)
     - gm3 + gm4 (mS)
     - gm5 (mS)
     - supply (mA)
   * - tt_27
     - 33.20
     - 32.86
     - 36.47
     - 0.8087
     - 0.9198
     - 2.125
     - 5.627
     - 27.62
     - 21.71
     - 4.484
   * - ss_80
     - 45.41
     - 44.96
     - 46.96
     - 0.8553
     - 0.9091
     - 2.015 (-5.2 %)
     - 5.894 (+4.8 %)
     - 27.03 (-2.1 %)
     - 20.60
     - 5.184
   * - ff_m20
     - 24.16
     - 23.90
     - 28.33
     - 0.7685
     - 0.9424
     - 2.265 (+6.6 %)
     - 6.031 (+7.2 %)
     - 29.77 (+7.8 %)
     - 24.31
     - 4.272
   * - sf_m20
     - 25.57
     - 25.16
     - 28.48
     - 0.7605
     - 0.7886
     - 2.123 (-0.1 %)
     - 5.563 (-1.1 %)
     - 26.13 (-5.4 %)
     - 20.73
     - 3.472
   * - sf_80
     - 41.36
     - 41.17
     - 43.91
     - 0.7647
     - 0.9237
     - 2.158 (+1.5 %)
     - 5.787 (+2.9 %)
     - 27.99 (+1.3 %)
     - 21.87
     - 5.401
   * - fs_m20
     - 26.25
     - 25.82
     - 30.00
     - 0.8569
     - 0.9238
     - 2.064 (-2.9 %)
     - 5.415 (-3.8 %)
     - 27.02 (-2.2 %)
     - 21.36
     - 3.675
   * - fs_80
     - 42.95
     - 42.74
     - 46.16
     - 0.8634
     - 1.0501
     - 2.124 (-0.1 %)
     - 5.657 (+0.5 %)
     - 28.33 (+2.6 %)
     - 22.06
     - 5.625

The project's target is gm1, gm2 and gm3 + gm4 within 5 % of tt_27 at every corner. The cell meets it at 16 of 21 points. The misses are gm1 at ss_80 (-5.2 %), gm1, gm2 and gm3 + gm4 at ff_m20 (+6.6, +7.2 and +7.8 %) and gm3 + gm4 at sf_m20 (-5.4 %), and each stands on the pending list as a ``predict:CORNER:VIEW:spread(gmN)`` row for the tool's prediction and for the extracted block. ``chimatch bias`` fails on a miss that is not listed and on a listed row that holds. One lever was tried: M12 was moved from 5 um fingers (16) into 2 um fingers (44) like MON and M1, because a 2 um finger and a 5 um finger track differently over the corners. The tool predicted gm2 at ff_m20 at +27.4 % with the 5 um fingers and +7.4 % with the 2 um fingers.

Supply current
~~~~~~~~~~~~~~

The loop raises every current at 80 C, where the core resistor has fallen. The .op supply current of the extracted block (table above) is highest at fs_80 with 5.625 mA, and the 80 C corners give 5.184 (ss_80), 5.401 (sf_80) and 5.625 mA (fs_80), so all lie under the 6 mA row. On the schematic the start-up bench's .op (``tclsh bin/chimatch sim benches/startup.sp --corner C``) gives 5.240, 5.500 and 5.531 mA at ss_80, sf_80 and fs_80. Before every run set ``ngbehavior=hsa`` it gave 5.520, 5.938 and 5.944 mA, because each multi-finger instance took the model bin of its total width. The schematic's remaining difference from the extracted block at these corners comes from the kit's corner shift of the threshold, which it computes from an instance's whole width. The dc bench of the sign-off judges the row on the extracted block.

Start-up
~~~~~~~~

benches/startup.sp is the sign-off bench of the row ``startup``. It takes the intended values from an .op of the same deck, the voltage across the core resistor V(ns) and the supply current, and requires V(ns) above 50 mV there, so that an .op in the zero-current state (well under 1 mV) cannot serve as the reference. It then runs four transients: a supply ramp from 0 in 1 us, a ramp in 10 ms, a dropout from full supply (0 V within 50 ns, held 1 us, restored within 50 ns), and a release from the zero-current state, in which switches hold nr at vss and pr at vdd for the first microsecond at full supply. Each run passes only if every sample of its closing window (the last 20 us, the last 1 ms of the slow ramp, and 180 to 200 us after the release) lies within 10 % of the .op value in V(ns) and in the supply current, so a bias that stays off, settles at a wrong current or oscillates fails. ``started`` is 1 only if all of them pass. The windows open late because the 100 nF DC blocks at in and out take some 50 us to settle the supply current after a ramp, and longer after the release, where in and out start from the levels of a block without bias.

Once the loop runs, the start-up circuit draws almost nothing. In the .op of the extracted block (the runs of ``make check`` for this chapter at all seven corners) the inverter MSG and MSD carries at most 0.73 nA (ff_m20) and MSU at most 2.2 pA (sf_80), against a reference current of 24 to 45 uA, so both stay far below 1 % of it.

The bench reads only V(ns) and the supply current, because the extracted netlist renumbers devices. ``signoff sim signoff/lna.toml startup --corner ff_m20`` gave started = 1 on the extracted block, and the sign-off run of the commit that adds this chapter gives 1 at all seven corners.

The planted fault tests/faults/startup_removed.patch removes the start-up circuit (MSG, MSD and MSU) from the schematic and the layout. On the schematic at ff_m20 the core then stays off after the 1 us ramp and after the release (``tclsh tests/startup.test``), but it settles after the 10 ms ramp, because leakage starts the core during the ramp, so the case that requires the slow ramp to fail is kept as a listed miss. On the extracted block the 1 us ramp starts the core without the start-up circuit at every corner, and only the release from the zero-current state tells the two apart.

Prediction of the DC point
--------------------------

``chimatch predict --corner C`` solves the block's DC point from design/sizes.tcl, the corner's device table and its resistor table, prints a short table and writes build/predict/C.tsv in the units of the .op table. Every node is found by bisection with 40 halvings inside a bracket of physical voltages, in this order:

1. The bias cell, as in the chapter below. RFN, RFP, R7 and R8 carry no DC current, so the gates of M1 and M12 sit at V(vbn) and the gate of M4 at V(vbp).
2. The boost device. M1 at VGS = V(vbn) is loaded by R1, so (vdd - V(g2))/R1 = ID(M1) with VDS = V(g2).
3. The input node. At each V(in) the sink M12 with R12 gives I12 (its source solved with VSB = V(s12)), and M2 with R3 gives I2 (its drain solved with VSB = V(in)). V(in) is where I2 = I12, because the coupling capacitors block every other DC path.
4. The node d3 with the active inductor's port, as in the chapter above.
5. The output node, where M6 (VSB = V(out)) passes what M5 sinks at VGS = V(d3).

The supply current is the sum of MPA, MPB, MPN, MOP, M1, M2, M4, M6, M7 and M10. MDEC has no drain-source voltage, is drawn at L = 10 um outside the table, and is predicted to carry nothing, and so are the start-up devices MSG, MSD and MSU once the loop runs. The residual of each step changes sign once inside its bracket, and a step whose bracket holds no root fails with its ends. tests/predict.test solves the block on a table in which every device conducts g (VGS - Vt) per finger whatever VDS and VSB, with resistors of a + b L, and holds every net within 0.1 mV and every mirror current and the supply current within 1e-3 of the closed form written in the test. The bias core of that table follows the square law k/2 (VGS - Vt)^2 on a 5 mV grid, because a linear law gives a beta multiplier no running state.

At tt_27 ``tclsh bin/chimatch predict --corner tt_27`` gave:

.. list-table::
   :header-rows: 1

   * - device
     - table device
     - ID (uA)
     - VGS (V)
     - VDS (V)
     - gm (mS)
   * - MCA
     - nfet_01v8@1p2
     - 31.9
     - 1.121
     - 1.121
     - 0.108
   * - MCB
     - nfet_01v8@1p2
     - 33.2
     - 0.899
     - 0.474
     - 0.233
   * - MPA
     - pfet_01v8
     - 33.2
     - 1.104
     - 1.104
     - 0.372
   * - MPB
     - pfet_01v8
     - 31.9
     - 1.104
     - 0.679
     - 0.359
   * - MPN
     - pfet_01v8
     - 32.9
     - 1.104
     - 0.992
     - 0.369
   * - MON
     - nfet_01v8@2
     - 32.9
     - 0.808
     - 0.808
     - 0.385
   * - MNP
     - nfet_01v8@1p2
     - 31.5
     - 1.121
     - 0.920
     - 0.107
   * - MOP
     - pfet_01v8
     - 36.5
     - 0.880
     - 0.880
     - 0.321
   * - M1
     - nfet_01v8@2
     - 198.5
     - 0.808
     - 1.651
     - 2.117
   * - M12
     - nfet_01v8@2
     - 347.1
     - 0.724
     - 0.735
     - 5.821
   * - M2
     - nfet_01v8
     - 347.1
     - 0.832
     - 0.848
     - 5.635
   * - M3
     - nfet_01v8_lvt
     - 1281.0
     - 0.684
     - 0.684
     - 14.310
   * - M4
     - pfet_01v8
     - 1640.0
     - 0.880
     - 1.116
     - 13.230
   * - M5
     - nfet_01v8_lvt
     - 1938.0
     - 0.684
     - 0.734
     - 21.620
   * - M6
     - nfet_01v8
     - 1938.0
     - 0.933
     - 1.066
     - 18.870
   * - M7
     - pfet_01v8@2
     - 84.1
     - 1.006
     - 1.006
     - 0.437
   * - M8
     - nfet_01v8_lvt@4
     - 84.1
     - 0.684
     - 0.794
     - 0.944
   * - M9
     - nfet_01v8@2
     - 359.4
     - 0.876
     - 0.539
     - 3.665
   * - M10
     - pfet_01v8@2
     - 144.1
     - 1.006
     - 0.778
     - 0.801
   * - M11
     - nfet_01v8@2
     - 144.1
     - 0.816
     - 0.816
     - 1.632

The repeated instances count as one device (MCB, MPA, MPB and MPN are four each). The nets are V(vbn) 0.808, V(vbp) 0.920, V(g2) 1.651, V(in) 0.819, V(s12) 0.084, V(d2) 1.667, V(d3) 0.684 and V(out) 0.734 V, and the supply current is 4.487 mA.

Small-signal prediction
-----------------------

From the DC point, ``chimatch predict`` goes on to the block's small-signal figures and prints them after the DC table. It also writes them to build/predict/C_response.txt. Each transistor takes gm, gmb and gds at its predicted bias, its gate capacitances with the overlap added (Cgs + Cgso + Cgb, Cgd + Cgdo), and its junction capacitances. The resistors come from the resistor table, and C1, C3, C4 and CX from the capacitor table, times their repeated instances.

The block is written as three sets of nodal equations at each frequency, and each set is solved with complex numbers (``chimatch::response::linear``):

.. list-table::
   :header-rows: 1

   * - set
     - nodes
     - what it holds
   * - input
     - in, g2, d2
     - the source, M2 with its body, M1 driving g2 from g1 behind C1, R1, R3, the sink M12 degenerated by R12, and the gates of M3 and M4 behind C3 and C4 as capacitance at in
   * - d3
     - d3, x, y, z
     - the pair's drive from in, gds3 and gds4, the active inductor device by device (M9 degenerated by R5), M5's gate with a Miller factor
   * - out
     - out
     - the follower M6 from d2, M5 from d3, and the load

The input set sees in as unilateral, so d3 and out do not load it except through the Miller capacitance at the pair's gates. The source and load are 50 ohm. By default, the package of the benches stands between them and the die: 1 nH and 0.1 ohm in series, with 150 fF from in and from out to ground. S11 is taken at the board side of the package, and S21 is twice the voltage at the board's load over the source EMF. The supply bond wires are left out. That costs S11 at 1.2 GHz. In ``response-supply-1`` the schematic at tt_27 gives 64.6 - 14.0j ohm at the board with the bench's supply wires and 79.9 - 10.1j ohm without them, while the prediction gives 78.2 - 18.4j ohm (S11 of -15.14, -12.31 and -11.71 dB).

An extracted netlist can be given with ``--netlist``. Its wiring capacitors are then added to the prediction (``chimatch::response::wiring``), on in, g1, g2, d2, g3, g4, d3, x, y, z and out. A wire between in and a gate behind its coupling capacitor adds to that capacitor. A wire between two other nets counts whole at both ends, as if the far end were at AC ground.

Noise factor
~~~~~~~~~~~~

The noise factor at 0.2, 0.6 and 1.2 GHz is the sum of the terms of the noise-factor procedures, with gamma and the flicker share of each device read from the noise table at its gm/ID. The input conductance comes from Zin at the die, and the mismatch delta from the two paths' gains, each computed with the other path turned off. The terms are listed in the table below.

.. list-table::
   :header-rows: 1

   * - term
     - sources
     - procedure
   * - pair
     - M3 and M4, flicker included
     - ``noisefactor::cs_pair``
   * - inductor_m7 to inductor_m11, inductor_r5, inductor_r6
     - the active inductor, source by source
     - ``noisefactor::inductor_noise``, then ``active_inductor``
   * - r3
     - the CG load
     - ``noisefactor::r3``
   * - sink
     - M12 and R12
     - ``noisefactor::input_sink``
   * - output
     - M5, M6 and the load
     - ``noisefactor::output_stage``
   * - bias_pair, bias_r7
     - R4 and R8 at the pair's gates, R7 at M1's gate
     - ``noisefactor::bias_resistor``, ``uncancelled``
   * - residual
     - M1, M2 and R1, left over by the mismatch
     - ``noisefactor::uncancelled``, then ``residual``

``noisefactor::inductor_noise`` gives the short-circuit noise current that each source of the active inductor puts into d3. The noise of M7 and M8 reaches x and is carried to y by M10 and to the port by M9. The noise of M10, R6 and M11 starts at y. M9's own noise and R5's reach the port divided by M9's degeneration. The nodes x and y keep their capacitances, so the terms fall with frequency. In tests/cancellation.test at tt_27 and 0.6 GHz, the equation with the devices' .op values gives 6.338e-22 A²/Hz against 6.434e-22 A²/Hz measured at the held port. For M7, M8 and M10, each more than 10 % of the inductor's noise, the term agrees with the block's .noise share within 6.4 % (limit 30 %).

At tt_27 on the schematic, ``chimatch predict`` gives the active inductor 0.76 of the source's noise at 0.6 GHz, against 0.90 for the CS pair. M8 alone gives 0.41, because its noise reaches the port with the whole loop gain of M10 and M9.

Two-tone products
~~~~~~~~~~~~~~~~~

IIP3 is predicted for tones at 1.0 and 1.01 GHz of -40 dBm each (``chimatch::response::intermod``). Each device's drain current is expanded to third order in its gate and drain voltages (VSG and VSD for the pfets). The derivatives along VGS are the table's d2id and d3id. Those along VDS, and the mixed ones, are central differences of gm, gds and d2id one VDS grid step apart. The body effect and the capacitances are taken as linear.

1. The linear sets give every device's control voltages at f1 and f2.
2. Each device's second-order currents, at f2 - f1 and at 2 f1, are injected into its nodes. Solving the sets at those frequencies gives second-order voltages at every node.
3. Each device's current at 2 f1 - f2 is the sum of two parts. The first is its own third-order term. The second is its second-order term mixing the fundamental with the second-order voltages of step 2. Each device's current is solved alone to ``out``, so its part and phase are known.
4. IIP3 is the tone level plus half the ratio, in dB, of the fundamental to the summed IM3 at out.

The VDS terms matter. A first form with the VGS derivatives alone, never committed, put the tone difference at d3 4.7 dB above the run of tests/pathtone.test, and IM3 at out 5.2 dB above it. At -40 dBm per tone the prediction swings x by 38 mV and y by 49 mV, so the drains of the active inductor's devices move as much as their gates.

Linearity budget
~~~~~~~~~~~~~~~~

``chimatch predict --corner tt_27`` prints the following budget for the schematic's sizes, as IM3 at out in dBm into 50 ohm at -40 dBm per tone:

.. list-table::
   :header-rows: 1

   * - device
     - own third order
     - second order mixing
     - sum
   * - M5
     - -90.5
     - -77.2
     - -75.6
   * - M8
     - -94.0
     - -81.9
     - -80.0
   * - M7
     - -99.1
     - -86.3
     - -84.9
   * - M10
     - -93.5
     - -90.0
     - -85.9
   * - M9
     - -99.8
     - -93.6
     - -91.2
   * - M11
     - -128.5
     - -93.9
     - -93.8
   * - M2
     - -109.1
     - -97.6
     - -100.3
   * - M6
     - -160.5
     - -113.7
     - -113.8
   * - M3
     - -116.2
     - -116.4
     - -123.6
   * - M4
     - -133.3
     - -122.3
     - -124.8
   * - M1
     - -138.3
     - -123.6
     - -125.3

The CS path sums to -79.5 dBm, and the CG path to -99.0 dBm. The total is -78.8 dBm, and IIP3 is -12.76 dBm. The mixing terms are 10 to 14 dB above each device's own third-order term. Most of the second-order voltage at d3 (-59.5 dBV at the tone difference) comes from the active inductor. The CS pair's own second-order currents nearly cancel, because M3 and M4 draw theirs in opposite directions. Step 8 starts from this budget. Less swing at d3, or a linearized active inductor, acts on the four largest terms. The CG path and the pair lie 20 dB below.

tests/pathtone.test holds the prediction against three transient runs of the schematic at tt_27. The runs use cosine tones of -40 dBm each behind 50 ohm, with no package. The first run is the whole block. The second is the CS path alone, with d2 held at AC ground by 1 uF inside a copy of the netlist. The third is the CG path alone, with C3 and C4 returned to the sources of M3 and M4. Each phasor is read over a window of exactly 100 ns. The project's tolerance is 2 dB and 30 degrees. The table gives the figures that ``make test`` printed with ``set ngbehavior=hsa`` in the run folders.

.. list-table::
   :header-rows: 1

   * - run
     - figure
     - run
     - prediction
   * - whole block
     - IM3 at out
     - -78.69 dBm, -171.3 deg
     - -78.99 dBm, 178.4 deg
   * - whole block
     - IIP3
     - -12.83 dBm
     - -12.69 dBm
   * - whole block
     - d3 at f2 - f1
     - -59.79 dBV, -179.1 deg
     - -59.56 dBV, 179.4 deg
   * - whole block
     - d3 at 2 f1
     - -65.95 dBV, 60.7 deg
     - -66.22 dBV, 51.2 deg
   * - CS path alone
     - IM3 at out
     - -80.64 dBm, -161.3 deg
     - -80.97 dBm, -170.8 deg
   * - CS path alone
     - IIP3
     - -14.44 dBm
     - -14.44 dBm
   * - CS path alone
     - d3 at f2 - f1
     - -59.54 dBV, -179.1 deg
     - -59.46 dBV, 179.5 deg
   * - CS path alone
     - d3 at 2 f1
     - -65.75 dBV, 65.9 deg
     - -66.33 dBV, 57.5 deg
   * - CG path alone
     - IM3 at out
     - -88.51 dBm, 158.5 deg
     - -88.78 dBm, 159.2 deg
   * - CG path alone
     - IIP3
     - -11.77 dBm
     - -11.46 dBm

Every figure holds except the tones at d3 with the CG path alone. There the run gives -130.03 and -104.29 dBV and the prediction, with no path from in to d3, gives exactly zero. Both are listed as misses. Before every run set hsa, the CS path's IM3 missed by 2.02 dB and 20.0 degrees, because M1, M2 and M12 took the bins of their total widths. It now holds within 0.33 dB and 9.5 degrees. The phasor sum of the two single-path IM3 figures is -78.14 dBm, 0.55 dB above the whole block.

Check against the operating point
---------------------------------

``chimatch check --corner C [--netlist FILE]`` runs the prediction and an .op of the schematic netlist (or of the given one, such as build/extracted/chimatch_lna.spice) at the same corner, and prints one row per figure with the predicted and simulated value, the difference, the tolerance and the state. The tolerances are set once, in ``chimatch::check::tolerances``:

.. list-table::
   :header-rows: 1

   * - figure
     - tolerance
     - set by
   * - gm of every transistor
     - 10 % of the .op, at least 1 uS
     - the specification's acceptance
   * - drain current of every transistor
     - 10 % of the .op, at least 10 nA
     - the project
   * - supply current
     - 10 % of the .op
     - the project
   * - net voltages (vbn, vbp, g2, in, s12, d2, d3, out)
     - 50 mV
     - the project
   * - S21 at 0.6 GHz
     - 2 dB
     - the specification's acceptance
   * - S11 at 0.1, 0.6 and 1.2 GHz
     - 3 dB
     - the project
   * - NF at 0.2, 0.6 and 1.2 GHz
     - 0.5 dB
     - the project
   * - IIP3
     - 3 dB
     - the project

The check finds each simulated transistor's design name through the schematic. A transistor is known by its flavour, its gate net and the pair of its drain and source nets, with nets inside a subcircuit named instance_net as Magic names them, so the separate fingers of the extracted block add up to their transistor. A simulated device that matches none, or two schematic transistors on the same nets, fail the check.

Unless ``--dc-only`` is given, the check also runs benches/sp.sp, benches/noise.sp and benches/twotone.sp on the same netlist, at the same time as the .op and one thread each. IIP3 is the deck's tone level plus half the difference between the fundamental and IM3 at the board's load. The least Rollett K from 0.05 to 6 GHz is printed beside these rows without a prediction. On an extracted netlist the small-signal prediction takes that netlist's wiring capacitance. A check with ``--dc-only`` fails on a listed bench figure of its corner and view, because it cannot hold it.

A figure that misses must stand in signoff/pending as predict:CORNER:VIEW:FIGURE, with VIEW schematic or extracted (for example predict:tt_27:schematic:M1.id), and ``check`` shows it as listed. It exits with 1 when a miss is not listed, when a listed figure holds, and when a listed figure is no longer checked, so the list stays true in both directions. CI runs ``make check``, which checks tt_27, ss_80 and ff_m20 on the schematic and tt_27 on the extracted block with the benches, and the other six corners on the extracted block at DC only, all side by side, so that every listed row is held in every landing. The check reads IIP3 from the upper level (-40 dBm per tone) of the two-tone bench.

The six runs below describe the first cut with its simple bias cell (RREFN into the diode MREFN, RREFP under the diode MREFP), before the constant-gm cell replaced it. The runs with the constant-gm cell are summed up in the chapter on that cell. The six runs were made with ``tclsh bin/chimatch check --corner C`` and ``tclsh bin/chimatch check --corner C --netlist build/extracted/chimatch_lna.spice`` on the tables, netlists and layout of the commit that adds this chapter. Each entry is the difference from the .op, relative for currents and gm and in mV for nets. An entry marked listed misses its tolerance and stands on the pending list.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_27 schematic
     - ss_80 schematic
     - ff_m20 schematic
     - tt_27 extracted
     - ss_80 extracted
     - ff_m20 extracted
   * - MREFN.id
     - -0.1 %
     - -0.1 %
     - -0.1 %
     - -0.1 %
     - -0.1 %
     - -0.1 %
   * - MREFN.gm
     - -0.3 %
     - -0.3 %
     - -0.6 %
     - -0.4 %
     - -0.3 %
     - -0.6 %
   * - MREFP.id
     - -1.0 %
     - -0.8 %
     - -1.1 %
     - -0.3 %
     - -0.3 %
     - -0.3 %
   * - MREFP.gm
     - -0.8 %
     - -1.5 %
     - +0.6 %
     - -0.3 %
     - -0.4 %
     - -0.4 %
   * - M1.id
     - -18.6 % (listed)
     - -16.6 % (listed)
     - -39.4 % (listed)
     - -0.2 %
     - -0.1 %
     - -0.2 %
   * - M1.gm
     - -8.4 %
     - -9.6 %
     - -37.7 % (listed)
     - -0.4 %
     - -0.3 %
     - -0.6 %
   * - M12.id
     - -8.6 %
     - -12.7 % (listed)
     - +12.8 % (listed)
     - +0.6 %
     - +0.6 %
     - +0.4 %
   * - M12.gm
     - -1.1 %
     - -10.1 % (listed)
     - +18.9 % (listed)
     - +0.1 %
     - +0.1 %
     - -0.2 %
   * - M2.id
     - -8.6 %
     - -12.7 % (listed)
     - +12.8 % (listed)
     - +0.6 %
     - +0.6 %
     - +0.4 %
   * - M2.gm
     - +2.1 %
     - -5.8 %
     - +17.0 % (listed)
     - +0.0 %
     - +0.1 %
     - -0.6 %
   * - M3.id
     - -3.2 %
     - -3.2 %
     - +0.8 %
     - -0.2 %
     - -0.3 %
     - -0.2 %
   * - M3.gm
     - -2.6 %
     - -2.2 %
     - -0.6 %
     - -0.5 %
     - -0.4 %
     - -0.5 %
   * - M4.id
     - -3.6 %
     - -3.0 %
     - -4.0 %
     - -0.2 %
     - -0.2 %
     - -0.1 %
   * - M4.gm
     - -1.8 %
     - -2.6 %
     - -0.1 %
     - -0.2 %
     - -0.3 %
     - -0.2 %
   * - M5.id
     - -3.1 %
     - -3.2 %
     - +0.5 %
     - -0.2 %
     - -0.3 %
     - -0.2 %
   * - M5.gm
     - -2.6 %
     - -2.2 %
     - -0.9 %
     - -0.5 %
     - -0.4 %
     - -0.5 %
   * - M6.id
     - -3.1 %
     - -3.2 %
     - +0.5 %
     - -0.2 %
     - -0.3 %
     - -0.2 %
   * - M6.gm
     - +5.8 %
     - +7.2 %
     - +1.7 %
     - -0.5 %
     - -0.3 %
     - -0.4 %
   * - M7.id
     - -6.0 %
     - -5.9 %
     - -2.2 %
     - -0.2 %
     - -0.3 %
     - -0.2 %
   * - M7.gm
     - +1.4 %
     - +0.6 %
     - +18.9 % (listed)
     - -0.2 %
     - -0.2 %
     - -0.2 %
   * - M8.id
     - -6.0 %
     - -5.9 %
     - -2.2 %
     - -0.2 %
     - -0.3 %
     - -0.2 %
   * - M8.gm
     - -4.9 %
     - -4.4 %
     - -3.0 %
     - -0.5 %
     - -0.4 %
     - -0.5 %
   * - M9.id
     - -5.3 %
     - -2.2 %
     - -18.4 % (listed)
     - +0.1 %
     - +0.1 %
     - +0.3 %
   * - M9.gm
     - -2.6 %
     - -2.5 %
     - -22.1 % (listed)
     - -0.2 %
     - -0.3 %
     - -0.2 %
   * - M10.id
     - -5.1 %
     - -1.2 %
     - -18.1 % (listed)
     - -0.1 %
     - -0.2 %
     - -0.1 %
   * - M10.gm
     - -6.8 %
     - -5.5 %
     - -13.9 % (listed)
     - -0.1 %
     - -0.2 %
     - -0.1 %
   * - M11.id
     - -5.1 %
     - -1.2 %
     - -18.1 % (listed)
     - -0.1 %
     - -0.2 %
     - -0.1 %
   * - M11.gm
     - -1.7 %
     - -2.0 %
     - -24.1 % (listed)
     - -0.5 %
     - -0.4 %
     - -0.3 %
   * - MDEC.id
     - +0.0 %
     - +0.0 %
     - +0.0 %
     - +0.0 %
     - +0.0 %
     - +0.0 %
   * - MDEC.gm
     - +0.0 %
     - +0.0 %
     - +0.0 %
     - +0.0 %
     - +0.0 %
     - +0.0 %
   * - v(vbn)
     - -0.4 mV
     - -0.4 mV
     - -0.7 mV
     - -0.5 mV
     - -0.5 mV
     - -0.7 mV
   * - v(vbp)
     - -6.4 mV
     - -4.1 mV
     - -6.9 mV
     - +0.5 mV
     - +0.7 mV
     - +0.5 mV
   * - v(g2)
     - +33.0 mV
     - +27.0 mV
     - +102.1 mV (listed)
     - +0.3 mV
     - +0.2 mV
     - +0.3 mV
   * - v(in)
     - +19.8 mV
     - +12.3 mV
     - +86.5 mV (listed)
     - +0.6 mV
     - +0.5 mV
     - +1.3 mV
   * - v(s12)
     - -7.9 mV
     - -12.4 mV
     - +11.3 mV
     - +0.5 mV
     - +0.5 mV
     - +0.4 mV
   * - v(d2)
     - +12.6 mV
     - +19.6 mV
     - -17.9 mV
     - -0.8 mV
     - -0.9 mV
     - -0.7 mV
   * - v(d3)
     - +1.1 mV
     - +2.6 mV
     - +2.9 mV
     - -0.6 mV
     - -0.6 mV
     - -0.6 mV
   * - v(out)
     - +6.0 mV
     - +5.6 mV
     - -11.7 mV
     - +0.2 mV
     - +0.1 mV
     - -0.1 mV
   * - idd
     - -4.6 %
     - -4.5 %
     - -3.7 %
     - -0.1 %
     - -0.2 %
     - -0.1 %

The extracted block agrees with the prediction within 0.6 % in every current and gm and within 1.3 mV in every net at all three corners. The schematic columns of this table and the next were taken while the project's run folders set ``enable_noisy_r`` alone, so ngspice gave each multi-finger instance of the schematic the model bin of its total width, where the sign-off and the extracted block use the bin of one finger. M1 (W = 8 um with nf = 4) then drew 1.25 times the current of its four fingers at tt_27 and 1.72 times at ff_m20, and the schematic misses of these tables follow from that. The runs with every run folder set alike are in the next section.

The small-signal rows of the four full runs of ``make check`` on the tables, netlists and layout of the commit that adds them are below, again with the simple bias cell. Each entry is the prediction, the bench figure and their difference in dB. An entry marked listed stood on the pending list. The noise bench of these runs held its source at 317 K, so each measured NF in this table lies 0.25 to 0.30 dB below its value against a 290 K source. The simple bias cell is gone, so these runs are not repeated.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_27 schematic
     - ss_80 schematic
     - ff_m20 schematic
     - tt_27 extracted
   * - S11 at 0.1 GHz
     - -13.86 / -13.64 (-0.22)
     - -11.04 / -12.32 (+1.27)
     - -34.50 / -31.05 (-3.45, listed)
     - -13.71 / -13.37 (-0.34)
   * - S11 at 0.6 GHz
     - -13.20 / -13.89 (+0.69)
     - -10.57 / -12.44 (+1.87)
     - -26.74 / -24.93 (-1.81)
     - -12.33 / -12.07 (-0.26)
   * - S11 at 1.2 GHz
     - -11.71 / -15.14 (+3.43, listed)
     - -9.46 / -13.68 (+4.22, listed)
     - -20.92 / -21.02 (+0.10)
     - -9.56 / -12.69 (+3.13, listed)
   * - S21 at 0.6 GHz
     - 15.62 / 15.57 (+0.05)
     - 15.26 / 15.30 (-0.04)
     - 16.17 / 15.89 (+0.28)
     - 15.87 / 16.43 (-0.56)
   * - NF at 0.2 GHz
     - 5.06 / 5.32 (-0.26)
     - 6.27 / 6.33 (-0.05)
     - 4.46 / 5.66 (-1.20, listed)
     - 5.06 / 5.21 (-0.16)
   * - NF at 0.6 GHz
     - 4.93 / 5.17 (-0.25)
     - 6.17 / 6.26 (-0.09)
     - 3.86 / 4.59 (-0.74, listed)
     - 5.07 / 5.16 (-0.09)
   * - NF at 1.2 GHz
     - 4.84 / 5.21 (-0.37)
     - 6.06 / 6.37 (-0.30)
     - 3.47 / 4.27 (-0.79, listed)
     - 4.98 / 5.54 (-0.56, listed)
   * - IIP3 (dBm)
     - -12.76 / -12.77 (+0.01)
     - -13.79 / -13.98 (+0.20)
     - -10.50 / -10.89 (+0.39)
     - -14.91 / -16.78 (+1.87)
   * - least Rollett K
     - 1.41 at 6 GHz
     - 1.83 at 6 GHz
     - 0.80 at 5.53 GHz
     - 1.67 at 6 GHz

S21 at 0.6 GHz holds the specification's 2 dB everywhere. The S11 misses at 1.2 GHz come from the supply bond wires that the prediction leaves out (see the small-signal prediction above). The misses at ff_m20 on the schematic were taken with the wrong bin, as said above. With the simple bias, the extracted block's IIP3 lay 4.0 dB below the schematic's in the two-tone bench, and the prediction with the wiring capacitance moved by 2.15 dB. The largest wires, as ``chimatch predict --corner tt_27 --netlist build/extracted/chimatch_lna.spice`` prints them, are 152.1 fF on d3 and 17.8 fF on x, where the devices and CX gave 28.8 fF in tests/cancellation.test (28.6 fF in its present run).

Runs with the constant-gm cell
------------------------------

The runs below were made with ``tclsh bin/chimatch check --corner C`` and ``tclsh bin/chimatch check --corner C --netlist build/extracted/chimatch_lna.spice`` on the tables, netlists and layout of the commit that sets ``ngbehavior=hsa`` in every run folder. DC entries are differences from the .op. Small-signal entries are the prediction and the bench figure in dB. An entry marked listed stands on the pending list, and the entries marked missed come from a run at ff_m20 on the extracted block with the benches, which ``make check`` runs at DC only. The NF rows come from the same runs on the tree of the commit that adds tests/noisebench.test, whose noise bench holds its source at 290 K.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_27 schematic
     - ss_80 schematic
     - ff_m20 schematic
     - tt_27 extracted
     - ff_m20 extracted
   * - DC, worst current or gm
     - +0.7 % (M2.id)
     - -4.2 % (M1.id)
     - +7.1 % (M1.id)
     - +0.7 % (M2.id)
     - +1.2 % (M12.id)
   * - DC, worst net
     - -1.0 mV (d2)
     - +7.2 mV (in)
     - -8.2 mV (g2)
     - within 1.3 mV
     - -1.3 mV (d2)
   * - supply current
     - 4.487 / 4.484 mA
     - 5.176 / 5.243 mA
     - 4.288 / 4.213 mA
     - 4.487 / 4.484 mA
     - 4.288 / 4.280 mA
   * - S11 at 0.1 GHz
     - -14.07 / -13.87
     - -15.53 / -16.08
     - -15.58 / -14.06
     - -13.92 / -13.56
     - -15.39 / -14.96
   * - S11 at 0.6 GHz
     - -13.40 / -14.20
     - -14.59 / -16.56
     - -14.79 / -14.32
     - -12.46 / -12.17
     - -13.71 / -13.33
   * - S11 at 1.2 GHz
     - -11.87 / -15.71 listed
     - -12.67 / -19.15 listed
     - -13.05 / -15.31
     - -9.605 / -12.67 listed
     - -10.47 / -12.52
   * - S21 at 0.6 GHz
     - 15.63 / 15.87
     - 15.87 / 16.13
     - 15.53 / 15.69
     - 15.87 / 16.42
     - 15.63 / 16.10
   * - NF at 0.2 GHz
     - 5.046 / 5.450
     - 5.718 / 6.083
     - 3.900 / 4.851 listed
     - 5.048 / 5.488
     - 3.894 / 4.900 missed
   * - NF at 0.6 GHz
     - 4.917 / 5.322
     - 5.625 / 6.026
     - 3.695 / 4.433 listed
     - 5.066 / 5.431
     - 3.752 / 4.444 missed
   * - NF at 1.2 GHz
     - 4.822 / 5.420 listed
     - 5.520 / 6.224 listed
     - 3.554 / 4.394 listed
     - 4.971 / 5.799 listed
     - 3.626 / 4.758 missed
   * - IIP3 (dBm)
     - -12.73 / -13.49
     - -11.79 / -12.53
     - -12.74 / -13.77
     - -14.89 / -16.79
     - -14.03 / -15.89
   * - least Rollett K
     - 1.394 at 6 GHz
     - 1.502 at 6 GHz
     - 1.029 at 6 GHz
     - 1.678 at 6 GHz
     - 1.358 at 5.77 GHz

At tt_27 the schematic now draws what the extracted block draws, within 0.03 % in every current above 1 uA. At the other corners the schematic's multi-finger instances still move with the corner apart from separate fingers, because the kit computes its corner shift of the threshold from the instance's whole width. M1 (W = 8 um, nf = 4) draws 156.5 uA at ff_m20 on the schematic against 167.4 uA extracted and 167.7 uA predicted. All DC figures hold their tolerance on both views.

NF misses at 1.2 GHz in every run, and at every frequency at ff_m20. The prediction falls with frequency, from 5.05 to 4.82 dB at tt_27 on the schematic, while the bench stays within 5.32 to 5.45 dB. An uncommitted copy of the noise bench that prints the .noise share of each group of sources against the source's own noise gives, at tt_27 and 1.2 GHz on the schematic, 1.076 for the pair, 0.798 for the active inductor, 0.199 for M1, R1 and M2 and 0.150 for R3, where the prediction gives 0.900, 0.691, 0.104 and 0.110. The cause of the shortfall is not found yet. At ff_m20 most of the miss at 0.2 GHz is the residual term of the noise factor. That term, |delta|^2 F_unc, takes M1, R1 and M2 as cancelled where the two paths' gains are equal, which is the cancelling condition only with a matched input. At ff_m20 gin·Rs is 0.713 at 0.2 GHz, so cancelling needs a CS/CG ratio of 1.40 where the paths give 0.91. The copy gives M1, R1 and M2 together 0.405 of the source's noise at 0.2 GHz, 0.181 at 0.6 GHz and 0.179 at 1.2 GHz, against 0.016, 0.005 and 0.001 predicted. At tt_27 the same term gives 0.053 against 0.127 at 0.2 GHz.

IIP3 is predicted 0.7 to 1.9 dB above the two-tone bench in every run. At tt_27 on the schematic the offset is not a level effect, because the bench's IIP3 moved by about 0.2 dB from -50 to -40 dBm per tone in uncommitted copies of the two-tone deck with a settled window. It comes from the linear response at 1 GHz, which the prediction puts 0.8 dB low at d3 and x and 1.1 dB low at g2 and d2 against an uncommitted .ac run of the same block. With the tone voltages of that .ac run in place of the predicted ones, the prediction's own third-order terms give -13.43 dBm against -13.49 dBm in the bench. Which capacitance of the d3 cluster and the g2 node the linear response lacks is not found yet. On the extracted block at tt_27 the bench gives 3.3 dB less than on the schematic, and the wiring capacitance moves the prediction by 2.16 dB, so 1.1 dB of the extracted loss is not explained yet (design review finding 20). The extracted NF at 1.2 GHz, 0.83 dB above the prediction at tt_27, is not explained yet either.
