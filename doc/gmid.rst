The gm/ID tables
================

The sizing reads every transistor from gm/ID tables, which are DC sweeps of one finger of each SKY130 MOS kind at each corner of the specification. A table holds the small-signal values of the finger over a grid of length, Vsb, Vds and Vgs, so a device of several fingers is the finger's values times the number of fingers. The kinds are nfet_01v8, pfet_01v8 and pfet_01v8_lvt.

How the tables are built
------------------------

Each kind at each corner is one ngspice session. The session loads the combined model library of the kit (``libs.tech/combined/sky130.lib.spice`` under ``$PDK_ROOT/sky130A``) once, at the section of the corner's process, and sweeps inside it, because loading the library is slow and a session for each point would spend most of its time loading (DR-9). The deck holds one instance for each length and Vsb, all on the same gate and drain sources and each on a bulk source of its own, and a single nested ``dc`` sweep of Vgs inside Vds drives them all. The deck is written from the template ``gmid_sweep.spice.j2``, and for PMOS every voltage has its sign reversed, so the tables hold magnitudes.

The grid comes from the ``[gmid]`` table of the kit data (``src/ensign_poles/kits/sky130.toml``):

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - L
     - 0.15, 0.25, 0.5, 1, 2, 4 and 8 um for nfet_01v8 and pfet_01v8, 0.35, 0.5, 1, 2, 4 and 8 um for pfet_01v8_lvt (whose least length is 0.35 um)
   * - Vgs
     - 0 to 1.8 V in steps of 10 mV (181 points)
   * - Vds
     - 0.05 to 1.8 V in steps of 50 mV (36 points)
   * - Vsb
     - 0, 0.3, 0.6, 0.9, 1.2 and 1.5 V

Each instance is one finger at the kit's finger width from the ``[fingers]`` table, which is 1 um for nfet_01v8, 2 um for pfet_01v8 and 2.5 um for pfet_01v8_lvt. The layout draws every finger at that width and the SKY130 models are binned by W and L, so the sizing scales a device by whole fingers only. The source and the drain each take half of a contacted region between two gates (0.31 um wide), as in a finger between two others. ``sweep.source_drain`` gives an area of W times 0.155 um and a perimeter of 0.31 um plus W. The perimeter counts the gate edge, because the models set ``permod = 1``.

The corners are the five of the specification, read from the ``[[corner]]`` entries of ``signoff/holdamp_sky130.limits.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process section
     - Temperature
   * - tt
     - tt
     - 27 C
   * - ss_hot
     - ss
     - 125 C
   * - ss_cold
     - ss
     - -40 C
   * - ff_hot
     - ff
     - 125 C
   * - ff_cold
     - ff
     - -40 C

The sessions run in parallel, at most one for each core unless you give ``--jobs``. Each runs on one thread in a folder of its own. A session fails when ngspice exits with an error, prints a line that begins with ``error`` or ``fatal`` or says ``timestep too small``, never prints its closing line, or has not finished after 900 s. A raw file that lacks a vector, is cut short or lies off the kit's grid fails the conversion.

Stored quantities and files
---------------------------

A table is a compressed NumPy file whose arrays are shaped (L, Vsb, Vds, Vgs). It also holds its four axes, the kit, kind, model, corner, process, temperature, finger width ``w`` and the command that wrote it. Every value is for one finger of width ``w``.

.. list-table::
   :header-rows: 1

   * - Array
     - Unit
     - Content
   * - ``id``
     - A
     - drain current, as a magnitude
   * - ``gm``, ``gds``, ``gmb``
     - S
     - transconductance, output conductance and body transconductance
   * - ``vth``, ``vdsat``
     - V
     - threshold and saturation voltage, as magnitudes
   * - ``cgg``, ``cgs``, ``cgd``, ``cdb``, ``csb``
     - F
     - physical capacitances with overlap and junctions (see below)

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``build/gmid/sky130/KIND_CORNER.npz``
     - the table, such as ``pfet_lvt_ss_hot.npz``
   * - ``build/gmid/sky130/KIND_CORNER.png``
     - gm/ID against id/W, gm/gds and fT against gm/ID, one curve for each length, at Vds = 0.9 V and Vsb = 0
   * - ``build/gmid/sky130/runs/KIND_CORNER/``
     - the session's deck ``sweep.spice`` and its output ``run.out`` (the raw file is deleted once it is converted)
   * - ``tests/cases/gmid_slice/sky130_KIND_tt.txt``
     - a committed text slice of one length, Vds and Vsb

