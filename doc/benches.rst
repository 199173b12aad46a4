Benches of the hold amplifier
=============================

The benches in ``benches/`` measure the hold amplifier in the terms of its specification rows. Each is a plain ngspice deck with ideal sources, the load and the instance ``xdut`` of ``holdamp``, and its ``.control`` block prints every figure as ``name = value`` in the unit of its row. The sign-off configuration lists the benches, and signoff supplies the models of the corner, the temperature, ``vdd`` and the parameters of the rows (``cload``, ``vcm``, ``vlow``, ``vhigh``).

While you design, you run one bench with ``signoff sim``:

.. code-block:: sh

   signoff sim signoff/holdamp_sky130.toml loop --schematic --corner tt --at cload=1p,5p --samples 0

It prints one line for each run. The line of tt with 1 pF in this session's load sweep (below) was::

   loop tt cload=1p vcm=0.4: idd_ua=7.931, gain_db=87.604, gbw_mhz=2.092, pm_deg=89.169, gm_db=13.338

The loop bench prints ``gm_db`` on every run, and the configuration bounds it by its own row ``gain_margin``. A figure that the deck prints more than once, such as the frequency of each unity crossing, is shown as its least and greatest value with two dots between them. A run that fails shows the reason in place of the figures.

Load sweep
----------

``ensign-poles sweep`` runs the loop bench and the step bench on the schematic at CL from 1 pF to 5 pF in steps of 0.5 pF, at every corner of the limits file. It shows how the supply current, loop gain, crossing, phase margin, gain margin and settling move with the load, and it holds every run to the rows of the limits file and to the configuration's own rows (``gain_margin``) at all nine loads, not only at the loads that each row lists.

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
     - the kit, ``sky130`` by default. The sweep reads ``signoff/holdamp_KIT.toml`` and the limits file that it includes, with the ``[[spec]]`` rows of both.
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
     - every figure against CL and corner, the worst point of each bounded figure, the least ``gm_db`` where no row bounds it, and the failed runs, as reStructuredText tables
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
- A figure that a row of the limits file or of the configuration names is missing or is not a number.
- The loop bench prints no ``gm_db`` or one that is not a number. This figure is needed on every run, even with a configuration that has no row for it.
- A figure lies outside the bounds of the rows that name it. Stretch rows gate nothing. Where a figure was printed several times, the value nearest its bound counts, and a figure with only a max fails when it is negative.
- The call exits with 1 although every one of its runs passes by the rules above.

In the tables, a star marks a figure that was printed several times and an exclamation mark a value outside its row. A failed run shows as ``failed``, ``missing`` or ``none`` and is listed with its reason under the tables. For each bounded figure, the table of worst points gives the point nearest its bound. Of two points equally near, the one that comes first in the order of the corners and loads is given. ``gain_margin`` is a row of the project's configuration, not of the limits file, and its figure ``loop.gm_db`` shows in this table like the figures of the specification's rows. With a configuration that has no row for ``gm_db``, a further table gives its least value and where it occurs.

Results on SKY130
~~~~~~~~~~~~~~~~~

The run of 2026-12-25 on the committed sizing was ``PYTHONPATH=src .venv/bin/python -m ensign_poles.cli sweep --kit sky130 --jobs 6`` under ``taskset -c 0-3,6,7``, from the top of the checkout, which is ``ensign-poles sweep --kit sky130 --jobs 6``, with the step bench at its maximum step of 2 ns. It made 90 runs (two benches, five corners and nine loads) with 6 ngspice runs at once on a machine of 8 cores, whose other two cores ran other jobs. It took 436 s by the command's own report, and all 90 runs passed. The tables below are copied from its ``sweep.txt``.

.. table:: Unity crossing of the loop gain in MHz

   =======  =====  ======  =======  ======  =======
   CL (pF)  tt     ss_hot  ss_cold  ff_hot  ff_cold
   =======  =====  ======  =======  ======  =======
   1        1.838  1.474   1.777    1.853   2.246
   1.5      1.842  1.477   1.78     1.858   2.251
   2        1.845  1.48    1.782    1.862   2.256
   2.5      1.849  1.482   1.785    1.865   2.26
   3        1.852  1.485   1.788    1.868   2.263
   3.5      1.854  1.487   1.79     1.87    2.266
   4        1.857  1.489   1.792    1.872   2.269
   4.5      1.859  1.491   1.794    1.873   2.271
   5        1.86   1.492   1.796    1.874   2.272
   =======  =====  ======  =======  ======  =======

