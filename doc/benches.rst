Sign-off benches
================

The benches in benches/ are plain ngspice decks that ``signoff run signoff/lna.toml`` runs at all seven corners on the extracted block (build/extracted/chimatch_lna.spice), and that ``tclsh bin/chimatch sim benches/NAME.sp --corner C [--netlist FILE]`` runs on either view while designing. Each instantiates the block as ``xdut in out vdd vss chimatch_lna``, takes the supply from ``{vdd}``, and prints its figures as ``name = number``. The package and the sources are ideal elements of the benches and never part of the block.

Package
-------

benches/package.sp holds the package as the subcircuit ``package source load supply in out vdd vss``, and every bench includes it (``.include package.sp``, resolved beside the bench by both ``signoff`` and ``chimatch sim``).

.. list-table::
   :header-rows: 1

   * - pin
     - model
   * - in, out
     - bond wire of 1 nH and 0.1 ohm, pad of 150 fF to ground, 100 nF DC block to the 50 ohm board side
   * - vdd, vss
     - two bond wires of 1 nH and 0.1 ohm in parallel, from the board's supply and to the board's ground

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - analyses
     - figures
     - run time (s)
   * - sp
     - .sp from 0.1 to 1.2 GHz in 10 MHz steps, .sp from 0.05 to 6 GHz in 10 MHz steps, .ac of a second copy of the block between 50 ohm resistors
     - s21_min_db, s11_max_db, s22_max_db, s21_flatness_db, k_min (with k_min_hz), s21_ac_min_db, and spot values of S11 and S21 at 0.1, 0.6 and 1.2 GHz for ``chimatch check``
     - 8.1
   * - noise
     - .op for the circuit temperature, .ac at 1 Hz for the bias network's conductances, .noise from 0.1 to 1.2 GHz in 10 MHz steps
     - nf_max_db, nf_full_max_db, bias_nf_delta_db, and spot values at 0.1, 0.2, 0.6 and 1.2 GHz
     - 5.9
   * - dc
     - .op
     - idd_ma, and the bias levels core_drop_mv (across the core resistor), vbn_v, vbp_v, sink_drop_mv (across R12), in_v and out_v
     - 4.7
   * - twotone
     - two transients, tones at 1.0 and 1.01 GHz at -45 and then -40 dBm each, 30 ns settle and a 100 ns window at a 2 ps maximum step, Fourier sums at the tone and at 0.99 GHz
     - iip3_dbm, iip3_slope_dbm, im3_slope, fund_slope, and the powers of each level
     - 615, both levels
   * - startup
     - .op, then a 1 us ramp, a 10 ms ramp, a supply dropout and a release from the zero-current state
     - started, and each run's flag and deviations (sizing manual, constant-gm bias cell)
     - 38.9

The run times are those of ``tclsh bin/chimatch sim benches/NAME.sp --corner tt_27 --netlist build/extracted/chimatch_lna.spice`` on this 8-core machine, one run after the other, each on one thread. The two-tone time is that of the sign-off run that made the cross-check table below (615 s from the deck to the last line of spec/twotone/tt_27/run.log), with the seven corners and the other benches sharing the eight cores. On the schematic a level takes 65,015 time points (a copy of the deck that prints the length of its time vector), the least that 130 ns at 2 ps allows, so the error control does not shorten the step there. The extracted block holds 217 kit devices, one for every finger, against 56 in the schematic, and its step count was not read. The bench misses the 90 s a run that the plan sets for the extracted block.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - s21_min_db, s11_max_db, s22_max_db
     - least S21, greatest S11 and greatest S22 in dB from 0.1 to 1.2 GHz, 50 ohm ports on the board side of the package
   * - s21_flatness_db
     - greatest less least S21 from 0.1 to 1.2 GHz
   * - k_min
     - least Rollett K, (1 - \|S11\|² - \|S22\|² + \|Δ\|²) / (2 \|S12 S21\|), from 0.05 to 6 GHz
   * - s21_ac_min_db
     - least of 20 log10 (2 \|V(load)\| / 1 V) from 0.1 to 1.2 GHz, for the copy driven from a 1 V source through 50 ohm into 50 ohm
   * - nf_max_db, nf_full_max_db
     - greatest NF from 0.2 and from 0.1 to 1.2 GHz, referred to a 290 K source
   * - bias_nf_delta_db
     - greatest NF less NF without the noise of the bias network, from 0.1 to 1.2 GHz (sizing manual, bias network noise)
   * - idd_ma
     - current drawn from the board's supply at the operating point
   * - iip3_dbm
     - -40 dBm plus half the difference between the powers of the 1.0 GHz tone and of the 0.99 GHz product into the 50 ohm load, at -40 dBm per tone
   * - fund_slope, im3_slope
     - change of the tone's and of the product's output power over the 5 dB from -45 to -40 dBm per tone, in dB per dB
   * - iip3_slope_dbm
     - input level where the lines through both levels' tone and product powers, at their measured slopes, cross

