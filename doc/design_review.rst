Design review findings
======================

The plan was read against the specification before design work, and the signal path was then simulated at tt_27. The tables below keep each finding, its fix and what covers it. A finding whose covering case is not built yet names the step that adds it, and its state says so. Step numbers are those of the order of work in the architecture: the prediction is step 5, the bias 6, the benches 7, the design attempts 8, the sizing loop 9, the corners, Monte Carlo and cancellation faults 10, the final layout and hand-over 11, and the crossings and datasheet 12.

Until the repair of finding 22 the project's runs did not set ``set ngbehavior=hsa``, so every figure taken from a run of the schematic netlist before it carries the wrong model bin for each device with more than one finger. Such figures are marked as taken before the repair where they cannot be re-run, and the others are replaced by the runs named beside them. Figures of the extracted block, of the sign-off and of the tool's prediction are unaffected.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - 1
     - IIP3 at tt_27 cannot reach -8 dBm with the output branch at 1.6 mA
     - high
     - output branch sized from the IIP3 row at ff_m20, third derivative of ID in the tables, two-tone levels and IM3 slope check stated
     - twotone bench at all seven corners with the slope cross-check (step 7), tool IIP3 prediction (step 5)
     - open. The sign-off two-tone bench gives -14.95 to -18.78 dBm on the extracted block over the seven corners (lna:spec:iip3), with IM3 slopes from 2.959 to 3.005 and the two-level intercept within 0.22 dB of the one at -40 dBm (bench manual, The IIP3 cross-check)
   * - 2
     - supply current reaches 6 mA at ss_80 because res_xhigh_po falls with temperature
     - high
     - supply current budgeted at the 80 C corners, weak-inversion reference device, optional res_high_po segment
     - dc bench at all seven corners (step 7), `make crossings` (step 12)
     - fixed at the seven corners, open at the crossings. The constant-gm cell of step 6 has the res_high_po segment, and the dc bench gives 5.175, 5.398 and 5.621 mA at ss_80, sf_80 and fs_80 on the extracted block (bench manual), so the idd row passes at every corner of the limits file. The supply current fails 6 mA at ff and 80 C, at 80 C with resistors and capacitors low at every process, and at ff and 27 C with them low (crossing:idd)
   * - 3
     - shorting Cx moves S21 at 1.2 GHz by 0.7 to 2 dB only, so spec:s21 still passes
     - high
     - second fault entry cx_short_flatness against an S21 flatness goal, Cx inside the active inductor cell
     - fault entries cx_short and cx_short_flatness (step 7); cx_short_flatness runs tests/flatgoal.test on its patched copy, because ``signoff`` takes no goal as the target of a fault
     - open as the review expected. On the patched extracted block the sp bench gives least S21 of 15.46, 15.13 and 16.15 dB at tt_27, ss_80 and ff_m20, and S21 at 1.2 GHz falls by 0.83, 1.16 and 0.20 dB, so cx_short is not caught and stands as lna:faults:cx_short. The flatness rises from 1.41 to 6.69 dB at tt_27 against the goal of 2.2 dB, and cx_short_flatness is caught (bench manual, Faults on Cx)
   * - 4
     - the NF budget left out the residual of uncancelled noise at 1.2 GHz
     - medium
     - residual term in the noise factor, CS/CG ratio held within 15 % and 15 degrees
     - the residual term of ``chimatch::noisefactor`` and tests/cancellation.test, which prints the CS/CG ratio in magnitude and phase at 0.2, 0.6 and 1.2 GHz (step 3); noise bench at ss_80 (step 7)
     - open, the residual is carried, and the first cut missed the 15 % bound on its schematic before the repair (not re-run)
   * - 5
     - halving M3 and M4 moves NF by a few tenths of a dB only
     - medium
     - second entry cs_half_width_ratio on the cancellation check
     - fault entries cs_half_width and cs_half_width_ratio (step 10)
     - open
   * - 6
     - the DC current of M9 flows out of d3, so I3 = I4 - I9 and M5 comes out low
     - medium
     - DC solution of d3 includes the active inductor port, .op prints I3, I4, I9 and I5
     - tests/dcpoint.test (the d3 solution with the port against .op at tt_27 and ss_80, step 4); `chimatch check` against .op at tt_27, ss_80 and ff_m20 (step 5), dc bench (step 7)
     - fixed. ``make check`` holds every current and gm of the extracted block's .op within 1.2 % at all seven corners (sizing manual, Currents and gm over the corners), and on the schematic ``chimatch check --corner C`` holds every DC figure at tt_27, ss_80 and ff_m20 (M9.id +2.4 % at ff_m20). The schematic's M9 miss at ff_m20 was taken before the repair and is no longer listed
   * - 7
     - device tables without VSB mispredict gm2 by 15 to 19 %
     - medium
     - VSB of 0, 0.4 and 0.8 V, columns for gmb, Cgg, Cdb and Csb
     - tables-vsb-1 (threshold shift and gmb/gm of the VSB = 0.8 V row against .op), tables-op-between (VSB 0.2 V between rows)
     - fixed
   * - 8
     - the equation 22 split puts NF at 4.75 to 6.1 dB
     - medium
     - equation 18 is a hard constraint, equation 22 is reported only, CG share below 0.8 refused
     - ``chimatch::split::optimal`` reports the split (step 4); the refusal below a CG share of 0.8 and its case just past the bound come with the sizing loop (step 9)
     - open
   * - 9
     - extracted two-tone runs with a many-unit decoupling array take 36 minutes of CI
     - medium
     - ten or fewer decoupling devices, short two-tone deck, 90 s a run, CI within 45 minutes on two cores
     - extracted two-tone run time in doc/first_cut.rst (step 1), the bench manual, CI log
     - open. The sign-off two-tone bench runs two levels, each of 65,015 time points on the schematic (the least that the deck allows), and took 615 s on the extracted block at tt_27 with the other corners sharing the machine, far over 90 s a run. The extracted block holds 217 kit devices, one for every finger, against 56 in the schematic. CI runs its seven corners side by side on the eight cores of this machine
   * - 10
     - the S21 budget left out the follower's body effect
     - low
     - S21 budgeted as 0.8 R3/Rs
     - prediction against mid-band S21 (step 5): ``chimatch check`` holds S21 at 0.6 GHz within 2 dB on the schematic at three corners and on the extracted block at tt_27
     - fixed, the prediction carries gmb6, and at tt_27 it gives 15.63 dB against 15.87 dB in the sp bench on the schematic (``chimatch check --corner tt_27``)

