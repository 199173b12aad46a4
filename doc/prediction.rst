Prediction report of the hold amplifier
=======================================

The sizing loop trusts the engine's as-drawn model of the folded cascode (DR-2 of the design review). ``ensign-poles report`` holds that model to ngspice on the transistor netlist ``designs/holdamp/KIT/holdamp.spice``. At every corner of the limits file and at CL of 1, 2.2 and 5 pF, it puts the model's dominant pole, complex pair, LHP and RHP zeros, crossing and phase margin next to ``.pz`` and ``.ac`` of the netlist in open loop at the follower's operating point. It shows the reference's Fig. 2 model on the same values beside them, so that you can see how far the simpler model would have misled.

Running the report
------------------

Run it from the top of the checkout after ``ensign-poles size``:

.. code-block:: sh

   ensign-poles report --kit sky130 [--out build/report/sky130] [--jobs N]

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--kit``
     - the kit, ``sky130`` by default. The report reads ``designs/holdamp/KIT/design.toml``, ``sizes.toml`` and ``holdamp.spice``, and the limits file that ``design.toml`` names.
   * - ``--out``
     - the output folder, ``build/report/KIT`` by default
   * - ``--jobs``
     - ngspice runs at once, the number of cores by default. Every run has its own folder and one thread.

The command prints the comparison at every point, a summary line for every point, the worst errors and the run time. It exits with 1 when any point fails the phase-margin rule or fails to run, and with 0 otherwise, always after printing everything. An input that is missing or garbled stops it with exit code 2 and a message. The output folder holds:

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``report.txt``
     - everything the command printed
   * - ``tables.rst``
     - the two tables of the results below as reStructuredText
   * - ``runs/op/CORNER/``
     - the follower's operating point at each corner
   * - ``runs/pz/CORNER_CLpF/``, ``runs/ac/CORNER_CLpF/``
     - the ``.pz`` and ``.ac`` decks of each point with what ngspice printed (``run.out``)

How a point is compared
-----------------------

#. An operating point of the follower (inn tied to out, inp at vcm = 0.4 V) gives the BSIM4 values of every device at the corner. They are read into the as-drawn model as the table of parameters in Sizing of the hold amplifier on SKY130 (How the loop sizes) gives them, with Cc at the corner's MiM value, and into the Fig. 2 model with R1 = 1/g1 and gmB = gm6 + gmb6 + gds6. COUT is the devices' own capacitance plus CL.
#. The open loop is that of the loop bench's own test. A 1e12 H inductor from out to inn holds the follower's DC point, and a 1 F capacitor drives inn from ``vdrive``. From 1 Hz up the loop is open. The kit's model section of the corner is loaded with its passive files moved to the corner's res and cap, so that Cc in ngspice is the MiM value the model uses.
#. ``.pz drive 0 out 0 vol pz`` gives the poles and zeros of v(out)/v(vdrive). ``.ac`` from 1 Hz to 1 GHz at 200 points a decade gives the loop gain -v(out)/v(inn), whose unity crossings and margins are interpolated in log frequency as in the loop bench.
#. The model's roots are matched to the ``.pz`` roots as described below, and the model's crossings and margins are compared with those of ``.ac``.

The transistor netlist has far more poles than the model (each finger carries the internal nodes of its BSIM4 instance), so only the roots that the model predicts are matched. Each is matched to the ``.pz`` root of its own kind and half-plane that lies nearest in relative distance, |p - m| / |m|:

.. list-table::
   :header-rows: 1

   * - Model root
     - Matched among
   * - dominant pole wp1
     - real poles in the left half-plane
   * - complex pair (w0, Q)
     - complex poles, by the upper root of the pair. w0 and Q of ``.pz`` come from that root and its conjugate.
   * - two real poles where the model's Q is below 0.5
     - real poles in the left half-plane, together with wp1
   * - LHP zero, RHP zero
     - real zeros on the same side. A zero at s = 0 lies on neither side.

The nearest pairs are taken first, and no ``.pz`` root is used twice. A ``.pz`` run is a failure of its point when any of these holds:

* it stops at its iteration limit, prints a warning of the pole-zero analysis or a singular matrix, or prints a root line that cannot be read, a repeated or missing index, no pole or no zero, or stops before the end of the deck
* it prints no root of the kind and side that the comparison needs for one of the model's roots
* the transfer rebuilt from all its poles and zeros, with its constant fitted at 1 Hz, departs from ``.ac`` of v(out)/v(vdrive) by more than 0.5 dB or 3 degrees anywhere from 1 Hz to 1 GHz