Under the spec rows of signoff/lna.limits.toml, s11_max_db and s22_max_db are negative by nature, so the sp bench lists them in ``as_printed``.

The NF formula check
--------------------

The noise bench holds its 50 ohm source at 290 K at every corner. ngspice takes a resistor's instance ``temp`` as a rise on its nominal 300.15 K, so the deck reads the circuit temperature after an operating point and gives the source a ``dtemp`` of 16.85 C less that temperature. The cancellation case (tests/cases/cancellation_paths.sp) sets its source the same way.

tests/noisebench.test runs the bench as committed at tt_27 and ss_80 with a known element in place of the block (tests/cases/noise_shunt.spice): a 50 ohm shunt at ``in``, at the circuit temperature T, read by a noiseless buffer of gain 100. The buffer's stiff output keeps the load's own noise, which the bench counts, off the board side. Through the package's input bond wire and DC block the noise factor is F = 1 + (T/290 K)(R_bond/R_s + \|Z_s\|²/(R_s R_shunt)), where Z_s is the source seen from ``in``. The test holds nf_200m_db against F at 0.2 GHz and nf_max_db against F at 1.2 GHz within 0.01 dB. Its run gave 3.1003 and 3.1487 dB at 27 C and 3.4749 and 3.5272 dB at 80 C, within 0.0001 dB of the formula.

The S21 cross-check
-------------------

``make crosscheck`` (``tclsh bin/chimatch crosscheck``) reads build/signoff/lna/report.json of the last sign-off run and, since the report keeps only the worst value of each row, the run log of the sp bench at each corner beside it. It holds s21_min_db from .sp against s21_ac_min_db from .ac within 0.1 dB at every corner, and fails on a miss, on a missing report, run log or figure, and on a number it cannot read. CI runs it after ``signoff run``. It also fails on a run log newer than the report, which belongs to a later run. Note that .sp and .ac solve the same linear circuit, so the two figures agree to about 1e-9 dB and the check guards the bench's wiring rather than the analysis. tests/flatness.test holds s21_flatness_db and s21_min_db of the sp bench against a second deck (tests/cases/flatness_ac.sp) that writes the package out element by element and runs its own .ac, within 0.05 dB, at tt_27 on the schematic. Its run gave 1.0539 dB of flatness and a least S21 of 15.3605 dB (at 0.1 GHz) from both.

The IIP3 cross-check
--------------------

``make crosscheck`` also reads the two-tone bench's run log at every corner (spec/twotone/CORNER/run.log beside the report) and holds iip3_dbm against iip3_slope_dbm within 0.5 dB and im3_slope against 3 within 0.2. Both hold at every corner of the sign-off run below, so the intercept read at -40 dBm per tone is that of a third-order product.

.. list-table::
   :header-rows: 1

   * - corner
     - iip3_dbm
     - iip3_slope_dbm
     - difference (dB)
     - im3_slope
     - fund_slope
   * - tt_27
     - -16.78
     - -16.78
     - -0.01
     - 2.986
     - 0.986
   * - ss_80
     - -16.57
     - -16.56
     - -0.01
     - 2.986
     - 0.987
   * - ff_m20
     - -15.90
     - -16.03
     - +0.12
     - 2.999
     - 0.988
   * - sf_m20
     - -18.38
     - -18.16
     - -0.21
     - 2.959
     - 0.979
   * - sf_80
     - -14.95
     - -15.02
     - +0.07
     - 2.997
     - 0.991
   * - fs_m20
     - -18.78
     - -18.61
     - -0.17
     - 2.961
     - 0.977
   * - fs_80
     - -15.39
     - -15.55
     - +0.17
     - 3.005
     - 0.991

