Sizing manual
=============

chimatch sizes the block from the kit's devices, read as numbers from lookup tables that it writes itself. This manual describes the tables, the procedures that read them, and the run times of the commands that build them.

Device tables
-------------

``chimatch tables`` runs one ngspice DC sweep per corner of signoff/lna.limits.toml and writes build/tables/CORNER.tsv. The corners are read from the limits file by Python's TOML reader, so no corner is typed twice. The process corner selects the section of the kit's sky130.lib.spice, and the temperature is the one that the limits file pairs with it.

Every flavour of design/devices.tcl is swept at each of its lengths as one finger of the drawn width, at every VSB of the grid. Each sweep steps VGS from 0 to the corner's supply in 25 mV steps inside VDS from 0 to the supply in 0.1 V steps. The pfet is swept with its voltages mirrored, and its table holds magnitudes, so both kinds read alike.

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

VSB takes 0, 0.4 and 0.8 V, because the sources of M2 and M6 sit near 0.8 V and a table without body bias mispredicts gm2 by 15 to 19 %.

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
     - the model's gate capacitances, overlap included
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

The derivatives are central differences along the VGS sweep, over three points for the second and five points for the third. They are not defined at the two ends of a sweep, where the file holds nan.

Noise table
-----------

``chimatch tables`` then writes build/tables/noise_CORNER.tsv from one .noise run a corner. Each device and length is biased at VDS = 0.9 V and VSB = 0 at gm/ID of 5, 8 and 11, with VGS found in the device table. The drain current is read by a zero-volt source, and a current-controlled voltage source of unit gain makes it the output of the analysis. The table gives the density at 0.1, 0.2 and 1.0 GHz, its flicker part, and gamma, the channel part over 4kT gm. Higher gm/ID points are not listed, because pfet_01v8 at 0.15 um reaches only 13.0 to 13.2 at the 80 C corners on the branch above weak inversion.

Lookup
------

``chimatch::lookup::value`` reads any column at a length, VSB, VDS and VGS, and ``chimatch::lookup::at_gmid`` and ``density`` read it at a gm/ID. A request outside the table fails with the axis and its range, and nothing is extrapolated. The interpolation is linear in VGS and VDS. Lengths are mixed in 1/L, in which currents and capacitances are nearly linear. Between two VSB rows, each row is read at the same overdrive, with the threshold mixed in sqrt(0.8 V + VSB), because a plain mix of currents missed the .op of the same bias by 7 %.

gm/ID is inverted on the branch above weak inversion, where it falls as VGS rises. The search starts at the top of the sweep and takes the first crossing, so the low-VGS branch of the short pfet, whose gm/ID at tt_27 rises again below 0.43 V, is never used.

Table checks
------------

tests/tables.test builds a small table (nfet_01v8 at 0.15 and 0.5 um and pfet_01v8 at 0.15 um, at tt_27 and ss_80) and checks it against separate ngspice runs.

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

Run time
--------

Both runs below started from an empty build/tables on this 8-core machine and were timed by /usr/bin/time.

.. list-table::
   :header-rows: 1

   * - command
     - wall time
   * - ``chimatch tables --jobs 1``
     - 160.8 s
   * - ``chimatch tables --jobs 8``
     - 79.8 s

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

The match case in tests/match.test drives the block's schematic netlist at tt_27 from a 50 ohm source through a 1 F DC block, with a 50 ohm load, and reads Z_in = v(in)/i(source) from .ac. Device values come from a .op of the same deck, each capacitance being the intrinsic value plus the overlap (Cgs2 = -cgs + cgso in the kit's sign convention), and R1, R3, R12, R5 and R6 come from the node voltages and branch currents. The d3 load behind a_cs is Rp || Rs of the active inductor from equation 2 of the reference paper, in parallel with the outputs of M3 and M4. Equation 2 prints R7 in Rs where R5 is meant, and R5 is used. Re and |Z_in| must agree within 10 % and Im within 5 ohm at each frequency, a margin set from the terms left out, which add up to about 3 ohm in Im and 4 % in Re at 1.2 GHz. ``tclsh tests/match.test`` printed:

.. list-table::
   :header-rows: 1

   * - frequency
     - simulated Z_in (ohm)
     - predicted Z_in (ohm)
     - Re error
     - Im error
   * - 0.1 GHz
     - 76.43 - 0.32j
     - 75.25 - 0.22j
     - -1.5 %
     - +0.10 ohm
   * - 0.6 GHz
     - 78.61 - 2.99j
     - 78.11 - 2.17j
     - -0.6 %
     - +0.82 ohm
   * - 1.2 GHz
     - 82.51 - 10.44j
     - 85.30 - 9.79j
     - +3.4 %
     - +0.65 ohm

In the same run the low-frequency form gives 64.93 ohm, 15 % below the figure at 0.1 GHz. The difference is mainly the feedback of gds2 through R3 (gds2 R3 = 0.15) and gds1 beside R1, so a match sized with G_in alone must be checked with ``input_impedance``. The first cut is not matched, at 76 ohm.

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

The body effect sits in gmb6, so the follower gives about 0.42 and S21 comes out near 0.8 R3/Rs. The cancelling condition of section 2.4 (equation 18) reads H_CS = H_CG in this notation, that is gm3 + gm4 = |gm6 (G + gds2)/(gm5 Z_d3 Y_d2)|, in which the output node drops out. Without C_g2 and gds1 in the CG path its phase at 1.2 GHz came out at -4 degrees against -34 degrees simulated, so both are arguments of ``cg_gain``.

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
     - 6.92e-20
     - 1.46e-18
     - 13.3 dB
   * - 0.6 GHz
     - 7.57e-20
     - 1.04e-18
     - 11.4 dB
   * - 1.2 GHz
     - 2.27e-19
     - 8.78e-19
     - 5.9 dB

.. list-table::
   :header-rows: 1

   * - frequency
     - CG predicted, measured
     - CS predicted, measured
     - CS/CG predicted, measured
     - NF predicted, measured
   * - 0.2 GHz
     - 2.202 at -5.4, 2.130 at -6.1 degrees
     - 2.746 at -3.0, 2.647 at -3.4 degrees
     - 1.247 at 2.4, 1.243 at 2.7 degrees
     - 5.23, 5.31 dB
   * - 0.6 GHz
     - 2.112 at -15.7, 2.058 at -18.1 degrees
     - 2.833 at -9.9, 2.742 at -11.3 degrees
     - 1.341 at 5.7, 1.333 at 6.8 degrees
     - 5.31, 5.18 dB
   * - 1.2 GHz
     - 1.883 at -28.3, 1.846 at -34.4 degrees
     - 3.007 at -25.1, 2.945 at -28.1 degrees
     - 1.597 at 3.2, 1.596 at 6.2 degrees
     - 5.61, 5.27 dB

The first cut is not at the cancelling split. Its CS path is 1.24 to 1.60 times the CG path, and the gm3 + gm4 that would cancel is 22.6, 21.0 and 17.6 mS at the three frequencies, against 28.2 mS. The input conductance from the devices is 13.3 mS against 12.7 mS for Re(Y_in) from the same run, where a match needs 20 mS. M2's noise therefore falls by only 5.9 dB at 1.2 GHz. The CS pair and the active inductor each carry about 0.9 of F - 1.

The individual noise terms are printed against the on run's shares without a tolerance, and they miss by up to about 35 %: the output stage by 0.109 against 0.169 at 0.2 GHz (the flicker of M6 is left out), R3 by about 20 %, and the residual by 0.118 against 0.090 at 0.6 GHz. The bias-resistor term (2e-4 to 4e-5 of F here) cannot be checked in simulation, because ngspice's .noise gives the kit's res_xhigh_po noise at its two end resistors only, 0.0015 of 4kTR in tests/kitnoise.test. That case fails and stands on the pending list, and until the noise bench adds the missing bodies every simulated NF leaves them out.