The last check catches a search that got lost. A lost search prints a plausible number of roots, but many of them lie in the right half-plane and none of them describe the circuit. On a run that ngspice finishes correctly, the rebuilt transfer follows ``.ac`` closely (within 1e-9 dB and 3e-9 degrees for the common-source stage of two fingers in ``tests/cases/report_two_fingers.sp``).

The rule of the report is that the as-drawn model's phase margin lies within 3 degrees of ``.ac`` at every point, at each unity crossing, with the same number of crossings. A point passes when it meets that rule and its operating point, ``.pz`` and ``.ac`` all ran and were read. A failed ``.pz`` run is written down in the table as a failure of its point and is never skipped.

Note that the open loop drives inn from an ideal source, so the gate of M1 does not load out there, while the model's COUT includes it (18 fF to 22 fF) as the follower does. Leaving it out of COUT moves the model's crossing by less than 0.1 % and its margin by less than 0.15 degrees at every corner with 1 pF and 5 pF.

Results of 2026-12-25
---------------------

The tables below come from ``ensign-poles report --kit sky130`` (with the defaults ``--out build/report/sky130 --jobs 8``) on the committed ``holdamp.spice`` and ``sizes.toml``, run on 2026-12-25 on 8 cores. The command took 19 s and exited with 1, because ``.pz`` failed at every point.

.. list-table:: Loop of the as-drawn model and of Fig. 2 against .ac of the transistor netlist
   :header-rows: 1

   * - Corner
     - CL
     - Crossing, model
     - Crossing, .ac
     - Error
     - PM, model
     - PM, .ac
     - Error
     - Fig. 2 crossing and PM (error)
     - PM rule
   * - tt
     - 1 pF
     - 4.018 MHz
     - 3.976 MHz
     - +1.1 %
     - 92.0 deg
     - 92.5 deg
     - -0.49 deg
     - 4.257 MHz (+7.1 %), 108.8 deg (+16.34 deg)
     - pass
   * - tt
     - 2.2 pF
     - 4.118 MHz
     - 4.087 MHz
     - +0.8 %
     - 87.0 deg
     - 87.3 deg
     - -0.32 deg
     - 4.397 MHz (+7.6 %), 104.4 deg (+17.10 deg)
     - pass
   * - tt
     - 5 pF
     - 4.220 MHz
     - 4.208 MHz
     - +0.3 %
     - 74.3 deg
     - 73.8 deg
     - +0.40 deg
     - 4.598 MHz (+9.3 %), 92.0 deg (+18.12 deg)
     - pass
   * - ss_hot
     - 1 pF
     - 3.172 MHz
     - 3.137 MHz
     - +1.1 %
     - 93.7 deg
     - 94.1 deg
     - -0.40 deg
     - 3.381 MHz (+7.8 %), 110.5 deg (+16.44 deg)
     - pass
   * - ss_hot
     - 2.2 pF
     - 3.240 MHz
     - 3.213 MHz
     - +0.9 %
     - 89.7 deg
     - 90.0 deg
     - -0.24 deg
     - 3.480 MHz (+8.3 %), 107.1 deg (+17.13 deg)
     - pass
   * - ss_hot
     - 5 pF
     - 3.344 MHz
     - 3.331 MHz
     - +0.4 %
     - 79.5 deg
     - 79.2 deg
     - +0.38 deg
     - 3.673 MHz (+10.3 %), 97.4 deg (+18.28 deg)
     - pass
   * - ss_cold
     - 1 pF
     - 3.835 MHz
     - 3.808 MHz
     - +0.7 %
     - 93.4 deg
     - 94.1 deg
     - -0.66 deg
     - 4.053 MHz (+6.4 %), 109.5 deg (+15.40 deg)
     - pass
   * - ss_cold
     - 2.2 pF
     - 3.910 MHz
     - 3.893 MHz
     - +0.5 %
     - 89.7 deg
     - 90.3 deg
     - -0.52 deg
     - 4.157 MHz (+6.8 %), 106.3 deg (+16.05 deg)
     - pass
   * - ss_cold
     - 5 pF
     - 4.029 MHz
     - 4.030 MHz
     - -0.0 %
     - 80.2 deg
     - 80.2 deg
     - +0.01 deg
     - 4.354 MHz (+8.0 %), 97.5 deg (+17.29 deg)
     - pass
   * - ff_hot
     - 1 pF
     - 4.182 MHz
     - 4.124 MHz
     - +1.4 %
     - 90.1 deg
     - 90.4 deg
     - -0.29 deg
     - 4.447 MHz (+7.8 %), 107.9 deg (+17.51 deg)
     - pass
   * - ff_hot
     - 2.2 pF
     - 4.307 MHz
     - 4.265 MHz
     - +1.0 %
     - 83.3 deg
     - 83.3 deg
     - -0.05 deg
     - 4.633 MHz (+8.6 %), 101.7 deg (+18.37 deg)
     - pass
   * - ff_hot
     - 5 pF
     - 4.317 MHz
     - 4.288 MHz
     - +0.7 %
     - 66.7 deg
     - 65.8 deg
     - +0.90 deg
     - 4.725 MHz (+10.2 %), 84.6 deg (+18.74 deg)
     - pass
   * - ff_cold
     - 1 pF
     - 5.117 MHz
     - 5.065 MHz
     - +1.0 %
     - 90.1 deg
     - 90.7 deg
     - -0.59 deg
     - 5.403 MHz (+6.7 %), 107.3 deg (+16.67 deg)
     - pass
   * - ff_cold
     - 2.2 pF
     - 5.265 MHz
     - 5.231 MHz
     - +0.6 %
     - 83.6 deg
     - 84.0 deg
     - -0.39 deg
     - 5.608 MHz (+7.2 %), 101.5 deg (+17.54 deg)
     - pass
   * - ff_cold
     - 5 pF
     - 5.302 MHz
     - 5.291 MHz
     - +0.2 %
     - 67.7 deg
     - 67.3 deg
     - +0.47 deg
     - 5.739 MHz (+8.5 %), 85.6 deg (+18.30 deg)
     - pass

