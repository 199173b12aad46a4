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

#. An operating point of the follower (inn tied to out, inp at vcm = 0.4 V) gives the BSIM4 values of every device at the corner. They are read into the as-drawn model as the table of parameters in Sizing of the hold amplifier on SKY130 (How the loop sizes) gives them, with Cc at the corner's MiM value and Rc at the value of ``sizes.toml``, and into the Fig. 2 model with R1 = 1/g1 and gmB = gm6 + gmb6 + gds6. COUT is the devices' own capacitance plus CL.
#. The open loop is that of the loop bench's own test. A 1e12 H inductor from out to inn holds the follower's DC point, and a 1 F capacitor drives inn from ``vdrive``. From 1 Hz up the loop is open. The kit's model section of the corner is loaded with its passive files moved to the corner's res and cap, so that Cc in ngspice is the MiM value the model uses.
#. ``.pz drive 0 out 0 vol pz`` gives the poles and zeros of v(out)/v(vdrive). ``.ac`` from 1 Hz to 1 GHz at 200 points a decade gives the loop gain -v(out)/v(inn), whose unity crossings and margins are interpolated in log frequency as in the loop bench.
#. The model's roots are matched to the ``.pz`` roots as described below, and the model's crossings and margins are compared with those of ``.ac``.

The transistor netlist has far more poles than the model (each finger carries the internal nodes of its BSIM4 instance), so only the roots that the model predicts are matched. Each is matched to the ``.pz`` root of its own kind and half-plane that lies nearest in relative distance, ``|p - m| / |m|``:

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

Note that the open loop drives inn from an ideal source, so the gate of M1 does not load out there, while the model's COUT includes it (9.2 fF to 11.2 fF) as the follower does. Leaving it out of COUT moves the model's crossing by less than 0.01 % and its margin by less than 0.04 degrees at every point of the run below.

Note also that the model takes Rc at the value of ``sizes.toml`` at every corner, which is the kit model's equations at their typical values (208.5 Ohm for the body of 5.73 by 0.5 um), while ngspice takes the kit's model of the body at the corner's res and temperature. An operating point of the body alone gives 208 Ohm at tt and 171 Ohm to 237 Ohm at the other corners. The run below was made while ``sizes.toml`` still held 251.6 Ohm for the same body, from an older formula. With the values of the body's operating points in its place, the model's crossing moves by less than 0.02 % and its margin by less than 0.04 degrees at every point of that run.

Results of 2026-12-25
---------------------

The results below come from ``ensign-poles report --kit sky130 --jobs 3`` with the default ``--out build/report/sky130``, run from the top of the checkout as ``PYTHONPATH=src .venv/bin/python -m ensign_poles.cli report --kit sky130 --jobs 3`` on 2026-12-25, with 3 ngspice runs at once on a machine of 8 cores. The design is the re-sized one, with a tail current of 0.75 uA, Cc of 0.5 pF and Rc of one body of 5.73 by 0.5 um in ``holdamp.spice`` (251.6 Ohm in ``sizes.toml`` at the time). The command took 50 s by its own count (52 s from start to exit) and exited with 1, because ``.pz`` failed at every point. The two tables are generated by that command into ``tables.rst`` and are pasted here unchanged.