.. table:: Phase margin in degrees

   =======  =====  ======  =======  ======  =======
   CL (pF)  tt     ss_hot  ss_cold  ff_hot  ff_cold
   =======  =====  ======  =======  ======  =======
   1        76.94  77.9    79.56    73.7    75.79
   1.5      76.14  77.2    78.94    72.66   74.86
   2        75.34  76.5    78.32    71.62   73.93
   2.5      74.53  75.8    77.7     70.57   72.99
   3        73.71  75.09   77.08    69.51   72.05
   3.5      72.9   74.38   76.45    68.46   71.11
   4        72.08  73.67   75.83    67.41   70.16
   4.5      71.26  72.95   75.2     66.36   69.22
   5        70.44  72.24   74.56    65.31   68.28
   =======  =====  ======  =======  ======  =======

.. table:: Least gain margin in dB

   =======  =====  ======  =======  ======  =======
   CL (pF)  tt     ss_hot  ss_cold  ff_hot  ff_cold
   =======  =====  ======  =======  ======  =======
   1        17.12  17      17.46    16.47   17.03
   1.5      16.67  16.54   17.09    15.95   16.58
   2        16.33  16.2    16.81    15.52   16.23
   2.5      16.04  15.92   16.58    15.17   15.92
   3        15.79  15.68   16.38    14.85   15.65
   3.5      15.56  15.46   16.2     14.56   15.4
   4        15.35  15.26   16.03    14.3    15.17
   4.5      15.15  15.08   15.88    14.05   14.95
   5        14.96  14.9    15.73    13.82   14.74
   =======  =====  ======  =======  ======  =======

.. table:: Settling to 0.1 % after the rising step in us

   =======  ======  ======  =======  ======  =======
   CL (pF)  tt      ss_hot  ss_cold  ff_hot  ff_cold
   =======  ======  ======  =======  ======  =======
   1        0.5738  0.7025  0.6852   0.6405  0.4779
   1.5      0.57    0.6982  0.6821   0.6406  0.4746
   2        0.5662  0.6938  0.6789   0.6405  0.4714
   2.5      0.5625  0.6895  0.6758   0.6403  0.4684
   3        0.559   0.6852  0.6726   0.6399  0.4655
   3.5      0.5555  0.6809  0.6694   0.6394  0.5386
   4        0.5522  0.6767  0.6661   0.6388  0.5462
   4.5      0.549   0.6725  0.6629   0.6381  0.5509
   5        0.5459  0.6684  0.6596   0.6373  0.5544
   =======  ======  ======  =======  ======  =======

.. table:: Settling to 0.1 % after the falling step in us

   =======  =====  ======  =======  ======  =======
   CL (pF)  tt     ss_hot  ss_cold  ff_hot  ff_cold
   =======  =====  ======  =======  ======  =======
   1        1.124  0.9513  1.163    1.075   1.064
   1.5      1.288  1.094   1.326    1.242   1.215
   2        1.439  1.46    1.478    1.393   1.359
   2.5      1.584  1.648   1.625    1.538   1.501
   3        1.726  1.811   1.769    1.677   1.64
   3.5      1.866  1.963   1.911    1.814   1.779
   4        2.004  2.109   2.052    1.949   1.916
   4.5      2.142  2.252   2.192    2.082   2.053
   5        2.279  2.392   2.332    2.214   2.189
   =======  =====  ======  =======  ======  =======

