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
     - .ac at 1 Hz for the bias network's conductances, .noise from 0.1 to 1.2 GHz in 10 MHz steps
     - nf_max_db, nf_full_max_db, bias_nf_delta_db, and spot values at 0.1, 0.2, 0.6 and 1.2 GHz
     - 4.8
   * - dc
     - .op
     - idd_ma, and the bias levels core_drop_mv (across the core resistor), vbn_v, vbp_v, sink_drop_mv (across R12), in_v and out_v
     - 4.7
   * - startup
     - .op, then a 1 us ramp, a 10 ms ramp, a supply dropout and a release from the zero-current state
     - started, and each run's flag and deviations (sizing manual, constant-gm bias cell)
     - 38.9

The run times are those of ``tclsh bin/chimatch sim benches/NAME.sp --corner tt_27 --netlist build/extracted/chimatch_lna.spice`` on this 8-core machine, one run after the other, each on one thread.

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
     - greatest NF from 0.2 and from 0.1 to 1.2 GHz, with the source resistor at 290 K, so that NF needs no circuit temperature
   * - bias_nf_delta_db
     - greatest NF less NF without the noise of the bias network, from 0.1 to 1.2 GHz (sizing manual, bias network noise)
   * - idd_ma
     - current drawn from the board's supply at the operating point

Under the spec rows of signoff/lna.limits.toml, s11_max_db and s22_max_db are negative by nature, so the sp bench lists them in ``as_printed``.

The S21 cross-check
-------------------

``make crosscheck`` (``tclsh bin/chimatch crosscheck``) reads build/signoff/lna/report.json of the last sign-off run and, since the report keeps only the worst value of each row, the run log of the sp bench at each corner beside it. It holds s21_min_db from .sp against s21_ac_min_db from .ac within 0.1 dB at every corner, and fails on a miss, on a missing report, run log or figure, and on a number it cannot read. CI runs it after ``signoff run``. It also fails on a run log newer than the report, which belongs to a later run. Note that .sp and .ac solve the same linear circuit, so the two figures agree to about 1e-9 dB and the check guards the bench's wiring rather than the analysis. tests/flatness.test holds s21_flatness_db and s21_min_db of the sp bench against a second deck (tests/cases/flatness_ac.sp) that writes the package out element by element and runs its own .ac, within 0.05 dB, at tt_27 on the schematic. Its run gave 1.0539 dB of flatness and a least S21 of 15.3605 dB (at 0.1 GHz) from both.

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

The table is build/signoff/lna/spec/values.csv of ``signoff run signoff/lna.toml --only spec`` on the tree of the commit that adds this manual, on the extracted block.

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
     - 5.52
     - 5.52
     - 0.0030
     - 4.481
     - 1
   * - ss_80
     - 15.71
     - -13.09
     - -16.16
     - 1.783
     - 6.43
     - 6.43
     - 0.0031
     - 5.175
     - 1
   * - ff_m20
     - 15.45
     - -12.52
     - -11.20
     - 1.358
     - 4.65
     - 5.16
     - 0.0028
     - 4.278
     - 1
   * - sf_m20
     - 15.35
     - -12.00
     - -17.20
     - 1.750
     - 5.09
     - 5.09
     - 0.0028
     - 3.470
     - 1
   * - sf_80
     - 15.62
     - -12.65
     - -15.08
     - 1.643
     - 6.02
     - 6.02
     - 0.0032
     - 5.398
     - 1
   * - fs_m20
     - 15.37
     - -11.23
     - -15.69
     - 1.718
     - 5.01
     - 5.01
     - 0.0027
     - 3.674
     - 1
   * - fs_80
     - 15.62
     - -12.11
     - -14.50
     - 1.660
     - 6.00
     - 6.00
     - 0.0032
     - 5.621
     - 1

S21, S11, K and the supply current meet their rows at every corner, and start-up holds. NF misses 4.5 dB at every corner, from 4.65 dB at ff_m20 to 6.43 dB at ss_80, and the 30 mismatch samples at tt_27 lie from 5.30 to 5.82 dB (mean 5.54 dB). Both stand in signoff/pending as lna:spec:nf and lna:spec:nf_mismatch. IIP3 waits for the two-tone sign-off bench.