tests/twotone.test holds the bench against a stand-in block with a memoryless cubic (4 v(in) + 500 v(in)^3 behind 50 ohm, tests/cases/twotone_cubic.spice). A direct Fourier sum in Tcl over the written window of v(out_board) gives the tone and product powers within 0.05 dB of the bench's, and the cubic's own ratio of product to tone, taken from the tone amplitudes at ``in``, gives fund_dbm - im3_dbm and iip3_dbm within 0.1 dB. On the cubic, fund_slope lies within 0.01 of 1, im3_slope within 0.02 of 3, and iip3_slope_dbm within 0.1 dB of iip3_dbm. A copy of the bench that reads the 1.01 GHz tone as the product, and one that leaves the factor 2 out of the power, each fail the cases. The first form of the window, (t ge 30e-9) & (t lt 130e-9), dropped the point at 30 ns, which ``linearize`` places 5.5e-21 s early, so the window held 49,999 points and the tone leaked into the product's sum. On the cubic that read im3_dbm 0.28 dB high at -40 dBm and 0.86 dB high at -45 dBm, and im3_slope as 2.884. The window now has its edges between grid points.

Faults on Cx
------------

tests/faults/cx_short.patch shorts CX inside the active inductor cell. The schematic labels x as vdd, and the layout adds a met4 strap with a via3 on each end from the x trunk to the vdd trunk, so the patched block passes DRC and LVS. M7 and M10 then lose their gate drive and the gyrator stops. The sp bench on the patched extracted block (``tclsh bin/chimatch sim benches/sp.sp --corner C --netlist build/extracted/chimatch_lna.spice`` in a patched copy) gave the figures below.

.. list-table::
   :header-rows: 1

   * - corner
     - least S21, clean / shorted (dB)
     - S21 at 0.1 GHz, clean / shorted (dB)
     - S21 at 1.2 GHz, clean / shorted (dB)
     - flatness, clean / shorted (dB)
   * - tt_27
     - 15.50 / 15.46
     - 15.50 / 22.15
     - 16.29 / 15.46
     - 1.41 / 6.69
   * - ss_80
     - 15.71 / 15.13
     - 15.71 / 23.20
     - 16.29 / 15.13
     - 1.55 / 8.07
   * - ff_m20
     - 15.45 / 16.15
     - 15.45 / 20.35
     - 16.35 / 16.15
     - 1.14 / 4.20

The short lowers S21 at 1.2 GHz by 0.2 to 1.2 dB and raises it at 0.1 GHz by 4.9 to 7.5 dB, so the least S21 stays above 12 dB and the fault cx_short on spec:s21 is not caught. It stands in signoff/pending as lna:faults:cx_short, and the design is not changed to catch it.