The tables are large (18 to 22 MB each), so they are not committed. ``make all`` builds them, because the sizing of the amplifier depends on ``make gmid``.

Capacitances
------------

BSIM4 gives ``cgg``, ``cgs`` and ``cgd`` without the gate overlap, which it reports apart as ``cgso``, ``cgdo`` and ``cgbo``. It gives ``cgs``, ``cgd``, ``cbd`` and ``cbs`` as terms of the capacitance matrix, which are negative for a positive capacitance, and the source and drain junctions apart as ``capbs`` and ``capbd``. The sweep therefore saves all of them and stores the physical values:

.. list-table::
   :header-rows: 1

   * - Stored
     - From the BSIM4 outputs
   * - ``cgg``
     - ``cgg + cgso + cgdo + cgbo``
   * - ``cgs``
     - ``-cgs + cgso``
   * - ``cgd``
     - ``-cgd + cgdo``
   * - ``cdb``
     - ``capbd - cbd``
   * - ``csb``
     - ``capbs - cbs``

The intrinsic matrix terms are not reciprocal, so two of the stored capacitances are not positive everywhere. ``csb`` is negative at some points in triode (Vds below Vdsat). For nfet_01v8 and pfet_01v8 these points lie almost all at Vsb above 0, and for pfet_01v8_lvt many lie at Vsb = 0 as well, down to -5.5 % of ``cgg`` at L = 8 um. ``cgd`` is negative at some points of pfet_01v8 at L = 0.15 um in saturation, down to -3.1 % of ``cgg`` at the ff corners. ``gmb`` of pfet_01v8 at L = 0.15 um and Vsb = 1.5 V is also negative at some points at ff_cold and ss_cold. The tables keep these values as the models give them. Only ``id``, ``gds`` and ``cgg``, the denominators of the ratios, must be positive everywhere, and a table where they are not is refused as garbled.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Work
   * - ``make gmid``
     - runs ``ensign-poles gmid --kit sky130 --out build/gmid/sky130``
   * - ``ensign-poles gmid --kit sky130 --out FOLDER [--jobs N] [--limits FILE]``
     - sweeps every kind at every corner of the limits file (by default ``signoff/holdamp_sky130.limits.toml``) and draws the plots
   * - ``ensign-poles lookup --tables FOLDER KIND CORNER --l L --vds V --vsb V (--gm-id G | --vgs V) QUANTITY...``
     - prints each quantity as ``name = value`` at one point
   * - ``ensign-poles gmid-slice --tables FOLDER --corner C --l L --vds V --vsb V --out FOLDER``
     - writes a text slice of every kind at one length, Vds and Vsb

A quantity of ``lookup`` is ``vgs``, a stored array, one of the ratios ``gm_id`` (S/A), ``id_w`` (A/um), ``gm_gds``, ``ft`` (gm/(2 pi cgg) in Hz) and ``cgg_w`` (F/um), or ``a/b`` of any two of these. For example, the current density and Vgs of pfet_01v8_lvt at gm/ID 17 come from

.. code-block:: text

   $ ensign-poles lookup --tables build/gmid/sky130 pfet_lvt tt --l 1 --vds 0.6 --vsb 0 --gm-id 17 id_w vgs
   id_w = 5.23149e-08
   vgs = 0.398339