.. table:: Worst point of each gated figure

   ===================  ===========  ======  ======  =======  ======
   Figure               Row          Worst   Corner  CL (pF)  Status
   ===================  ===========  ======  ======  =======  ======
   loop.idd_ua          at most 10   9.637   ff_hot  1        met
   loop.gain_db         at least 60  102.8   ff_hot  1        met
   loop.gbw_mhz         at least 1   1.474   ss_hot  1        met
   loop.pm_deg          at least 55  65.31   ff_hot  5        met
   step.settle_rise_us  at most 3    0.7025  ss_hot  1        met
   step.settle_fall_us  at most 3    2.392   ss_hot  5        met
   loop.gm_db           at least 10  13.82   ff_hot  5        met
   ===================  ===========  ======  ======  =======  ======

The supply current (9.44 to 9.64 uA) and the loop gain at 1 Hz (102.8 to 104.7 dB) differ between the corners but not between the loads. Every run found one unity crossing. The crossing moves by less than 0.03 MHz at each corner over the sweep, while the phase margin falls steadily with the load and is least at ff_hot with 5 pF. The gain margin falls as the load grows, from 16.47 to 17.46 dB at 1 pF to 13.82 to 15.73 dB at 5 pF, and is least at ff_hot with 5 pF. Before the noise and offset redesign it grew with the load and was least at ss_cold with 1 pF.

Settling after the rising step lies between 0.47 and 0.70 us at every corner and load. At ff_cold it shortens with the load up to 3 pF and then jumps from 0.466 us to 0.539 us at 3.5 pF and grows to 0.554 us at 5 pF; why was not looked into. Settling after the falling step grows with the load from 0.95 to 1.16 us at 1 pF to 2.19 to 2.39 us at 5 pF, because the falling output slews: M10 carries 1.5 uA, and the slewing time of the fall (to within 5 % of the step) rises from 0.58 to 0.66 us at 1 pF to 1.61 to 1.69 us at 5 pF. The slewing time of the rise is 0.36 to 0.48 us at every load. The slewing figures of the step bench (``slew_rise_us``, ``slew_fall_us``, ``sr_rise`` and ``sr_fall``) are in ``sweep.csv`` and ``sweep.txt``.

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
     - ``idd_ua``, ``gain_db`` at 1 Hz, ``gbw_mhz`` and ``pm_deg`` at every unity crossing, and ``gm_db`` once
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

The loop bench prints the gain margin ``gm_db`` once for each run. It is the least margin over every phase crossover of the loop gain from 1 Hz to 1 GHz. A phase crossover is a point where the continuous phase passes an odd multiple of -180 degrees (-180 or -540, for example) in either direction, because the loop gain is real and negative there. At each crossover the bench interpolates the loop gain in dB linearly in log frequency, and the margin is its negative. When the phase at 1 Hz lies nearer -180 than 0 degrees, the loop is taken as positive feedback at DC and the loss at 1 Hz counts as a margin as well, so that such a loop with a gain above unity shows a negative margin. Note that a loop with two poles below 1 Hz is read the same way and fails too. When the phase does not reach -180 degrees up to 1 GHz, the bench prints the loss at 1 GHz as a lower bound and says so in its log. ``tests/test_loop_bench.py`` holds ``gm_db`` to stand-in loops whose loop gain is known and to an open-loop .ac of the amplifier at tt with CL of 2.2 pF, within 0.5 dB. In the run of that test on the committed netlist (2026-12-25, two ngspice runs at once) the probe gave 16.211 dB and the open loop 16.432 dB, at a phase crossing near 14.45 MHz.

A step that does not settle within its half, or whose output moves less than 90 % or more than 110 % of the input step, prints the whole half as its settling time, so that it fails its row.

Time step of the step bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step bench runs its transient with a maximum step of 2 ns and resamples the output on a grid of the same 2 ns. The last exit from the band is interpolated between two grid points, which makes the settling times finer than the grid. The slewing times are taken at a grid point and are resolved to 2 ns.

The maximum step was 0.5 ns until the noise and offset redesign. It was chosen on the netlist of the first sizing (tail current 1.5 uA, Cc of 0.55 pF, sha256 ``32b791294bdaeddfbaf6bfb4f2716370c9787421380db12945b8bf9832e8ae5b``), and the figures of this paragraph are of that netlist. After the falling step its output rang at about 25 MHz (a period of 40 ns), and a peak of that ring could decide the last exit from the band. At ss_cold with 1 pF the peak 0.63 us after the edge lay 0.4 % under the band (0.398 mV against 0.4 mV with a maximum step of 0.125 ns). A maximum step of 2 ns computed that peak 3 % high. The output then left the band once more, and the falling settling time came out one period late (0.633 us in place of 0.596 us). With 0.5 ns the peak was 0.3 % high, and with 0.25 ns 0.1 %.