Simulations after the review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - 11
     - third-order products already at the input node set IIP3 near -9 dBm
     - high
     - IIP3 predicted as the phased sum of both paths' products, levers gm1 R1 and the overdrives
     - IIP3 procedure case (step 3), prediction against the two-tone bench (steps 5 and 7), tests/pathtone.test
     - fixed, the prediction sums every device's products with those that in, d2 and d3 carry, and on the schematic it gives -12.73 against -13.49 dBm in the two-tone bench at tt_27, -11.79 against -12.53 dBm at ss_80 and -12.74 against -13.77 dBm at ff_m20 (``chimatch check --corner C``); the CG path and the input node lie about 20 dB below the CS path and the active inductor
   * - 12
     - NF, IIP3 and supply current bind together at tt
     - high
     - every corner evaluated inside the sizing loop, unmet rows kept on the pending list
     - corner predictions against the benches (steps 5 and 9)
     - open
   * - 13
     - flicker noise of M3 and bias resistors behind small coupling capacitors raise NF at 0.1 and 0.2 GHz
     - medium
     - noise table with the flicker share, M3 and M5 in nfet_01v8_lvt at L = 0.35 um, 10 pF coupling capacitors with 100 kohm or more
     - noise table cases tables-noise-1 to tables-noise-3 (step 2), the flicker and bias-resistor terms of ``chimatch::noisefactor`` with tests/noisefactor.test (step 3), bias-noise figure (step 7)
     - open, the noise table gives the flicker share and the first cut uses nfet_01v8_lvt at 0.35 um and 10 pF
   * - 14
     - M2's current set by R2 lets gm2 and S11 drift over corners
     - high
     - M2's current drawn from `in` by a mirrored sink
     - gm2 per corner against .op (step 5), S11 at all corners (step 10)
     - the sink M12 mirrors MON of the constant-gm cell in the same 2 um fingers; gm2 of the extracted block stays within 5 % of tt_27 at six corners and reaches +7.2 % at ff_m20 (listed), S11 over corners waits for step 10