On this machine (8 cores, ``nproc``) ``time make gmid`` took 30 s of wall time on 2026-12-25, with 1 min 55 s of user time. The 15 sessions ran in two waves of 7 to 10 s each. The 15 plots are drawn one after another and take about 13 s of the total, as a separate run of ``write_plots`` on the same tables showed. Another job's ngspice runs were using three cores when the build started.

The slices in ``tests/cases/gmid_slice`` hold L = 1 um, Vds = 0.4 V and Vsb = 0 of each kind at tt, one row for each stored Vgs, with the command that cut them and the command of the table they came from in their header. ``lookup`` reads a slice ``sky130_KIND_CORNER.txt`` wherever no table ``KIND_CORNER.npz`` is in the folder, so the lookup tests in CI run on the slices and need no sweep. After a change of the sweep, refresh the slices with

.. code-block:: text

   ensign-poles gmid-slice --kit sky130 --tables build/gmid/sky130 --corner tt --l 1 --vds 0.4 --vsb 0 --out tests/cases/gmid_slice

Lookups
-------

A lookup takes the Vgs curve of the quantity at the requested length, which must be one of the table's grid lengths, and interpolates it bilinearly to the requested Vsb and Vds. Ratios such as gm/ID are formed at the grid points before this interpolation. The curve is then read at the requested Vgs, linearly between the two stored points around it.

A length that is not a grid length (by more than 1e-9 um) is refused, and the message lists the table's lengths. Lengths are not interpolated, because the SKY130 models are binned in L and a value between two grid lengths can lie far from the model at that length. For pfet_01v8_lvt at L = 0.7 um, tt, Vds = 0.6 V and Vsb = 0, id_w interpolated in log(L) between the rows of 0.5 um and 1 um lay 8 % (Vgs = 1.2 V) to 102 % (Vgs = 0.2 V) above a lone ``.op`` of one 2.5 um finger, and 61 % above it at Vgs = 0.4 V, while gm/ID lay 1.3 % to 2.9 % below. These figures were printed by ``.venv/bin/python -m pytest -q -s tests/test_gmid_lengths.py -k lone_op`` on 2026-12-25, and the same comparison against the tables of ``make gmid`` gave the same figures. To size a device at another length, add the length to the ``[gmid]`` lengths of the kit and rebuild the tables with ``make gmid``.

Against gm/ID the lookup walks up in Vgs from the peak of the gm/ID curve and takes the first segment where gm/ID falls to the requested value, with linear interpolation inside that segment. The peak lies at Vgs = 0 on most curves and never above Vgs = 0.33 V. Values above the peak or below the lowest gm/ID past the peak are outside the table. pfet_01v8 rises again in gm/ID over part of moderate inversion (at L = 1 um and tt from 17.37 to 17.45 S/A between Vgs = 0.86 V and 0.92 V), so a gm/ID there is reached at more than one Vgs, and the lookup takes the lowest of them.

The sizing works from currents instead. ``sizing.operating.point_at(table, fingers, current, l, vds, vsb)`` finds the Vgs where one finger carries current/fingers, by interpolation in log(id_w), and returns every stored value at that Vgs, times the number of fingers for the extensive ones. Since id_w rises with Vgs over the whole curve, this is not affected by the rise of pfet_01v8. ``Table.fingers_for`` rounds the width for a current and a gm/ID up to whole fingers and gives the gm/ID of the rounded device. ``ensign-poles size`` refuses a design file whose device length is not a grid length of the device's kind, and the message names the device.

Every failure raises ``GmidError`` with the cause, and the command line prints it after ``ensign-poles:`` and exits with status 2.