The redesigned amplifier has 215 instances against 72 before, and at 0.5 ns one step run took 93 s to 98 s on one core at ss_cold with 1 pF and ss_hot with 5 pF (direct ngspice runs of the sign-off decks, 2026-12-25), which put the sign-off run over the two-core time of CI. Its as-drawn model shows no complex pair at any corner and load (the sizing guide, Rc and the gain margin). The same two decks at 2 ns took 24 s to 26 s and moved no settling time by more than 0.01 % against 0.5 ns, so the bench now runs at 2 ns.

``doc/step_convergence.py`` runs the step bench at its own maximum step and at half of it, through ``signoff sim`` on scratch copies of the deck, at ss_cold with 1 pF and at ss_hot with 5 pF. It exits with 1 when halving the step moves a settling figure by more than 1 % or when a figure is missing or unreadable. ``tests/test_step_bench.py`` runs it on the committed amplifier, so a sizing that rings again fails the tests until the step is made smaller. The table below was printed on 2026-12-25 by ``.venv/bin/python doc/step_convergence.py --jobs 4`` on ``designs/holdamp/sky130/holdamp.spice`` with sha256 ``8ede54d8eaa7f2e1c6f6ea19cc415cd941d1714416cf46fe0eb2f30aad846246`` and ``benches/step.sp`` with sha256 ``9503a1e2a1f85f6ebdde3d3b6b2d3090d339c2fd55d338823a81bb2b30674ee0``. One step run took 30.9 s to 35.9 s at 2 ns and 46.7 s to 49.6 s at 1 ns, the script 50 s on 4 cores, and it exited with 0.

.. list-table:: Settling times at a maximum step of 2 ns and 1 ns
   :header-rows: 1

   * - Corner
     - CL
     - Figure
     - 2 ns
     - 1 ns
     - Change
   * - ss_cold
     - 1 pF
     - ``settle_rise_us``
     - 0.68515 us
     - 0.68517 us
     - +0.003 %
   * - ss_cold
     - 1 pF
     - ``settle_fall_us``
     - 1.1633 us
     - 1.1633 us
     - 0.000 %
   * - ss_hot
     - 5 pF
     - ``settle_rise_us``
     - 0.66842 us
     - 0.66842 us
     - 0.000 %
   * - ss_hot
     - 5 pF
     - ``settle_fall_us``
     - 2.3924 us
     - 2.3926 us
     - +0.008 %

On the first sizing, scratch copies of the deck at a maximum step of 0.125 ns, and at 0.5 ns with a relative tolerance of 1e-6 in place of 1e-5, agreed with those at 0.25 ns within 0.003 %, and the tighter tolerance moved no figure by more than 0.002 %, so the bench keeps 1e-5. Most of a step run's time goes to the settled part of each 12 us half, because ngspice keeps the step at its maximum throughout.

The tests run the script on the committed sizing at every run. A ring peak that comes within a few tenths of a percent of the band can make the settling time at too long a step differ from the converged one by a whole period of the ring.

Results on the schematic
------------------------

The figures below come from the sign-off run of 2026-12-25, ``signoff run signoff/holdamp_sky130.toml -j 6`` under ``taskset -c 0-5``, on the committed sizing (netlist sha256 ``8ede54d8eaa7f2e1c6f6ea19cc415cd941d1714416cf46fe0eb2f30aad846246``). Its step bench ran at the former maximum step of 0.5 ns; at the two points of the convergence check, 2 ns and 0.5 ns agree within 0.01 % (section Time step of the step bench). Its spec check ran every bench at every corner of its rows in 679 s. The offset without mismatch is not one of its rows, so it comes from ``signoff sim signoff/holdamp_sky130.toml offset --schematic --samples 0 --at vcm=0.4`` on the same day on one core.