Review of the first work orders
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 8

   * - failing case
     - fix
     - covered by
     - state
   * - matching_sign_flip with the whole test suite as its command is refused
     - the fault runs only the matching test file, with the failure line as `says`
     - fault entry matching_sign_flip, command ``tclsh tests/match.test``
     - fixed
   * - a third derivative taken from three points checks the second derivative at best
     - central difference over five separate .op runs
     - tables-derivative-1
     - fixed
   * - a follower gain of 0.5 in place of 0.41 to 0.45 cancels out of the CS/CG ratio
     - each path's gain, the match, the d3 operating point and the split get their own ngspice cases
     - tests/cancellation.test (each path's gain), tests/match.test, tests/dcpoint.test, tests/split.test
     - fixed
   * - the match equation cited to the wrong section, and the paper's misprint of R7 for R5
     - Zin is section 2.2 (equation 4), the low-frequency form section 2.3, R5 used in place of R7
     - the input match and active inductor sections of the sizing manual, tests/match.test and tests/inductor.test
     - fixed
   * - coverage claimed before the covering case exists
     - coverage is marked by the step that builds the case
     - this table
     - fixed

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20 8

   * - #
     - failing case
     - fix
     - covered by
     - state
   * - 1
     - a start-up bench with a 1 us ramp passes a start-up circuit that is too weak, because the filter capacitors kick the loop out of its zero state, and a bias that settles at a wrong current or oscillates passes too
     - the bench ramps vdd in 1 us and in 10 ms and interrupts the supply briefly, and `started` is 1 only if every branch current settles within 10 % of its intended value in all three
     - benches/startup.sp with the row startup, and a fourth run that releases the core from its zero-current state at full supply; the fault startup_removed (step 6)
     - built; the row passes at all seven corners, and on the extracted block only the release run catches the missing start-up circuit, as the sizing manual records
   * - 2
     - with the real active inductor the active devices add noise that a resistor load does not
     - the sizing step weighs a d3 load made mainly of a resistor to a decoupled node at the d3 level against the active inductor
     - the miss:ai_noise row of signoff/pending, noise bench (step 7)
     - still open

Measurements of the first cut
-----------------------------

The first cut was run at tt_27, ss_80 and ff_m20 on its schematic with the package, and single changes were made from it. Those runs were made before the repair of finding 22, and the first cut is no longer in the tree, so their figures stand as taken.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - 15
     - IIP3 was -12.8 dBm at tt_27 on the first cut's schematic before the repair (-16.8 extracted), and the CS and CG paths put their third-order products at out in phase, so no change of boost, gain or output current moves it by 1 dB
     - high
     - IIP3 predicted path by path with its phase; the linearity work is a design step with recorded attempts
     - the per-path prediction (step 5) in tests/pathtone.test, two-tone sign-off bench (step 7), attempts (step 8)
     - open, the prediction holds each path's IM3 within 2 dB and 30 degrees and puts the largest products in M5 and the active inductor, through second-order tones at d3 (sizing manual, Linearity budget). pathtone-4.cs.im3, which missed before the repair, now holds, and the present two-tone figures are under findings 11 and 20
   * - 16
     - the active inductor carries 0.26 of the output noise at tt_27, as much as the CS pair, and a held resistor in its place gave 4.5 dB at 4.0 mA against 5.3 dB (first cut's schematic, before the repair, with the noise bench's source at 317 K, which reads NF 0.26 to 0.30 dB low)
     - high
     - the active inductor designed for noise and swing with the least port transconductance that the peaking allows; a resistor to a held node at the d3 level may share the load
     - the active inductor's terms in the noise factor (step 5), attempts (step 8)
     - open, the noise factor carries the active inductor source by source (``chimatch predict --corner tt_27`` gives 0.76 of the source's noise at 0.6 GHz, 0.41 from M8 alone, from the single-finger tables, which the repair does not touch), and the design attempts are step 8
   * - 17
     - Rollett K fell to 0.80 near 5.7 GHz at ff_m20 on the first cut's schematic, lower with more pair current or a wider M4 (taken before the repair)
     - high
     - K checked at ff_m20 with every change of the CS pair, and its cause found before the chosen point lands
     - K from the sp bench at all seven corners (step 7), stability study (step 8)
     - open. With the present lines ``chimatch check --corner ff_m20`` gives a least K of 1.029 at 6 GHz on the schematic, where the check gave 0.797 at 5.53 GHz before the repair, so the schematic's fall below 1 was taken with the wrong bin and is not seen with hsa. The least K lies at the top of the 0.05 to 6 GHz sweep with 0.029 to spare, and K above 6 GHz was not run. The extracted block gives 1.358 at 5.77 GHz in the same check on its own netlist, and the sp bench gives 1.358 or more at all seven corners (bench manual). The schematic gives 1.394 at tt_27 and 1.502 at ss_80, both at 6 GHz. K is not predicted, and the stability study of step 8 is still to run
   * - 18
     - ngspice leaves the body of res_xhigh_po noiseless, so every NF leaves out the gate lines and the bias references
     - medium
     - ``set enable_noisy_r`` in every run's .spiceinit, from the ``[spice] init`` lines of signoff/lna.toml
     - tests/kitnoise.test (each resistor model of the block within 10 % of 4kTR through the tool's run path)
     - fixed, the first cut's NF moved by 0.002 dB on its schematic (taken before the repair)
   * - 19
     - schematic figures differ from extracted ones. Before the repair an nf = 4, 8 um nfet_01v8 carried 1.25 times the current of four 2 um fingers at tt_27 and 1.72 times at ff_m20, which this row first put down to the nf instance. The cause was the model bin. Without ``set ngbehavior=hsa`` ngspice takes the bin of a multi-finger instance from its total width, while the separate fingers of the layout take the bin of the finger width
     - high
     - ``set ngbehavior=hsa`` in every run (finding 22), so an nf instance takes the bin of its finger width. At every corner but tt an nf instance still draws apart from its fingers, because the kit's wrapper subcircuits compute the corner shift of the threshold (delvto) from the instance's total width, and swx_vth is zero at tt only. The tables carry each finger width that the block draws, the prediction is held against both views, and the sign-off judges the extracted block, which has one device a finger
     - tests/binning.test (an nfet_01v8 of W = 8 um, nf = 4 against four 2 um fingers at a gate of 0.7 V), cases binning-hsa-tt_27 and binning-hsa-ff_m20; ``make check`` on the schematic at tt_27, ss_80 and ff_m20 and on the extracted block. The cases dcpoint-nf-tt_27 and dcpoint-nf-ff_m20 held only without hsa and are removed
     - fixed at tt, open at the other corners. binning-hsa-tt_27 agrees to 6 digits. binning-hsa-ff_m20 gives 55.32 against 60.93 uA (-9.2 %), fails and is listed as a miss. In the block the prediction misses the schematic's M1.id by -4.2 % at ss_80 and +7.1 % at ff_m20, within the 10 % bound, and at ff_m20 the schematic's M1 draws 156.5 uA against 167.4 uA in the extracted block (``chimatch check --corner ff_m20`` on each netlist)
   * - 20
     - the extracted block's IIP3 was 4.0 dB below the schematic's at tt_27 (-16.78 against -12.77 dBm in the two-tone bench), with the simple bias cell and with the schematic run taken before the repair
     - medium
     - the prediction takes the extracted wiring capacitance of the signal nets, which moves it from -12.76 to -14.91 dBm; the largest wires are 152 fF on d3 and 17.8 fF on x, beside 28.8 fF of devices and CX (sizing manual, check against the operating point)
     - ``chimatch check`` at tt_27 on the extracted block in CI (IIP3 within 3 dB)
     - open. With the present lines and the constant-gm cell the two-tone bench at ff_m20 gives -13.77 dBm on the schematic and -15.89 dBm on the extracted block (``chimatch check --corner ff_m20`` on each netlist), 2.1 dB apart, and the prediction moves from -12.74 to -14.03 dBm with the wiring, 1.3 dB of it. At tt_27 the bench gives -13.49 dBm on the schematic and -16.79 dBm on the extracted block, 3.3 dB apart, and the prediction moves from -12.73 to -14.89 dBm with the wiring, so 1.1 dB of the loss is not found yet (sizing manual, Runs with the constant-gm cell)
   * - 21
     - the prediction leaves out the supply bond wires, and S11 at 1.2 GHz misses the sp bench by 3.1 to 6.5 dB in ``chimatch check`` (-11.87 against -15.71 dB on the schematic at tt_27, -12.67 against -19.15 dB at ss_80, -9.605 against -12.67 dB on the extracted block at tt_27), and it holds within 2.3 dB on the schematic at ff_m20
     - low
     - none yet, the supply node would join every set of nodal equations; the misses are listed as predict rows
     - ``response-supply-1`` (the same bench without the supply wires holds within 0.6 dB)
     - open

Measurements after the sign-off benches
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - 22
     - the project's runs and the sign-off bin devices differently. The project's run folders started ngspice with ``set enable_noisy_r`` alone, so ngspice took the model bin of each multi-finger instance from its total width, while the sign-off starts every run with ``set ngbehavior=hsa``. At tt_27 on the schematic M1 (W = 8 um, nf = 4) drew 242.6 uA in the .op against 198.6 uA with hsa and 198.5 uA predicted, and about 30 predict rows of the schematic on the pending list were put down to the nf instances
     - high
     - one list of ``[spice] init`` lines in signoff/lna.toml (``set enable_noisy_r``, ``set ngbehavior=hsa`` and ``set num_threads=1``) for every run, which the tool writes into the .spiceinit of each run folder and refuses without hsa. A case shows the bin, and its negative form must run cleanly and differ. The schematic rows and figures are re-run
     - binning-hsa-tt_27, binning-hsa-ff_m20 (listed as a miss), binning-without-tt_27 and binning-without-ff_m20 in tests/binning.test; sim-init-3b in tests/sim.test, which fails a configuration whose init lines leave out hsa
     - fixed. At tt_27 the schematic holds every figure of ``chimatch check --corner tt_27`` except S11 at 1.2 GHz (finding 21). The pending rows that blamed the nf instances are removed, and the schematic figures of this table are re-run or marked as taken before the repair. The binning cases' results stand under finding 19 and the review of the third work orders, and the corner effect of delvto stays open under finding 19

Review of the third work orders
-------------------------------

The third work orders were reviewed against the plan and ``signoff help``. The finding below concerns the repair, and the other four concern the sizing loop and its front.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 8

   * - failing case
     - fix
     - covered by
     - state
   * - a negative case that passes by an abort. Without hsa the bare W = 8 um, nf = 4 deck stops in the kit's parameter check, so a case asserting that the two currents do not agree passes with no current at all
     - the negative case must run without an ngspice error and differ by more than 5 %, and an error fails either case
     - binning-without-tt_27 and binning-without-ff_m20, which run through ``chimatch::sim::run`` (it fails on a non-zero exit and on any ngspice error line) and check that each current is printed and positive; binning-missing-1 shows that a run printing no current fails
     - fixed, both negative cases finish without an ngspice error and differ by more than 5 % (74.30 against 50.16 uA at tt_27, 113.3 against 60.93 uA at ff_m20)

Review of the tool
------------------

The tool's own code was read for hangs and races, a seeded mutation draw was run over its newer parts, and the two-tone and noise benches were held against hand checks. Each finding below came with the case that shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 8

   * - failing case
     - fix
     - covered by
     - state
   * - a sizes file holding ``while 1 {}`` hangs the tool, because the command budget of the sizes runner counts no command that a loop body compiles inline, and an empty body holds none
     - the runner refuses ``while``, ``for``, ``lmap``, ``time``, ``timerate``, ``after``, ``vwait``, ``dict`` and ``interp`` with a message that names the command, and ``foreach`` counts its turns against the budget before it runs
     - sizes-2.18 to sizes-2.18f in tests/sizes.test (an empty while loop fails within 5 s with the message, a for loop and a pause are refused, three nested foreach loops stop at the budget, a short foreach still runs), bias-targets-6
     - fixed
   * - four changes from the mutation draw pass every test: the wiring capacitance on g4 entering with the opposite sign, another weighting of the flicker shares of M3 and M4 in the pair's noise term, two arguments of ``chimatch::bias::simulated`` exchanged, and ``sim::devices`` stopping at the first blank line
     - a case for each
     - response-g4-1 and response-g4-2, noisefactor-pair-flicker-1, bias-simulated-2 (the .op of the schematic at tt_27 against the tool's prediction, which tells apart every pair of its figures), sim-devices-1; each case fails on its change, made in a copy of the tool
     - fixed
   * - ``chimatch sim`` took its run folder from the bench and corner alone, so two runs of one bench at one corner started at once wrote into one folder and could read each other's log
     - the run folder names the bench, the corner, the netlist and the process, and ``chimatch sim`` prints it
     - cli-2.8 (two netlists at once, each with its own output level; on the old folder naming the second run printed the first run's level) and cli-2.9 (one netlist twice at once)
     - fixed
   * - the noise bench's source, written with ``temp=16.85``, ran at 317 K at every corner, because ngspice adds an instance temp to 300.15 K, so NF read 0.26 to 0.30 dB low
     - ``dtemp`` from the circuit temperature sets 290 K
     - tests/noisebench.test
     - fixed
   * - the two-tone bench's window, (t ge 30e-9) & (t lt 130e-9), dropped the point at 30 ns, which ``linearize`` places 5.5e-21 s early, so it held 49,999 points and the 1.0 GHz tone leaked into the product's sum (on a memoryless cubic, im3_dbm 0.28 dB high at -40 dBm, 0.86 dB high at -45 dBm, and im3_slope 2.884)
     - the window's edges sit between grid points (29.999 and 129.999 ns)
     - tests/twotone.test (a Fourier sum in Tcl over the written window, and the cubic's own products)
     - fixed