.. Generated by `ensign-poles report --kit sky130 --out build/report/sky130 --jobs 3`; do not edit.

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
     - 2.099 MHz
     - 2.092 MHz
     - +0.3 %
     - 89.2 deg
     - 89.2 deg
     - +0.05 deg
     - 2.114 MHz (+1.1 %), 96.3 deg (+7.08 deg)
     - pass
   * - tt
     - 2.2 pF
     - 2.104 MHz
     - 2.100 MHz
     - +0.2 %
     - 86.6 deg
     - 86.4 deg
     - +0.20 deg
     - 2.120 MHz (+1.0 %), 93.8 deg (+7.44 deg)
     - pass
   * - tt
     - 5 pF
     - 2.098 MHz
     - 2.099 MHz
     - -0.0 %
     - 80.5 deg
     - 79.9 deg
     - +0.60 deg
     - 2.118 MHz (+0.9 %), 88.1 deg (+8.24 deg)
     - pass
   * - ss_hot
     - 1 pF
     - 1.661 MHz
     - 1.655 MHz
     - +0.4 %
     - 90.1 deg
     - 90.0 deg
     - +0.07 deg
     - 1.674 MHz (+1.1 %), 97.1 deg (+7.03 deg)
     - pass
   * - ss_hot
     - 2.2 pF
     - 1.664 MHz
     - 1.660 MHz
     - +0.2 %
     - 88.0 deg
     - 87.8 deg
     - +0.20 deg
     - 1.678 MHz (+1.0 %), 95.1 deg (+7.35 deg)
     - pass
   * - ss_hot
     - 5 pF
     - 1.662 MHz
     - 1.663 MHz
     - -0.0 %
     - 83.0 deg
     - 82.4 deg
     - +0.56 deg
     - 1.679 MHz (+1.0 %), 90.5 deg (+8.08 deg)
     - pass
   * - ss_cold
     - 1 pF
     - 2.016 MHz
     - 2.009 MHz
     - +0.3 %
     - 90.1 deg
     - 90.3 deg
     - -0.19 deg
     - 2.030 MHz (+1.0 %), 96.7 deg (+6.47 deg)
     - pass
   * - ss_cold
     - 2.2 pF
     - 2.020 MHz
     - 2.016 MHz
     - +0.2 %
     - 88.1 deg
     - 88.2 deg
     - -0.08 deg
     - 2.035 MHz (+0.9 %), 94.9 deg (+6.76 deg)
     - pass
   * - ss_cold
     - 5 pF
     - 2.021 MHz
     - 2.022 MHz
     - -0.0 %
     - 83.4 deg
     - 83.1 deg
     - +0.20 deg
     - 2.039 MHz (+0.8 %), 90.6 deg (+7.42 deg)
     - pass
   * - ff_hot
     - 1 pF
     - 2.166 MHz
     - 2.156 MHz
     - +0.5 %
     - 88.2 deg
     - 87.8 deg
     - +0.34 deg
     - 2.182 MHz (+1.2 %), 95.6 deg (+7.81 deg)
     - pass
   * - ff_hot
     - 2.2 pF
     - 2.170 MHz
     - 2.163 MHz
     - +0.3 %
     - 84.7 deg
     - 84.2 deg
     - +0.56 deg
     - 2.187 MHz (+1.1 %), 92.4 deg (+8.25 deg)
     - pass
   * - ff_hot
     - 5 pF
     - 2.147 MHz
     - 2.144 MHz
     - +0.2 %
     - 76.9 deg
     - 75.8 deg
     - +1.09 deg
     - 2.170 MHz (+1.2 %), 85.0 deg (+9.18 deg)
     - pass
   * - ff_cold
     - 1 pF
     - 2.659 MHz
     - 2.648 MHz
     - +0.4 %
     - 88.3 deg
     - 88.2 deg
     - +0.04 deg
     - 2.677 MHz (+1.1 %), 95.5 deg (+7.28 deg)
     - pass
   * - ff_cold
     - 2.2 pF
     - 2.665 MHz
     - 2.659 MHz
     - +0.3 %
     - 84.9 deg
     - 84.7 deg
     - +0.21 deg
     - 2.684 MHz (+1.0 %), 92.4 deg (+7.69 deg)
     - pass
   * - ff_cold
     - 5 pF
     - 2.645 MHz
     - 2.644 MHz
     - +0.1 %
     - 77.4 deg
     - 76.7 deg
     - +0.66 deg
     - 2.671 MHz (+1.0 %), 85.3 deg (+8.57 deg)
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
     - 86.2 Hz
     - 26.34 MHz
     - 1.419
     - 16.31 MHz
     - 62.21 MHz
     - failed at the iteration limit
   * - tt
     - 2.2 pF
     - 86.08 Hz
     - 18.02 MHz
     - 1.150
     - 16.31 MHz
     - 62.21 MHz
     - failed at the iteration limit
   * - tt
     - 5 pF
     - 85.81 Hz
     - 12.06 MHz
     - 0.846
     - 16.31 MHz
     - 62.21 MHz
     - failed at the iteration limit
   * - ss_hot
     - 1 pF
     - 91.4 Hz
     - 23 MHz
     - 1.523
     - 13.05 MHz
     - 52.47 MHz
     - failed, 372 poles and 372 zeros whose transfer misses .ac by 2.9e+03 dB
   * - ss_hot
     - 2.2 pF
     - 91.25 Hz
     - 15.74 MHz
     - 1.257
     - 13.05 MHz
     - 52.47 MHz
     - failed, 372 poles and 372 zeros whose transfer misses .ac by 4.3e+03 dB
   * - ss_hot
     - 5 pF
     - 90.92 Hz
     - 10.53 MHz
     - 0.934
     - 13.05 MHz
     - 52.47 MHz
     - failed, 372 poles and 372 zeros whose transfer misses .ac by 8.5e+03 dB
   * - ss_cold
     - 1 pF
     - 70.04 Hz
     - 29.18 MHz
     - 1.542
     - 16.42 MHz
     - 66.4 MHz
     - failed, 372 poles and 372 zeros whose transfer misses .ac by 5.4e+04 dB
   * - ss_cold
     - 2.2 pF
     - 69.97 Hz
     - 19.99 MHz
     - 1.270
     - 16.42 MHz
     - 66.4 MHz
     - failed, 372 poles and 372 zeros whose transfer misses .ac by 4.7e+04 dB
   * - ss_cold
     - 5 pF
     - 69.81 Hz
     - 13.37 MHz
     - 0.943
     - 16.42 MHz
     - 66.4 MHz
     - failed, 372 poles and 372 zeros whose transfer misses .ac by 5.2e+04 dB
   * - ff_hot
     - 1 pF
     - 124.8 Hz
     - 23.45 MHz
     - 1.304
     - 15.97 MHz
     - 57.76 MHz
     - failed, 372 poles and 372 zeros whose transfer misses .ac by 5.2e+03 dB
   * - ff_hot
     - 2.2 pF
     - 124.6 Hz
     - 16.04 MHz
     - 1.041
     - 15.97 MHz
     - 57.76 MHz
     - failed, 372 poles and 372 zeros whose transfer misses .ac by 1.4e+03 dB
   * - ff_hot
     - 5 pF
     - 124 Hz
     - 10.73 MHz
     - 0.758
     - 15.97 MHz
     - 57.76 MHz
     - failed, 372 poles and 372 zeros whose transfer misses .ac by 1.1e+03 dB
   * - ff_cold
     - 1 pF
     - 93.74 Hz
     - 29.65 MHz
     - 1.325
     - 20 MHz
     - 73.08 MHz
     - failed at the iteration limit
   * - ff_cold
     - 2.2 pF
     - 93.62 Hz
     - 20.29 MHz
     - 1.056
     - 20 MHz
     - 73.08 MHz
     - failed at the iteration limit
   * - ff_cold
     - 5 pF
     - 93.34 Hz
     - 13.57 MHz
     - 0.767
     - 20 MHz
     - 73.08 MHz
     - failed at the iteration limit