.. list-table:: Settling (rows at most 3 us)
   :header-rows: 1

   * - Corner
     - CL
     - Rise
     - Fall
     - Falling slew
     - I10/(CL + Cc), I10 = 1.5 uA
   * - tt
     - 1 pF
     - 0.574 us
     - 1.124 us
     - 0.913 V/us
     - 0.732 V/us
   * - tt
     - 5 pF
     - 0.546 us
     - 2.279 us
     - 0.250 V/us
     - 0.248 V/us
   * - ss_hot
     - 1 pF
     - 0.703 us
     - 0.951 us
     - 0.876 V/us
     - 0.687 V/us
   * - ss_hot
     - 5 pF
     - 0.668 us
     - 2.392 us
     - 0.242 V/us
     - 0.243 V/us
   * - ss_cold
     - 5 pF
     - 0.660 us
     - 2.332 us
     - 0.255 V/us
     - 0.243 V/us
   * - ff_hot
     - 5 pF
     - 0.637 us
     - 2.214 us
     - 0.249 V/us
     - 0.253 V/us
   * - ff_cold
     - 5 pF
     - 0.554 us
     - 2.189 us
     - 0.259 V/us
     - 0.253 V/us

Every corner with CL of 1, 2.2 and 5 pF settles within 0.703 us rising and 2.392 us falling, against 0.836 us and 1.162 us before the noise and offset redesign. The fall now takes longer because M10 carries 1.5 uA, half of its former 3 uA, and Cc is 1.05 pF. On the falling edge M9 cuts off and M10 discharges CL and Cc together, so the slew rate follows I10/(CL + Cc), as DR-6 says. I10 in the table is the budget current of M10, 1.5 uA, not a measured one, and Cc is the value of ``sizes.toml`` at the corner's cap corner (1.184 pF high, 1.05 pF typical and 0.923 pF low). With CL of 5 pF the measured rate lies between 1.6 % under and 5.3 % over that figure, and the output takes 1.61 us to 1.69 us of the fall to come within 5 % of the step. With 1 pF the peak rate lies 15 % to 37 % over it, so at that load the fall is not set by M10 over CL + Cc alone; why was not looked into. ``tests/test_step_bench.py`` holds the falling rate to I10/(CL + Cc) within 5 % at tt with 5 pF, with I10 from an operating point of the deck, and the current in Cc on the rising edge to the tail current within 30 %. In the run of those tests on 2026-12-25 (``pytest -s`` on two cores) the falling rate was 0.2491 V/us against 1.498 uA / (5 pF + 1.05 pF) = 0.2476 V/us, and Cc carried at most 1.19 uA against a tail of 1.25 uA.

.. list-table:: Stretch rows
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - psrr at 10 kHz, CL 5 pF (at least 50 dB)
     - 77.1 dB
     - 77.2 dB
     - 74.8 dB
     - 78.3 dB
     - 76.0 dB
   * - noise from 1 Hz to 1 MHz, CL 1 pF (at most 100 uV)
     - 189 uV
     - 226 uV
     - 162 uV
     - 226 uV
     - 161 uV
   * - noise from 1 Hz to 1 MHz, CL 5 pF (at most 100 uV)
     - 190 uV
     - 229 uV
     - 163 uV
     - 228 uV
     - 162 uV
   * - offset without mismatch
     - 0.23 mV
     - 0.28 mV
     - 0.22 mV
     - 0.29 mV
     - 0.22 mV

PSRR meets its row with about 25 dB to spare. The noise row is missed at every corner by 1.6 to 2.3 times, and the offset sigma of 30 mismatch samples at tt is 2.41 mV against at most 2 mV. At tt with 5 pF, .noise gives 182.3 uV of channel thermal and 54.5 uV of flicker noise, 8 % of the power. The folding sinks M7 and M8 give the largest part, 160 uV of the 190 uV at tt (the budget in the sizing guide), because each carries 3.75 uA at a gm/ID of 16.3, so their gm is about 4.75 times gm1. The sizing guide's section The noise and offset redesign gives the three attempts and why the noise row is out of reach with this current split. Both are stretch rows, which gate nothing, and both stay listed on ``signoff/pending`` as misses.