.. list-table:: Poles and zeros of the as-drawn model, and against .pz of the transistor netlist where it matched (model / .pz)
   :header-rows: 1

   * - Corner
     - CL
     - wp1
     - w0
     - Q
     - LHP zero
     - RHP zero
     - .pz
   * - tt
     - 1 pF
     - 66.99 Hz
     - 23.74 MHz
     - 1.676
     - 13.16 MHz
     - 57.73 MHz
     - failed, 384 poles and 384 zeros whose transfer misses .ac by 4.9e+04 dB
   * - tt
     - 2.2 pF
     - 66.92 Hz
     - 16.27 MHz
     - 1.380
     - 13.16 MHz
     - 57.73 MHz
     - failed, 384 poles and 384 zeros whose transfer misses .ac by 4.4e+04 dB
   * - tt
     - 5 pF
     - 66.76 Hz
     - 10.89 MHz
     - 1.024
     - 13.16 MHz
     - 57.73 MHz
     - failed, 384 poles and 384 zeros whose transfer misses .ac by 5e+04 dB
   * - ss_hot
     - 1 pF
     - 70.1 Hz
     - 20.72 MHz
     - 1.799
     - 10.45 MHz
     - 49.14 MHz
     - failed at the iteration limit
   * - ss_hot
     - 2.2 pF
     - 70.01 Hz
     - 14.21 MHz
     - 1.506
     - 10.45 MHz
     - 49.14 MHz
     - failed at the iteration limit
   * - ss_hot
     - 5 pF
     - 69.82 Hz
     - 9.515 MHz
     - 1.131
     - 10.45 MHz
     - 49.14 MHz
     - failed at the iteration limit
   * - ss_cold
     - 1 pF
     - 55.41 Hz
     - 26.31 MHz
     - 1.815
     - 13.18 MHz
     - 61.57 MHz
     - failed, 384 poles and 384 zeros whose transfer misses .ac by 5.4e+04 dB
   * - ss_cold
     - 2.2 pF
     - 55.37 Hz
     - 18.05 MHz
     - 1.518
     - 13.18 MHz
     - 61.57 MHz
     - failed, 384 poles and 384 zeros whose transfer misses .ac by 5.5e+04 dB
   * - ss_cold
     - 5 pF
     - 55.27 Hz
     - 12.08 MHz
     - 1.139
     - 13.18 MHz
     - 61.57 MHz
     - failed, 384 poles and 384 zeros whose transfer misses .ac by 5.4e+04 dB
   * - ff_hot
     - 1 pF
     - 95.8 Hz
     - 21.11 MHz
     - 1.547
     - 12.94 MHz
     - 53.57 MHz
     - failed, 384 poles and 385 zeros whose transfer misses .ac by 5.2e+04 dB
   * - ff_hot
     - 2.2 pF
     - 95.64 Hz
     - 14.47 MHz
     - 1.253
     - 12.94 MHz
     - 53.57 MHz
     - failed, 384 poles and 385 zeros whose transfer misses .ac by 5.8e+04 dB
   * - ff_hot
     - 5 pF
     - 95.28 Hz
     - 9.687 MHz
     - 0.920
     - 12.94 MHz
     - 53.57 MHz
     - failed, 384 poles and 385 zeros whose transfer misses .ac by 5.6e+04 dB
   * - ff_cold
     - 1 pF
     - 73.93 Hz
     - 26.71 MHz
     - 1.568
     - 16.21 MHz
     - 67.13 MHz
     - failed at the iteration limit
   * - ff_cold
     - 2.2 pF
     - 73.86 Hz
     - 18.31 MHz
     - 1.267
     - 16.21 MHz
     - 67.13 MHz
     - failed at the iteration limit
   * - ff_cold
     - 5 pF
     - 73.68 Hz
     - 12.25 MHz
     - 0.930
     - 16.21 MHz
     - 67.13 MHz
     - failed at the iteration limit