Over the 15 points, the as-drawn model's crossing lies within 0.5 % of ``.ac`` (worst at ff_hot with 1 pF, 2.166 MHz against 2.156 MHz) and its phase margin within 1.09 degrees (worst at ff_hot with 5 pF, 76.9 degrees against 75.8 degrees). Every point meets the 3-degree rule. Both the model and ``.ac`` show one unity crossing at every point. The model's gain at 1 Hz lies 0.03 dB to 0.04 dB above that of ``.ac`` at every point.

The Fig. 2 model would have misled by more, mostly in the phase margin. On the same values it puts the crossing 0.8 % to 1.2 % high (worst at ff_hot with 1 pF) and the phase margin 6.5 to 9.2 degrees high (worst at ff_hot with 5 pF, 85.0 degrees against 75.8 degrees). It has one LHP zero where the circuit as drawn has an LHP and an RHP zero.

DR-7 asks for the case of ss_hot with 5 pF. There, the model and ``.ac`` both show one unity crossing, at 1.662 MHz and 1.663 MHz (less than 0.1 % apart), with margins of 83.0 degrees and 82.4 degrees. Fig. 2 gives 1.679 MHz and 90.5 degrees.

Where .pz failed
----------------

``.pz`` failed at all 15 points, so no pole or zero of the model is confirmed by the transistor netlist yet. At tt and ff_cold (six points), ngspice stopped at its iteration limit after 598 and 731 trials and printed 372 poles but only 22 and 28 zeros. At ss_hot, ss_cold and ff_hot (nine points), it printed 372 poles and 372 zeros without a warning, but 95 to 296 of the poles lie in the right half-plane, and the transfer rebuilt from them misses ``.ac`` by 1.1e3 dB to 5.4e4 dB. The netlist has 69 MOS fingers, each an instance of its own. A common-source stage of two nfet_01v8 fingers printed 11 poles, ten of them from 4.6e12 to 5.7e14 rad/s, so each finger brings about five poles of its own. This fits the kit's models, which set rbodymod = 1 (a body network with internal nodes) and give every finger source and drain resistances. The identical fingers of a device repeat those poles many times over, and the runs below point to that repetition as what the search of ngspice does not get past.

At tt with 2.2 pF, the report's ``.pz`` deck was also run with each change of the table below on its own. The DC source at inn holds the follower's output level at tt (0.4003 V) in place of the inductor, and its run takes inn as the input port.

.. list-table:: .pz of the open loop at tt with 2.2 pF, changed one thing at a time
   :header-rows: 1

   * - Change to the deck
     - Ended
     - Poles (in the right half-plane)
     - Zeros (in the right half-plane)
   * - none (the report's run)
     - iteration limit after 598 trials
     - 372 (263)
     - 22 (12)
   * - ``.options pivtol=1e-30 pivrel=1e-3``
     - iteration limit after 598 trials
     - 372 (263)
     - 22 (12)
   * - ``.options pivrel=0.5``
     - iteration limit after 313 trials
     - 372 (302)
     - 8 (0)
   * - ``pol`` in place of ``pz``
     - without a warning
     - 372 (263)
     - not searched
   * - ``zer`` in place of ``pz``
     - iteration limit after 598 trials
     - not searched
     - 22 (12)
   * - inn as the input port
     - without a warning
     - 372 (230)
     - 372 (270)
   * - inn held by a DC source
     - iteration limit after 2904 trials
     - 142 (132)
     - 370 (203)

A common-source stage of nfet_01v8 fingers in parallel printed its roots without a warning with 2 and 4 fingers and stopped at the iteration limit with 8, 16 and 32. The pole-zero analysis takes no options beyond its nodes, its input type and ``pol``, ``zer`` or ``pz`` (ngspice manual, Pole-Zero Analysis), so the roots of the transistor netlist need another route before DR-2's check of the zeros can pass.