.. list-table::
   :header-rows: 1

   * - Case
     - Message
   * - L that is not a grid length (by more than 1e-9 um), between two of them or beyond the first or the last
     - ``L = 0.7 um is not a length of gm/ID table pfet_lvt tt (sky130); its lengths are 0.35, 0.5, 1, 2, 4, 8 um; lengths are not interpolated, because ...``
   * - Vds, Vsb or Vgs outside the grid (by more than 1e-9)
     - ``Vds = 1.9 V is outside gm/ID table pfet_lvt tt (sky130), which holds 0.05 to 1.8 V``
   * - gm/ID above the peak or below the lowest value past it
     - ``gm/ID = 30 S/A is outside gm/ID table pfet_lvt tt (sky130) at L = 1 um, Vds = 0.6 V, Vsb = 0 V, which holds 0.8389963415 to 23.65875787 S/A from its peak upward in Vgs``
   * - unknown kind
     - ``unknown device kind 'nmos': kit sky130 has gm/ID tables of nfet, pfet, pfet_lvt``
   * - unknown corner, with tables of other corners in the folder
     - ``unknown corner 'sf': the gm/ID tables of kit sky130 in ... are at ff_cold, ff_hot, ss_cold, ss_hot, tt``
   * - missing folder, or neither table nor slice
     - ``missing gm/ID tables: the folder ... does not exist (make gmid builds them)``, ``missing gm/ID table: neither ... nor ... exists``
   * - garbled table or slice
     - ``gm/ID table ... is garbled`` or ``is not a readable npz file``, naming the missing array, field or column, the wrong shape, an axis that does not rise, a value that is not finite, an ``id``, ``gds`` or ``cgg`` that is not positive, or the line of a slice that is cut short or holds a word
   * - table of another kit, kind or corner, or of another finger width
     - ``gm/ID table ... is of kind pfet, not nfet``, ``... was swept at a finger width of 1.5 um, but kit sky130 draws nfet in fingers of 1 um; rebuild the tables``
   * - unknown kit
     - ``unknown kit 'nokit'; the kits with data are sky130``
   * - unknown quantity, or both or neither of ``vgs`` and ``gm_id`` given to ``Table.lookup``
     - ``unknown quantity 'gain' ...``, ``a lookup takes exactly one of vgs and gm_id``

Figures of the budget
---------------------

The figures below are gm/ID (S/A) of each device at its current and length, from ``point_at`` at every corner. They were printed by ``PYTHONPATH=src .venv/bin/python doc/gmid_figures.py`` on 2026-12-25, on the tables of ``make gmid`` of the same day. The script reads the tables, ``designs/holdamp/sky130/design.toml`` and ``designs/holdamp/sky130/sizes.toml``.

The planned input pair runs at 1 uA per device (Budgets section of the plan) at W = 20 um and L = 1 um, and pfet_01v8 is given at the same point for the plan's PMOS figures. Vds is 0.6 V, the design file's estimate for the input pair. With the n-well on vdd and the gate at vcm = 0.4 V, Vsb is vdd - vcm - Vsg, which the script solves at each corner (its values are in the table).

.. list-table:: gm/ID of the planned devices at 1 uA, W = 20 um, L = 1 um, Vds = 0.6 V
   :header-rows: 1

   * - Device
     - Body
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - pfet_01v8_lvt, 8 fingers
     - Vsb = 0
     - 17.12
     - 14.67
     - 19.20
     - 14.47
     - 18.89
   * - pfet_01v8_lvt, 8 fingers
     - well on vdd
     - 17.67
     - 15.73
     - 20.05
     - 15.47
     - 19.73
   * -
     - Vsb of the well on vdd (V)
     - 0.83
     - 0.90
     - 0.64
     - 1.06
     - 0.79
   * - pfet_01v8, 10 fingers
     - Vsb = 0
     - 17.45
     - 14.34
     - 22.12
     - 14.40
     - 22.19
   * - pfet_01v8, 10 fingers
     - well on vdd
     - 17.77
     - 14.40
     - 21.69
     - 14.44
     - 22.20
   * -
     - Vsb of the well on vdd (V)
     - 0.38
     - 0.52
     - 0.27
     - 0.54
     - 0.29