The fault cx_short_flatness binds the same patch to the S21 flatness. The project's own stretch row s21_flatness of signoff/lna.toml prints sp.s21_flatness_db at every corner, and a ``[[goal]]`` holds it below 2.2 dB. The bound is the tool's greatest predicted flatness over tt_27, ss_80 and ff_m20 (0.66 dB at ss_80, from the response procedures with the extracted wiring over the bench's 111 points), plus the project's margin of 1.5 dB. The margin covers the prediction's shortfall against the clean extracted block, whose flatness runs from 1.14 to 1.55 dB at those corners, because the prediction puts the mid-band peak of S21 about 0.9 dB low. ``signoff`` takes no goal as the target of a fault, so the fault runs tests/flatgoal.test on its patched copy, which holds the sp bench's flatness on the extracted block at tt_27 against the same goal and fails with 6.69 dB against 2.2 dB.

Two-tone at two levels
----------------------

The draft two-tone bench (benches/twotone.sp) drives tones at 1.0 and 1.01 GHz behind the package, lets the block settle for 30 ns with a 2 ps maximum step, and sums the output at the tone and at the lower IM3 frequency (0.99 GHz) over the next 100 ns. A copy of it that is not committed (build/tonestudy/twotone_levels.sp) runs that transient at -45 dBm per tone and then at -40 dBm (``alterparam`` and ``reset``) in one ngspice session. The figures below come from that deck, run through ``chimatch::sim::run``, the procedure behind ``chimatch sim``, in a run folder of its own, and so with the ``[spice] init`` lines of signoff/lna.toml including ``set ngbehavior=hsa``. The IIP3 at a level is that level plus half the difference of the fundamental and IM3 powers into the 50 ohm load. The two-level IIP3 fits a line of slope 1 to both fundamental points and a line of slope 3 to both IM3 points by least squares and takes the input level where they cross, which is the mean of the two levels' IIP3. The slopes are the changes of output power per dB of input between the two levels, and the last column gives the input level where lines at these fitted slopes cross. The run time covers both levels on one thread, while other simulations loaded all eight cores of the machine. Note that 30 ns is short for the lower level. A 330 ns copy at -45 dBm (build/tonestudy/twotone_m45_settle.sp) gave IM3 powers over the windows from 130 and 230 ns that lie up to 0.19 dB above the first window on the schematic and within 0.05 dB on the extracted block at tt_27, which moves the IIP3 at -45 dBm by up to 0.10 dB. The same copy at -40 dBm on the schematic moved the IM3 power by at most 0.05 dB.

.. list-table::
   :header-rows: 1

   * - view
     - corner
     - IIP3 at -45 dBm (dBm)
     - IIP3 at -40 dBm (dBm)
     - two-level IIP3 (dBm)
     - fundamental slope
     - IM3 slope
     - run time (s)
     - crossing at the fitted slopes (dBm)
   * - schematic
     - tt_27
     - -13.32
     - -13.49
     - -13.40
     - 0.994
     - 3.061
     - 184
     - -14.34
   * - extracted
     - tt_27
     - -16.79
     - -16.79
     - -16.79
     - 0.986
     - 2.983
     - 487
     - -16.75
   * - extracted
     - ff_m20
     - -15.86
     - -15.89
     - -15.88
     - 0.988
     - 2.999
     - 469
     - -16.02

The earlier two-level figures of the schematic at tt_27 (IIP3 of -12.33 dBm at -40 dBm, -13.50 dBm from the fitted lines, slopes of 0.996 and 3.08) were taken without ``ngbehavior=hsa`` and do not compare with this table. From its rounded slopes, the -13.50 dBm agrees with the crossing at the fitted slopes (-13.45 dBm) rather than with lines of slope 1 and 3 (-12.23 dBm).

Results
-------

The table is build/signoff/lna/spec/values.csv of ``signoff run signoff/lna.toml --only spec`` on the tree of the commit that adds tests/noisebench.test, on the extracted block.

.. list-table::
   :header-rows: 1

   * - corner
     - S21 least (dB)
     - S11 greatest (dB)
     - S22 greatest (dB)
     - K least
     - NF 0.2 to 1.2 GHz (dB)
     - NF 0.1 to 1.2 GHz (dB)
     - NF from the bias (dB)
     - supply (mA)
     - started
   * - tt_27
     - 15.50
     - -12.02
     - -15.36
     - 1.678
     - 5.80
     - 5.80
     - 0.0031
     - 4.481
     - 1
   * - ss_80
     - 15.71
     - -13.09
     - -16.16
     - 1.783
     - 6.73
     - 6.73
     - 0.0032
     - 5.175
     - 1
   * - ff_m20
     - 15.45
     - -12.52
     - -11.20
     - 1.358
     - 4.91
     - 5.43
     - 0.0029
     - 4.278
     - 1
   * - sf_m20
     - 15.35
     - -12.00
     - -17.20
     - 1.750
     - 5.36
     - 5.36
     - 0.0029
     - 3.470
     - 1
   * - sf_80
     - 15.62
     - -12.65
     - -15.08
     - 1.643
     - 6.31
     - 6.31
     - 0.0033
     - 5.398
     - 1
   * - fs_m20
     - 15.37
     - -11.23
     - -15.69
     - 1.718
     - 5.28
     - 5.28
     - 0.0028
     - 3.674
     - 1
   * - fs_80
     - 15.62
     - -12.11
     - -14.50
     - 1.660
     - 6.30
     - 6.30
     - 0.0032
     - 5.621
     - 1

S21, S11, K and the supply current meet their rows at every corner, and start-up holds. NF misses 4.5 dB at every corner, from 4.91 dB at ff_m20 to 6.73 dB at ss_80, and the 30 mismatch samples at tt_27 lie from 5.58 to 6.11 dB (mean 5.83 dB). Both stand in signoff/pending as lna:spec:nf and lna:spec:nf_mismatch. IIP3 misses -8 dBm at every corner, from -14.95 dBm at sf_80 to -18.78 dBm at fs_m20, and stands in signoff/pending as lna:spec:iip3.