Over the 15 points, the as-drawn model's crossing lies within 1.4 % of ``.ac`` (worst at ff_hot with 1 pF, 4.182 MHz against 4.124 MHz) and its phase margin within 0.90 degrees (worst at ff_hot with 5 pF, 66.7 degrees against 65.8 degrees). Every point meets the 3-degree rule. Both the model and ``.ac`` show exactly one unity crossing at every point. The model's gain at 1 Hz lies 0.02 dB above that of ``.ac`` at every point.

The Fig. 2 model would have misled by far more. On the same values it puts the crossing 6.4 % to 10.3 % high (worst at ss_hot with 5 pF) and the phase margin 15.4 to 18.7 degrees high (worst at ff_hot with 5 pF, 84.6 degrees against 65.8 degrees). It has one LHP zero where the circuit as drawn has an LHP and an RHP zero.

DR-7 asks for the case of ss_hot with 5 pF. There, the model and ``.ac`` both show one unity crossing, at 3.344 MHz and 3.331 MHz (0.4 % apart), with margins of 79.5 degrees and 79.2 degrees. Fig. 2 gives 3.673 MHz and 97.4 degrees.

Where .pz failed
----------------

``.pz`` failed at all 15 points, so no pole or zero of the model is confirmed by the transistor netlist yet. At ss_hot and ff_cold (six points), ngspice stopped at its iteration limit after 793 and 661 trials and printed 384 poles but only 32 and 25 zeros. At tt, ss_cold and ff_hot (nine points), it printed 384 poles and 384 or 385 zeros without a warning, but 98 to 314 of the poles lie in the right half-plane, and the transfer rebuilt from them misses ``.ac`` by more than 4e4 dB. The netlist has 72 MOS fingers, each an instance of its own. A common-source stage of two nfet_01v8 fingers printed 11 poles, ten of them from 4.6e12 to 5.7e14 rad/s, so each finger brings about five poles of its own. This fits the kit's models, which set rbodymod = 1 (a body network with internal nodes) and give every finger source and drain resistances. The identical fingers of a device repeat those poles many times over, and the runs below point to that repetition as what the search of ngspice does not get past.

At tt with 2.2 pF, the same ``.pz`` was also run with ``.options pivtol=1e-30 pivrel=1e-3``, with ``pivrel=0.5``, with the poles and zeros searched apart (``pol`` and ``zer``), with inn as the input port, and with inn held by a DC source at the follower's output level instead of the inductor. Each run that searched the poles printed 383 or 384 of them, 219 to 286 in the right half-plane, and the run that searched the zeros alone printed 384 zeros, 189 in the right half-plane. A common-source stage of nfet_01v8 fingers in parallel printed its roots without a warning with 2 and 4 fingers and stopped at the iteration limit with 8, 16 and 32. The pole-zero analysis takes no options beyond its nodes, its input type and ``pol``, ``zer`` or ``pz`` (ngspice manual, Pole-Zero Analysis), so the roots of the transistor netlist need another route before DR-2's check of the zeros can pass.
