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

The run of this session (2026-12-25) was ``PYTHONPATH=src .venv/bin/python -m ensign_poles.cli sweep --kit sky130 --jobs 4`` from the top of the checkout, which is ``ensign-poles sweep --kit sky130 --jobs 4``. It made 90 runs (two benches, five corners and nine loads) with 4 ngspice runs at once on a machine of 8 cores. It took 328 s of wall-clock time (325 s in the command's own report), and all 90 runs passed. The tables below are copied from its ``sweep.txt``.

.. table:: Unity crossing of the loop gain in MHz

   =======  =====  ======  =======  ======  =======
   CL (pF)  tt     ss_hot  ss_cold  ff_hot  ff_cold
   =======  =====  ======  =======  ======  =======
   1        2.092  1.655   2.01     2.156   2.648
   1.5      2.096  1.657   2.013    2.16    2.653
   2        2.099  1.659   2.016    2.163   2.657
   2.5      2.101  1.661   2.018    2.163   2.659
   3        2.102  1.663   2.02     2.163   2.659
   3.5      2.103  1.663   2.022    2.16    2.658
   4        2.102  1.664   2.022    2.156   2.655
   4.5      2.101  1.663   2.023    2.151   2.65
   5        2.099  1.663   2.023    2.144   2.643
   =======  =====  ======  =======  ======  =======

.. table:: Phase margin in degrees

   =======  =====  ======  =======  ======  =======
   CL (pF)  tt     ss_hot  ss_cold  ff_hot  ff_cold
   =======  =====  ======  =======  ======  =======
   1        89.17  90.01   90.26    87.8    88.19
   1.5      88.01  89.07   89.38    86.28   86.75
   2        86.85  88.13   88.49    84.75   85.3
   2.5      85.68  87.17   87.6     83.22   83.84
   3        84.51  86.22   86.71    81.7    82.39
   3.5      83.34  85.27   85.81    80.18   80.94
   4        82.18  84.31   84.92    78.69   79.5
   4.5      81.02  83.36   84.02    77.21   78.08
   5        79.86  82.41   83.13    75.76   76.68
   =======  =====  ======  =======  ======  =======

.. table:: Least gain margin in dB

   =======  =====  ======  =======  ======  =======
   CL (pF)  tt     ss_hot  ss_cold  ff_hot  ff_cold
   =======  =====  ======  =======  ======  =======
   1        13.34  12.98   12.96    13.56   13.47
   1.5      14.09  13.77   13.79    14.23   14.2
   2        14.68  14.4    14.45    14.74   14.74
   2.5      15.14  14.9    14.98    15.14   15.16
   3        15.51  15.3    15.4     15.45   15.49
   3.5      15.8   15.64   15.75    15.71   15.75
   4        16.05  15.93   16.04    15.91   15.97
   4.5      16.27  16.17   16.29    16.09   16.15
   5        16.45  16.38   16.51    16.24   16.31
   =======  =====  ======  =======  ======  =======

.. table:: Settling to 0.1 % after the rising step in us

   =======  ======  ======  =======  ======  =======
   CL (pF)  tt      ss_hot  ss_cold  ff_hot  ff_cold
   =======  ======  ======  =======  ======  =======
   1        0.6755  0.8359  0.7175   0.6562  0.5508
   1.5      0.6718  0.8324  0.7143   0.6523  0.5468
   2        0.668   0.8288  0.7111   0.6484  0.5429
   2.5      0.6642  0.8252  0.7078   0.6444  0.5389
   3        0.6604  0.8216  0.7046   0.6404  0.5347
   3.5      0.6565  0.818   0.7014   0.6364  0.5305
   4        0.6526  0.8144  0.6981   0.6324  0.5262
   4.5      0.6486  0.8107  0.6948   0.6284  0.5216
   5        0.6445  0.8071  0.6915   0.6243  0.517
   =======  ======  ======  =======  ======  =======

.. table:: Settling to 0.1 % after the falling step in us

   =======  ======  ======  =======  ======  =======
   CL (pF)  tt      ss_hot  ss_cold  ff_hot  ff_cold
   =======  ======  ======  =======  ======  =======
   1        0.6859  0.8596  0.7182   0.6836  0.554
   1.5      0.6898  0.86    0.7163   0.7086  0.5631
   2        0.7132  0.88    0.717    0.768   0.5667
   2.5      0.6458  0.9254  0.6758   0.8272  0.6489
   3        0.7338  0.9729  0.7723   0.8892  0.7254
   3.5      0.8152  1.022   0.8592   0.9542  0.8002
   4        0.8933  1.071   0.9406   1.022   0.8743
   4.5      0.969   1.117   1.018    1.091   0.9468
   5        1.042   1.033   1.093    1.162   1.018
   =======  ======  ======  =======  ======  =======

.. table:: Worst point of each gated figure

   ===================  ===========  ======  =======  =======  ======
   Figure               Row          Worst   Corner   CL (pF)  Status
   ===================  ===========  ======  =======  =======  ======
   loop.idd_ua          at most 10   8.095   ff_hot   1        met
   loop.gain_db         at least 60  84.65   ff_hot   1        met
   loop.gbw_mhz         at least 1   1.655   ss_hot   1        met
   loop.pm_deg          at least 55  75.76   ff_hot   5        met
   step.settle_rise_us  at most 3    0.8359  ss_hot   1        met
   step.settle_fall_us  at most 3    1.162   ff_hot   5        met
   loop.gm_db           at least 10  12.96   ss_cold  1        met
   ===================  ===========  ======  =======  =======  ======

The supply current (7.75 to 8.10 uA) and the loop gain at 1 Hz (84.6 to 89.1 dB) differ between the corners but not between the loads. Every run found one unity crossing. The crossing moves by less than 0.02 MHz at each corner over the sweep, while the phase margin falls steadily with the load and is least at ff_hot with 5 pF. The gain margin grows with the load, from 12.96 to 13.56 dB at 1 pF to 16.24 to 16.51 dB at 5 pF, and is least at ss_cold with 1 pF.

Settling after the rising step lies between 0.52 and 0.84 us and shortens slightly as the load grows. Settling after the falling step grows with the load from 0.55 to 0.86 us at 1 pF to 1.02 to 1.16 us at 5 pF, because the falling output slews. It does not grow at every step of the load (at tt 0.713 us with 2 pF and 0.646 us with 2.5 pF, at ss_hot 1.117 us with 4.5 pF and 1.033 us with 5 pF). The point at ss_hot with 5 pF moves by 0.01 % when the time step is halved (section Time step of the step bench), so the dip there is not a matter of the time step. At 5 pF the bench's peak falling rate is 0.53 to 0.55 V/us, near the 0.6 V/us that the 3 uA of M10 gives on 5 pF, and the slewing time of the fall (to within 5 % of the step) rises from 0.29 to 0.40 us at 1 pF to 0.72 to 0.75 us at 5 pF. The slewing time of the rise is 0.28 to 0.40 us at every load. The slewing figures of the step bench (``slew_rise_us``, ``slew_fall_us``, ``sr_rise`` and ``sr_fall``) are in ``sweep.csv`` and ``sweep.txt``.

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

The loop bench prints the gain margin ``gm_db`` once for each run. It is the least margin over every phase crossover of the loop gain from 1 Hz to 1 GHz. A phase crossover is a point where the continuous phase passes an odd multiple of -180 degrees (-180 or -540, for example) in either direction, because the loop gain is real and negative there. At each crossover the bench interpolates the loop gain in dB linearly in log frequency, and the margin is its negative. When the phase at 1 Hz lies nearer -180 than 0 degrees, the loop is taken as positive feedback at DC and the loss at 1 Hz counts as a margin as well, so that such a loop with a gain above unity shows a negative margin. Note that a loop with two poles below 1 Hz is read the same way and fails too. When the phase does not reach -180 degrees up to 1 GHz, the bench prints the loss at 1 GHz as a lower bound and says so in its log. ``tests/test_loop_bench.py`` holds ``gm_db`` to stand-in loops whose loop gain is known and to an open-loop .ac of the amplifier at tt with CL of 2.2 pF, within 0.5 dB. In this session's run of that test (2026-12-25, two ngspice runs at once) the probe gave 14.876 dB and the open loop 14.868 dB.

A step that does not settle within its half, or whose output moves less than 90 % or more than 110 % of the input step, prints the whole half as its settling time, so that it fails its row.

Time step of the step bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step bench runs its transient with a maximum step of 0.5 ns and resamples the output on a grid of the same 0.5 ns. The last exit from the band is interpolated between two grid points, which makes the settling times finer than the grid. The slewing times are taken at a grid point and are resolved to 0.5 ns.

The step of 0.5 ns was chosen on the netlist of the first sizing (tail current 1.5 uA, Cc of 0.55 pF, sha256 ``32b791294bdaeddfbaf6bfb4f2716370c9787421380db12945b8bf9832e8ae5b``), and the figures of this paragraph are of that netlist. After the falling step its output rang at about 25 MHz (a period of 40 ns), and a peak of that ring could decide the last exit from the band. At ss_cold with 1 pF the peak 0.63 us after the edge lay 0.4 % under the band (0.398 mV against 0.4 mV with a maximum step of 0.125 ns). The former maximum step of 2 ns computed that peak 3 % high. The output then left the band once more, and the falling settling time came out one period late (0.633 us in place of 0.596 us). With 0.5 ns the peak was 0.3 % high, and with 0.25 ns 0.1 %.

``doc/step_convergence.py`` runs the step bench at its own maximum step and at half of it, through ``signoff sim`` on scratch copies of the deck, at ss_cold with 1 pF and at ss_hot with 5 pF. It exits with 1 when halving the step moves a settling figure by more than 1 % or when a figure is missing or unreadable. The table below was printed in this session (2026-12-25) by ``.venv/bin/python doc/step_convergence.py --jobs 2`` on ``designs/holdamp/sky130/holdamp.spice`` with sha256 ``d1373485133032d8ce9d9927e9a2cc427e9feb214515c72169a0e9a779359785`` and ``benches/step.sp`` with sha256 ``d83fafcbf621ea3ecf644b466043fe348ef54bb815f1940b072c172f944d2260``. The script took 68 s on 2 cores, and it exited with 0.

.. list-table:: Settling times at a maximum step of 0.5 ns and 0.25 ns
   :header-rows: 1

   * - Corner
     - CL
     - Figure
     - 0.5 ns
     - 0.25 ns
     - Change
   * - ss_cold
     - 1 pF
     - ``settle_rise_us``
     - 0.71749 us
     - 0.71749 us
     - 0.000 %
   * - ss_cold
     - 1 pF
     - ``settle_fall_us``
     - 0.7182 us
     - 0.7182 us
     - 0.000 %
   * - ss_hot
     - 5 pF
     - ``settle_rise_us``
     - 0.80706 us
     - 0.80705 us
     - -0.001 %
   * - ss_hot
     - 5 pF
     - ``settle_fall_us``
     - 1.0331 us
     - 1.033 us
     - -0.010 %

Scratch copies of the deck at a maximum step of 0.125 ns, and at 0.5 ns with a relative tolerance of 1e-6 in place of 1e-5, were run at the same two points through ``signoff sim`` in this session, two at a time on one core each. The runs at 0.125 ns agree with those at 0.25 ns within 0.003 % (0.71822 us against 0.7182 us for the fall at ss_cold, the other three figures equal in the five digits that signoff prints). The tighter tolerance moves no figure by more than 0.002 %, and the bench keeps 1e-5. In the script's run one step run took 21 s to 25 s on one core at 0.5 ns and 43 s to 44 s at 0.25 ns, and a run at 0.125 ns took 68 s to 79 s. Most of that time goes to the settled part of each 12 us half, because ngspice keeps the step at its maximum throughout.

Run the script again whenever the sizing changes. A ring peak that comes within a few tenths of a percent of the band can make the settling time at 0.5 ns differ from the converged one by a whole period of the ring.

Results on the schematic
------------------------

The figures below come from the sign-off run of this session, ``signoff run signoff/holdamp_sky130.toml`` on 2026-12-25 with signoff's default core count on a machine of 8 cores, on the sizing of ``designs/holdamp/sky130/sizes.toml`` (netlist sha256 ``d1373485133032d8ce9d9927e9a2cc427e9feb214515c72169a0e9a779359785``). Its spec check ran every bench at every corner of its rows in 84 s. The offset without mismatch is not one of its rows, so it comes from ``signoff sim signoff/holdamp_sky130.toml offset --schematic --samples 0 --at vcm=0.4`` in the same session on one core.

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
     - 0.676 us
     - 0.686 us
     - 1.840 V/us
     - 1.999 V/us
   * - tt
     - 5 pF
     - 0.645 us
     - 1.042 us
     - 0.539 V/us
     - 0.545 V/us
   * - ss_hot
     - 1 pF
     - 0.836 us
     - 0.860 us
     - 1.789 V/us
     - 1.923 V/us
   * - ss_hot
     - 5 pF
     - 0.807 us
     - 1.033 us
     - 0.536 V/us
     - 0.541 V/us
   * - ss_cold
     - 5 pF
     - 0.691 us
     - 1.094 us
     - 0.526 V/us
     - 0.533 V/us
   * - ff_hot
     - 5 pF
     - 0.624 us
     - 1.162 us
     - 0.552 V/us
     - 0.557 V/us
   * - ff_cold
     - 5 pF
     - 0.517 us
     - 1.018 us
     - 0.543 V/us
     - 0.549 V/us

Every corner with CL of 1, 2.2 and 5 pF settles within 0.836 us rising and 1.162 us falling. On the falling edge M9 cuts off and M10 discharges CL and Cc together, so the slew rate follows I10/(CL + Cc), as DR-6 says. I10 in the table is the current of M10 at the operating point of each corner's step deck with the input held at ``vhigh`` (2.97 uA to 3.03 uA, one ngspice run per corner in this session), and Cc is the value of ``sizes.toml`` at the corner's cap corner (0.567 pF high, 0.5 pF typical and 0.437 pF low). With CL of 5 pF the measured rate lies 0.9 % to 1.4 % under I10/(CL + Cc), and the output takes 0.72 us to 0.75 us of the fall to come within 5 % of the step. With 1 pF the peak rate stays 5.9 % to 8.4 % under it, and the fall takes as long to come within 5 % of the step as the rise (0.29 us to 0.40 us, the two within 2 ns of each other at every corner). Why the fall follows the rise at that load was not looked into. The rising edge does not slew at the tail current over Cc, because vx rises with the output while it slews. ``tests/test_step_bench.py`` holds the falling rate to I10/(CL + Cc) within 5 % at tt with 5 pF and the current in Cc on the rising edge to the tail current within 30 %. In this session's run of those tests the falling rate was 0.539 V/us against 0.545 V/us, and Cc carried at most 0.90 uA against a tail of 0.76 uA.

.. list-table:: Stretch rows
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - psrr at 10 kHz, CL 5 pF (at least 50 dB)
     - 75.4 dB
     - 73.8 dB
     - 74.8 dB
     - 75.3 dB
     - 76.3 dB
   * - noise from 1 Hz to 1 MHz, CL 1 pF (at most 100 uV)
     - 382 uV
     - 435 uV
     - 348 uV
     - 428 uV
     - 340 uV
   * - noise from 1 Hz to 1 MHz, CL 5 pF (at most 100 uV)
     - 385 uV
     - 439 uV
     - 350 uV
     - 432 uV
     - 341 uV
   * - offset without mismatch
     - 0.30 mV
     - 0.44 mV
     - 0.23 mV
     - 0.46 mV
     - 0.24 mV

PSRR meets its row with about 24 dB to spare. The noise row is missed at every corner by 3.4 to 4.4 times. At tt with 5 pF, .noise gives 280 uV of channel thermal and 264 uV of flicker noise. The folding sinks M7 and M8 give the largest parts (about 164 uV thermal and 177 uV flicker each), because each carries 2.13 uA in weak inversion, so its gm is about 6.2 times gm1 (40.6 uS against 6.5 uS) and its noise current reaches v1 at unit gain. Halving the tail current halved gm1 while the sinks kept their current, and the noise at tt with 5 pF is about twice that of the first sizing (385 uV against 196 uV). Meeting the row needs sinks with a much lower gm/ID and larger area, which the 0.18 V to 0.29 V at vx leaves little room for, or more current in the pair. The offset sigma of 30 mismatch samples at tt is 14.9 mV against at most 2 mV. Both are stretch rows, which gate nothing, and both stay listed on ``signoff/pending`` as misses.

The checks of ``tests/test_benches_small.py`` hold PSRR by .ac to a transient with a 10 mV, 10 kHz ripple on vdd, the integrated noise to an estimate from the pair's, mirror's and sinks' channel noise 2q ID with the flicker part from .noise, and the offset to a DC sweep of the open-loop amplifier, all at tt. In this session's run of those checks (2026-12-25, on 4 cores) PSRR was 75.4285 dB against 75.4278 dB, the noise 385 uV against 366 uV, and the offset 0.30497 mV against 0.30525 mV. The device currents, gm and noise parts above are from the same run, and the voltage at vx from operating points at every corner with the input at 0.4 V.

Input range and the crossings
-----------------------------

``signoff/crossings_sky130.toml`` is a configuration for design runs only. It adds four corners to the specification's: ss at -40 C and ff at 125 C with vdd 10 % low (1.62 V), ss at 125 C with res and cap low, and ff at -40 C with res and cap high. The runs below were made in this session (2026-12-25) on the netlist of the results above, with one ``signoff sim`` call for each bench and up to 4 cores:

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
     - 88.0 dB, 1.94 MHz, 90.1 deg, 13.6 dB
     - 1.95 MHz, 83.1 deg, 17.1 dB
     - 0.715 us, 1.102 us
     - 0.26 mV
   * - ff_hot_low_vdd
     - 84.1 dB, 2.10 MHz, 87.8 deg, 13.9 dB
     - 2.09 MHz, 75.9 deg, 16.6 dB
     - 0.636 us, 1.167 us
     - 0.49 mV
   * - ss_hot_passives_low
     - 85.0 dB, 2.15 MHz, 87.8 deg, 13.4 dB
     - 2.13 MHz, 75.5 deg, 16.1 dB
     - 0.626 us, 1.179 us
     - 0.44 mV
   * - ff_cold_passives_high
     - 88.9 dB, 2.04 MHz, 90.3 deg, 13.0 dB
     - 2.05 MHz, 83.2 deg, 16.6 dB
     - 0.684 us, 1.078 us
     - 0.24 mV

The amplifier works at every crossing and meets every binding row there that these benches measure. Its gain margin stays above the 10 dB of the ``gain_margin`` row (12.99 dB at least, at ff_cold_passives_high with 1 pF), although that row is not in this configuration. No crossing became a row of the project's own. The supply current at the crossings was 7.73 uA to 8.08 uA.

The range bench swept the follower's input from 0.15 V to 0.65 V. The output stayed within 0.24 mV of the input at ss_cold, 0.50 mV at ff_hot and 0.53 mV at ff_hot with vdd 1.62 V, which closes the SKY130 part of DR-4 together with the step bench at those corners.