The plan gives 17.5 at tt, 16.3 at ss_hot and 14.6 at ff_hot for a PMOS at 1 uA (DR-7 of the design review, for pfet_01v8). The tables confirm 17.5 at tt (17.45) and come close at ff_hot (14.40, 1.4 % lower). They correct ss_hot to 14.34, which is 12 % under 16.3, so ss_hot and not ff_hot is the lowest corner of pfet_01v8. At ss_hot and ff_hot, a Vds from 0.3 V to 1.0 V or a well on vdd moves the pfet_01v8 figures by less than 0.1. The lvt pair with its well on vdd, as the design ties it, reaches 17.67 at tt and 15.47 at ff_hot, its lowest corner.

The sized design takes each device's current, fingers and length from ``sizes.toml`` and its Vds and Vsb from ``design.toml``. The tt column agrees with ``gm_id_tt`` of ``sizes.toml`` to its rounding.

.. list-table:: gm/ID of the sized design
   :header-rows: 1

   * - Device
     - Kind
     - Fingers, L (um)
     - Current (uA)
     - Vds, Vsb (V)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - M1, M2
     - pfet_01v8_lvt
     - 4, 1
     - 0.75
     - 0.6, 0.6
     - 17.12
     - 14.95
     - 19.54
     - 14.73
     - 19.32
   * - M11
     - pfet_01v8
     - 6, 2
     - 1.5
     - 0.6, 0
     - 15.20
     - 12.30
     - 18.52
     - 12.41
     - 18.72
   * - M3
     - pfet_01v8
     - 2, 2
     - 1.5
     - 1.1, 0
     - 11.54
     - 9.51
     - 13.51
     - 9.69
     - 13.81
   * - M4
     - pfet_01v8
     - 2, 2
     - 1.5
     - 1.0, 0
     - 11.53
     - 9.51
     - 13.51
     - 9.69
     - 13.81
   * - M5, M6
     - nfet_01v8
     - 4, 1
     - 1.5
     - 0.5, 0.25
     - 18.52
     - 15.84
     - 20.88
     - 16.09
     - 21.23
   * - M7, M8
     - nfet_01v8
     - 9, 2
     - 2.25
     - 0.25, 0
     - 18.97
     - 15.62
     - 21.61
     - 15.93
     - 21.93
   * - M9
     - pfet_01v8
     - 6, 1
     - 3
     - 1.4, 0
     - 15.34
     - 12.43
     - 18.47
     - 12.56
     - 18.75
   * - M10
     - nfet_01v8
     - 12, 2
     - 3
     - 0.4, 0
     - 19.00
     - 15.64
     - 21.63
     - 15.96
     - 21.93
   * - MB1
     - nfet_01v8
     - 1, 2
     - 0.25
     - 0.6, 0
     - 18.97
     - 15.64
     - 21.60
     - 15.94
     - 21.88
   * - MB2
     - nfet_01v8
     - 1, 2
     - 0.25
     - 0.9, 0
     - 18.91
     - 15.61
     - 21.52
     - 15.89
     - 21.77
   * - MB3
     - pfet_01v8
     - 1, 2
     - 0.25
     - 0.9, 0
     - 15.21
     - 12.31
     - 18.53
     - 12.42
     - 18.73
   * - MB4
     - pfet_01v8
     - 1, 2
     - 0.25
     - 1.0, 0
     - 15.21
     - 12.31
     - 18.54
     - 12.42
     - 18.74
   * - MB5
     - nfet_01v8
     - 1, 1
     - 0.25
     - 0.6, 0.25
     - 19.56
     - 16.65
     - 21.85
     - 16.92
     - 22.14
   * - MB6
     - nfet_01v8
     - 5, 8
     - 0.25
     - 0.25, 0
     - 19.73
     - 15.74
     - 22.84
     - 15.97
     - 23.28

MB6 is a chain of five fingers in series, while ``point_at`` takes its five fingers in parallel at the whole Vds, as the sizing does. Its row therefore does not describe the chain.

Checks of the tables
--------------------