The checks of ``tests/test_benches_small.py`` hold PSRR by .ac to a transient with a 10 mV, 10 kHz ripple on vdd, the integrated noise to an estimate from the pair's, mirror's and sinks' channel noise 2q ID with the flicker part from .noise, and the offset to a DC sweep of the open-loop amplifier, all at tt. In the run of those checks on 2026-12-25 (``pytest -s`` on two cores) PSRR was 77.1163 dB against 77.1130 dB, the noise 190.2 uV against 179.8 uV, and the offset 0.23176 mV against 0.23507 mV.

Input range and the crossings
-----------------------------

``signoff/crossings_sky130.toml`` is a configuration for design runs only. It adds four corners to the specification's: ss at -40 C and ff at 125 C with vdd 10 % low (1.62 V), ss at 125 C with res and cap low, and ff at -40 C with res and cap high. The runs below were made on 2026-12-25 on the committed netlist (sha256 ``8ede54d8eaa7f2e1c6f6ea19cc415cd941d1714416cf46fe0eb2f30aad846246``) with the step bench at its maximum step of 2 ns, one ``signoff sim`` call for each bench on 4 cores (``--out`` a scratch folder). The four calls took 97 s in all:

.. code-block:: sh

   signoff sim signoff/crossings_sky130.toml loop --schematic --corner C --at cload=1p,5p --at vcm=0.4 --samples 0 -j 4
   signoff sim signoff/crossings_sky130.toml step --schematic --corner C --at cload=5p --samples 0 -j 4
   signoff sim signoff/crossings_sky130.toml offset --schematic --corner C --at vcm=0.4 --samples 0 -j 4
   signoff sim signoff/crossings_sky130.toml range --schematic --corner C,ss_cold,ff_hot --samples 0 -j 4

Here ``C`` is the four corners with commas between them. The loop columns give the loop gain at 1 Hz, the unity crossing, the phase margin and the gain margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop, CL 1 pF
     - Loop, CL 5 pF
     - Settling rise and fall, CL 5 pF
     - Offset
   * - ss_cold_low_vdd
     - 103.0 dB, 1.74 MHz, 79.5 deg, 17.8 dB
     - 1.76 MHz, 74.3 deg, 16.1 dB
     - 0.669 us, 2.348 us
     - 0.30 mV
   * - ff_hot_low_vdd
     - 102.1 dB, 1.83 MHz, 73.6 deg, 16.6 dB
     - 1.85 MHz, 65.1 deg, 13.9 dB
     - 0.643 us, 2.222 us
     - 0.32 mV
   * - ss_hot_passives_low
     - 103.2 dB, 1.85 MHz, 73.4 deg, 16.3 dB
     - 1.87 MHz, 64.7 deg, 13.6 dB
     - 0.648 us, 2.228 us
     - 0.28 mV
   * - ff_cold_passives_high
     - 104.4 dB, 1.78 MHz, 79.7 deg, 17.7 dB
     - 1.80 MHz, 74.9 deg, 15.9 dB
     - 0.664 us, 2.309 us
     - 0.22 mV

The amplifier works at every crossing and meets every binding row there that these benches measure. The least phase margin is 64.7 degrees, at ss_hot_passives_low with 5 pF, 0.6 degree under the least of the specification's corners. Its gain margin stays above the 10 dB of the ``gain_margin`` row (13.6 dB at least, at ss_hot_passives_low with 5 pF), although that row is not in this configuration. The falling step settles in 2.35 us at most (ss_cold_low_vdd), against the row's 3 us. No crossing became a row of the project's own. The supply current at the crossings was 9.43 uA to 9.63 uA.

The range bench swept the follower's input from 0.15 V to 0.65 V. The output stayed within 0.22 mV of the input at ss_cold, 0.33 mV at ff_hot and 0.39 mV at ff_hot with vdd 1.62 V (0.22 mV to 0.31 mV at the other three crossings), which keeps the SKY130 part of DR-4 closed on the committed sizing together with the step bench at those corners. The same runs on the sizing before the noise and offset redesign gave 0.24 mV, 0.50 mV and 0.53 mV.
