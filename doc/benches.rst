Benches of the hold amplifier
=============================

The benches in ``benches/`` measure the hold amplifier in the terms of its specification rows. Each is a plain ngspice deck with ideal sources, the load and the instance ``xdut`` of ``holdamp``, and its ``.control`` block prints every figure as ``name = value`` in the unit of its row. The sign-off configuration lists the benches, and signoff supplies the models of the corner, the temperature, ``vdd`` and the parameters of the rows (``cload``, ``vcm``, ``vlow``, ``vhigh``).

While you design, you run one bench with ``signoff sim``:

.. code-block:: sh

   signoff sim signoff/holdamp_sky130.toml loop --schematic --corner tt --at cload=1p,5p --samples 0

It prints one line for each run, such as::

   loop tt cload=1p vcm=0.4: idd_ua=7.9318, gain_db=94.991, gbw_mhz=3.9777, pm_deg=92.396

A figure that the deck prints more than once, such as the frequency of each unity crossing, is shown as its least and greatest value (``gbw_mhz=3.1379..41.5``). A run that fails shows the reason in place of the figures.

Load sweep
----------

``ensign-poles sweep`` runs the loop bench and the step bench on the schematic at CL from 1 pF to 5 pF in steps of 0.5 pF, at every corner of the limits file. It shows how the supply current, loop gain, crossing, phase margin and settling move with the load, and it holds every run to the rows of the limits file at all nine loads, not only at the loads that each row lists.

Running the sweep
~~~~~~~~~~~~~~~~~

Run it from the top of the checkout:

.. code-block:: sh

   ensign-poles sweep --kit sky130 [--loads 1p,1.5p,2p] [--corners tt,ss_hot] [--bench loop] [--out build/sweep/sky130] [--jobs N]

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--kit``
     - the kit, ``sky130`` by default. The sweep reads ``signoff/holdamp_KIT.toml`` and the limits file that it includes.
   * - ``--config``
     - another sign-off configuration
   * - ``--loads``
     - the loads in pF, rising, with commas between them. The default is 1 pF to 5 pF in steps of 0.5 pF.
   * - ``--corners``
     - some corners of the limits file, with commas between them. The default is all of them.
   * - ``--bench``
     - a bench to run, given once for each bench. The default is ``loop`` and ``step``.
   * - ``--out``
     - the output folder, ``build/sweep/KIT`` by default
   * - ``--jobs``
     - the cores that each ``signoff sim`` call uses, the number of cores by default. Every ngspice run has its own folder and one thread.

The sweep makes one ``signoff sim`` call for each bench and corner, with every load in its ``--at cload=`` list, ``--schematic`` and ``--samples 0``. The calls run one after another, and each has an output folder of its own (``runs/BENCH_CORNER``). This is needed because signoff empties the folder that a call writes to and locks it while the call runs, so two calls with one folder would remove each other's runs or refuse to start. The default folder of ``signoff sim`` (``build/signoff/holdamp_sky130.sim.BENCH``) is never used, so a ``signoff sim`` that you start by hand does not disturb the sweep. The sweep reads the run lines that each call prints, and it does not read signoff's ``spec/table.md`` or ``spec/values.csv``.

The command prints the tables, the failed runs and the run time, and writes its files. It exits with 1 when any run fails and with 0 otherwise. A missing or garbled configuration, an unknown kit or corner, or a load that is not given in pF stops it with exit code 2 and a message.

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``sweep.csv``
     - one line for each corner and load with its status, every figure of both benches and the reasons of any failure. A figure printed several times is written as ``least..greatest``.
   * - ``sweep.txt``
     - every figure against CL and corner, the worst point of each bounded figure and the failed runs, as reStructuredText tables
   * - ``sweep.png``
     - GBW, phase margin and settling time (rise and fall) against CL, one colour for each corner, with the bounds of the rows
   * - ``runs/BENCH_CORNER/``
     - the output folder of one ``signoff sim`` call, with the deck and log of every run in ``spec/BENCH/``
   * - ``runs/BENCH_CORNER.out``
     - the command line, everything the call printed and its exit code

How a run is judged
~~~~~~~~~~~~~~~~~~~

A run is one bench at one corner and load. It fails in any of these cases:

- Its ``signoff sim`` call cannot be started, exits with a code other than 0 or 1, or prints a run line that cannot be read. Every run of that call then fails.
- The call prints no line for its load.
- ngspice or signoff voids the run, or the bench prints no figure.
- A figure that a row of the limits file names is missing or is not a number.
- A figure lies outside the bounds of the rows that name it. Stretch rows gate nothing. Where a figure was printed several times, the value nearest its bound counts, and a figure with only a max fails when it is negative.
- The call exits with 1 although every one of its runs passes by the rules above.