``tests/test_gmid_spice.py`` sweeps its own small grid (L of 1 and 4 um, Vds of 0.35 to 0.45 V, Vsb of 0 and 0.3 V) of every kind at every corner, with the same code as ``make gmid``, and holds it to ngspice and to device physics. The figures below are those that ``PYTHONPATH=src .venv/bin/python -m pytest -q -s tests/test_gmid_spice.py`` printed on 2026-12-25 (46 passed in 13 s).

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - ``id`` and ``gm`` against a lone finger's ``.op`` in a deck of its own, at tt, L = 1 um, Vds = 0.4 V, Vsb = 0.3 V and the Vgs nearest gm/ID 12.5
     - within 1 %
     - 0.000 % for all three kinds
   * - ``cgg`` against the gate current of the same finger in an ``.ac`` run at 1 MHz
     - within 5 %, and nearer than BSIM4's ``cgg`` without overlap
     - -0.17 % (nfet_01v8), -0.15 % (pfet_01v8), -0.07 % (pfet_01v8_lvt)
   * - ``gm`` against the central slope of ``id`` over 20 mV of Vgs, at every point at tt with gm/ID from 10 to 15
     - within 2 %
     - worst +0.37 % (nfet_01v8, 105 points), +0.31 % (pfet_01v8, 132 points), +0.22 % (pfet_01v8_lvt, 150 points)
   * - largest gm/ID at L = 4 um, Vds = 0.4 V, Vsb = 0, at every corner
     - between 0.6/Ut and 1/Ut
     - see the table below

Without the overlap, ``cgg`` would lie 8.7 % under the ``.ac`` value for nfet_01v8, which the 5 % limit catches, but only 2.8 % and 1.2 % under it for pfet_01v8 and pfet_01v8_lvt. For those two only the second condition (nearer than the bare value) catches a dropped overlap.

.. list-table:: Largest gm/ID (S/A) in weak inversion and its bounds
   :header-rows: 1

   * - Corner
     - 0.6/Ut
     - 1/Ut
     - nfet_01v8
     - pfet_01v8
     - pfet_01v8_lvt
   * - tt (27 C)
     - 23.20
     - 38.66
     - 26.54
     - 30.12
     - 27.11
   * - ss_hot (125 C)
     - 17.49
     - 29.15
     - 19.93
     - 22.68
     - 19.79
   * - ss_cold (-40 C)
     - 29.86
     - 49.77
     - 34.18
     - 38.75
     - 35.35
   * - ff_hot (125 C)
     - 17.49
     - 29.15
     - 19.91
     - 22.71
     - 17.50
   * - ff_cold (-40 C)
     - 29.86
     - 49.77
     - 34.19
     - 38.80
     - 35.18

Every largest value lies at Vgs = 0, the first point of the grid, except pfet_01v8 at ss_cold (Vgs = 0.01 V). pfet_01v8_lvt at ff_hot lies only 0.07 % inside its lower bound, because at Vgs = 0 this low-threshold device at 125 C has not yet reached its weak-inversion plateau.

The same file feeds the conversion raw files with a vector missing, a garbled header, data cut short and a grid that differs from the kit's, and runs a session without the model library or with a library that lacks the models. Each must fail with its cause.

``tests/test_gmid_table.py`` runs on the committed slices (37 tests). It holds lookups at a stored row to the row, interpolation between two rows and across a square of Vsb and Vds at a grid length to values worked from the rows, the refusal of lengths between two grid lengths, the lowest-Vgs rule on the rise of pfet_01v8, the ends of every axis and of the gm/ID range and points 1e-6 beyond them, the worst corner in both orders, the rounding to whole fingers just past a step, and the failures of the table above.

``tests/test_gmid_lengths.py`` (28 tests) runs mostly on the committed slices, repeated at the kit's lengths. It takes every grid length and points within 1e-9 um of it, and refuses points 2e-9 um on either side, lengths below the first and above the last, and L = 0.7 um on every path that takes a length and on the command line. ``write_slices`` must write no slice when one kind lacks the length. The file also holds the lengths of the design file to the kit's grid and runs the lone ``.op`` comparison of the section on lookups.
