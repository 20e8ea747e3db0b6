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

Checks
------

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