In the tables, a star marks a figure that was printed several times and an exclamation mark a value outside its row. A failed run shows as ``failed``, ``missing`` or ``none`` and is listed with its reason under the tables. For each bounded figure, the last table gives the point nearest its bound. Of two points equally near, the one that comes first in the order of the corners and loads is given.

Results on SKY130
~~~~~~~~~~~~~~~~~

The run of 2026-12-25 was ``ensign-poles sweep --kit sky130`` from the top of the checkout. It made 90 runs (two benches, five corners and nine loads) in 58 s of wall-clock time on 8 cores (56 s in the command's own report), and all 90 passed. The tables below are copied from its ``sweep.txt``.

.. table:: Unity crossing of the loop gain in MHz

   =======  =====  ======  =======  ======  =======
   CL (pF)  tt     ss_hot  ss_cold  ff_hot  ff_cold
   =======  =====  ======  =======  ======  =======
   1        3.978  3.138   3.811    4.128   5.066
   1.5      4.026  3.17    3.847    4.192   5.141
   2        4.071  3.201   3.881    4.248   5.207
   2.5      4.112  3.231   3.914    4.294   5.263
   3        4.147  3.258   3.945    4.327   5.304
   3.5      4.176  3.282   3.973    4.343   5.328
   4        4.196  3.303   3.997    4.341   5.333
   4.5      4.207  3.319   4.016    4.323   5.32
   5        4.208  3.331   4.032    4.29    5.289
   =======  =====  ======  =======  ======  =======

.. table:: Phase margin in degrees

   =======  =====  ======  =======  ======  =======
   CL (pF)  tt     ss_hot  ss_cold  ff_hot  ff_cold
   =======  =====  ======  =======  ======  =======
   1        92.4   94.01   94.06    90.28   90.58
   1.5      90.31  92.35   92.5     87.44   87.89
   2        88.13  90.62   90.89    84.44   85.06
   2.5      85.86  88.82   89.21    81.3    82.11
   3        83.5   86.96   87.49    78.09   79.07
   3.5      81.09  85.04   85.71    74.86   76
   4        78.64  83.08   83.89    71.68   72.96
   4.5      76.19  81.08   82.04    68.63   70.01
   5        73.77  79.07   80.17    65.75   67.2
   =======  =====  ======  =======  ======  =======

.. table:: Settling to 0.1 % after the rising step in us

   =======  ======  ======  =======  ======  =======
   CL (pF)  tt      ss_hot  ss_cold  ff_hot  ff_cold
   =======  ======  ======  =======  ======  =======
   1        0.4319  0.5452  0.4351   0.4375  0.3465
   1.5      0.4135  0.532   0.4238   0.4103  0.3246
   2        0.4092  0.5338  0.4241   0.4009  0.3159
   2.5      0.3913  0.5185  0.4119   0.3729  0.2953
   3        0.361   0.4885  0.3906   0.4011  0.3129
   3.5      0.3809  0.5152  0.4078   0.418   0.2792
   4        0.3969  0.4674  0.4132   0.3703  0.2915
   4.5      0.3486  0.4882  0.3887   0.3897  0.3028
   5        0.3617  0.5058  0.399    0.4074  0.3116
   =======  ======  ======  =======  ======  =======

.. table:: Settling to 0.1 % after the falling step in us

   =======  ======  ======  =======  ======  =======
   CL (pF)  tt      ss_hot  ss_cold  ff_hot  ff_cold
   =======  ======  ======  =======  ======  =======
   1        0.5793  0.6691  0.6333   0.5622  0.5434
   1.5      0.6677  0.7189  0.6546   0.6468  0.5921
   2        0.6854  0.7849  0.7234   0.7066  0.6554
   2.5      0.7874  0.8316  0.7763   0.748   0.7038
   3        0.8259  0.9296  0.8717   0.8443  0.7978
   3.5      0.918   0.9573  0.9088   0.8631  0.8273
   4        0.9365  1.049   0.9987   0.9538  0.9162
   4.5      1.025   1.053   1.017    1.041   1.003
   5        1.111   1.141   1.104    1.125   1.088
   =======  ======  ======  =======  ======  =======

.. table:: Worst point of each figure that a row bounds

   ===================  ===========  ======  ======  =======  ======
   Figure               Row          Worst   Corner  CL (pF)  Status
   ===================  ===========  ======  ======  =======  ======
   loop.idd_ua          at most 10   8.096   ff_hot  1        met
   loop.gain_db         at least 60  92.15   ff_hot  1        met
   loop.gbw_mhz         at least 1   3.138   ss_hot  1        met
   loop.pm_deg          at least 55  65.75   ff_hot  5        met
   step.settle_rise_us  at most 3    0.5452  ss_hot  1        met
   step.settle_fall_us  at most 3    1.141   ss_hot  5        met
   ===================  ===========  ======  ======  =======  ======


The supply current (7.76 to 8.10 uA) and the loop gain at 1 Hz (92.1 to 96.3 dB) differ between the corners but not between the loads. Every run found one unity crossing. The crossing moves by less than 0.3 MHz at each corner over the sweep, while the phase margin falls steadily with the load and is least at ff_hot with 5 pF.

Settling after the rising step stays between 0.28 and 0.55 us at every load. Settling after the falling step grows with the load from 0.54 to 1.14 us, because the falling output slews. At 5 pF the bench's peak falling rate is 0.52 to 0.55 V/us, near the 0.6 V/us that the 3 uA of M10 gives on 5 pF, and its slewing time (to within 5 % of the step) rises from 0.20 to 0.23 us at 1 pF to 0.72 to 0.76 us at 5 pF. The slewing figures of the step bench (``slew_rise_us``, ``slew_fall_us``, ``sr_rise`` and ``sr_fall``) are in ``sweep.csv`` and ``sweep.txt``.

The benches
-----------

Every bench is a plain ngspice deck in ``benches/`` with ideal sources, the load and the amplifier instance ``xdut``. signoff supplies the models, the corner and the parameters of the rows, and ``designs/holdamp/sky130/bias.spice`` gives the reference current through the ``[spice]`` include of the configuration.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Prints
   * - ``loop.sp``
     - loop gain of the follower by double injection in the feedback wire
     - ``idd_ua``, ``gain_db`` at 1 Hz, ``gbw_mhz`` and ``pm_deg`` at every unity crossing
   * - ``step.sp``
     - the follower stepped from ``vlow`` to ``vhigh`` and back with 5 ns edges and 12 us halves
     - ``settle_rise_us`` and ``settle_fall_us`` from the edge to the last exit from a band of 0.1 % of the step around the output at the end of the half, ``slew_rise_us`` and ``slew_fall_us`` from the edge until the output comes within 20 mV of its final value, and the peak slew rates ``sr_rise`` and ``sr_fall`` in V/us
   * - ``psrr.sp``
     - AC ripple on vdd with the follower closed
     - ``psrr_db`` at 10 kHz
   * - ``noise.sp``
     - .noise of the follower at out
     - ``noise_uvrms`` from 1 Hz to 1 MHz
   * - ``offset.sp``
     - operating point of the follower
     - ``offset_mv``, out minus inp
   * - ``range.sp``
     - the follower's input swept from 0.15 V to 0.65 V (design runs only, in ``signoff/crossings_sky130.toml``)
     - ``range_error_mv``, the largest difference of out from inp

A step that does not settle within its half, or whose output moves less than 90 % or more than 110 % of the input step, prints the whole half as its settling time, so that it fails its row.

Results on the schematic
------------------------

The figures below come from ``signoff sim signoff/holdamp_sky130.toml BENCH --schematic --samples 0`` at every corner, run on 2026-12-25 on the sizing of ``designs/holdamp/sky130/sizes.toml``.

.. list-table:: Settling (rows at most 3 us)
   :header-rows: 1

   * - Corner
     - CL
     - Rise
     - Fall
     - Falling slew
     - I10/(CL + Cc)
   * - tt
     - 1 pF
     - 0.432 us
     - 0.579 us
     - 2.006 V/us
     - 1.935 V/us
   * - tt
     - 5 pF
     - 0.362 us
     - 1.111 us
     - 0.534 V/us
     - 0.540 V/us
   * - ss_hot
     - 1 pF
     - 0.545 us
     - 0.669 us
     - 1.991 V/us
     - 1.856 V/us
   * - ss_hot
     - 5 pF
     - 0.506 us
     - 1.141 us
     - 0.529 V/us
     - 0.536 V/us
   * - ss_cold
     - 5 pF
     - 0.399 us
     - 1.104 us
     - 0.521 V/us
     - 0.528 V/us
   * - ff_hot
     - 5 pF
     - 0.407 us
     - 1.125 us
     - 0.546 V/us
     - 0.552 V/us
   * - ff_cold
     - 5 pF
     - 0.312 us
     - 1.088 us
     - 0.539 V/us
     - 0.545 V/us

Every corner with CL of 1, 2.2 and 5 pF settles within 0.545 us rising and 1.141 us falling. On the falling edge M9 cuts off and M10 discharges CL and Cc together, so the slew rate follows I10/(CL + Cc), as DR-6 says. With CL of 5 pF the measured rate lies within 1.3 % of it, and it takes 0.72 us to 0.76 us of the fall. With 1 pF the peak rate runs up to 18 % above it (ss_cold), which was not looked into. The rising edge does not slew at the tail current over Cc, because vx rises with the output while it slews. ``tests/test_step_bench.py`` holds the falling rate to I10/(CL + Cc) within 5 % at tt with 5 pF and the current in Cc on the rising edge to the tail current within 30 %.

.. list-table:: Stretch rows
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - psrr at 10 kHz, CL 5 pF (at least 50 dB)
     - 79.6 dB
     - 78.1 dB
     - 79.1 dB
     - 79.4 dB
     - 80.5 dB
   * - noise from 1 Hz to 1 MHz, CL 1 pF (at most 100 uV)
     - 195 uV
     - 227 uV
     - 177 uV
     - 219 uV
     - 171 uV
   * - noise from 1 Hz to 1 MHz, CL 5 pF (at most 100 uV)
     - 196 uV
     - 228 uV
     - 178 uV
     - 220 uV
     - 172 uV
   * - offset without mismatch
     - 0.15 mV
     - 0.22 mV
     - 0.12 mV
     - 0.23 mV
     - 0.12 mV

PSRR meets its row with about 28 dB to spare. The noise row is missed at every corner by 1.7 to 2.3 times. At tt with 5 pF, .noise gives 144 uV of thermal and 133 uV of flicker noise. The folding sinks M7 and M8 give the largest parts (about 84 uV thermal and 89 uV flicker each), because each carries 2.25 uA in weak inversion, so its gm is about 3.3 times gm1 and its noise current reaches v1 at unit gain. Meeting the row needs sinks with a much lower gm/ID and larger area, which the 0.18 V to 0.29 V at vx leaves little room for, or more current in the pair. The offset sigma of 30 mismatch samples at tt is 7.93 mV against at most 2 mV. Both are stretch rows, which gate nothing, and both stay listed on ``signoff/pending`` as misses.

The checks of ``tests/test_benches_small.py`` hold PSRR by .ac to a transient with a 10 mV, 10 kHz ripple on vdd (79.643 dB against 79.643 dB), the integrated noise to an estimate from the pair's, mirror's and sinks' channel noise 2q ID with the flicker part from .noise (196 uV against 184 uV), and the offset to a DC sweep of the open-loop amplifier (0.152 mV against 0.153 mV), all at tt.

Input range and the crossings
-----------------------------

``signoff/crossings_sky130.toml`` is a configuration for design runs only. It adds four corners to the specification's: ss at -40 C and ff at 125 C with vdd 10 % low (1.62 V), ss at 125 C with res and cap low, and ff at -40 C with res and cap high. The runs below used ``signoff sim signoff/crossings_sky130.toml BENCH --schematic --corner C --samples 0`` on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop, CL 1 pF
     - Loop, CL 5 pF
     - Settling rise and fall, CL 5 pF
     - Offset
   * - ss_cold_low_vdd
     - 95.1 dB, 3.65 MHz, 93.6 deg
     - 3.83 MHz, 80.2 deg
     - 0.404 us, 1.104 us
     - 0.14 mV
   * - ff_hot_low_vdd
     - 91.5 dB, 4.01 MHz, 90.1 deg
     - 4.13 MHz, 66.5 deg
     - 0.400 us, 1.123 us
     - 0.24 mV
   * - ss_hot_passives_low
     - 92.6 dB, 4.12 MHz, 90.3 deg
     - 4.29 MHz, 65.0 deg
     - 0.417 us, 1.140 us
     - 0.22 mV
   * - ff_cold_passives_high
     - 96.2 dB, 3.87 MHz, 94.1 deg
     - 4.09 MHz, 80.4 deg
     - 0.392 us, 1.091 us
     - 0.12 mV

The amplifier works at every crossing and meets every binding row there that these benches measure, so no crossing became a row of the project's own. The supply current at the crossings was 7.73 uA to 8.08 uA.

The range bench swept the follower's input from 0.15 V to 0.65 V. The output stayed within 0.12 mV of the input at ss_cold, 0.25 mV at ff_hot and 0.28 mV at ff_hot with vdd 1.62 V, which closes the SKY130 part of DR-4 together with the step bench at those corners.
