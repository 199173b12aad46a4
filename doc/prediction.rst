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

The results below come from ``ensign-poles report --kit sky130 --jobs 2`` with the default ``--out build/report/sky130``, run from the top of the checkout as ``.venv/bin/python -m ensign_poles.cli report --kit sky130 --jobs 2`` under ``taskset -c 4,5`` on 2026-12-25, with 2 ngspice runs at once on a machine of 8 cores whose other cores ran other jobs. The design is the committed one, after the noise and offset redesign of the sizing guide: a tail of 1.25 uA, Cc of 1.05 pF and Rc of one body of 5.73 by 0.5 um (208.5 Ohm in ``sizes.toml``), 215 instances. The command took 1440 s by its own count, nearly all of it in ``.pz``, and exited with 1, because ``.pz`` failed at every point and the phase-margin rule failed at ff_hot with 5 pF. The two tables are generated by that command into ``tables.rst`` and are pasted here unchanged.

.. Generated by `ensign-poles report --kit sky130 --out build/report/sky130 --jobs 2`; do not edit.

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
     - 1.808 MHz
     - 1.835 MHz
     - -1.4 %
     - 78.4 deg
     - 77.5 deg
     - +0.97 deg
     - 1.957 MHz (+6.7 %), 98.0 deg (+20.50 deg)
     - pass
   * - tt
     - 2.2 pF
     - 1.811 MHz
     - 1.844 MHz
     - -1.8 %
     - 76.9 deg
     - 75.5 deg
     - +1.34 deg
     - 1.962 MHz (+6.4 %), 96.7 deg (+21.13 deg)
     - pass
   * - tt
     - 5 pF
     - 1.814 MHz
     - 1.859 MHz
     - -2.4 %
     - 73.3 deg
     - 71.0 deg
     - +2.29 deg
     - 1.970 MHz (+6.0 %), 93.6 deg (+22.64 deg)
     - pass
   * - ss_hot
     - 1 pF
     - 1.456 MHz
     - 1.472 MHz
     - -1.1 %
     - 79.8 deg
     - 78.4 deg
     - +1.41 deg
     - 1.560 MHz (+6.0 %), 98.7 deg (+20.33 deg)
     - pass
   * - ss_hot
     - 2.2 pF
     - 1.458 MHz
     - 1.479 MHz
     - -1.4 %
     - 78.5 deg
     - 76.7 deg
     - +1.74 deg
     - 1.564 MHz (+5.8 %), 97.6 deg (+20.91 deg)
     - pass
   * - ss_hot
     - 5 pF
     - 1.460 MHz
     - 1.491 MHz
     - -2.0 %
     - 75.3 deg
     - 72.7 deg
     - +2.59 deg
     - 1.570 MHz (+5.3 %), 95.0 deg (+22.30 deg)
     - pass
   * - ss_cold
     - 1 pF
     - 1.755 MHz
     - 1.775 MHz
     - -1.1 %
     - 80.1 deg
     - 80.0 deg
     - +0.14 deg
     - 1.868 MHz (+5.3 %), 98.1 deg (+18.10 deg)
     - pass
   * - ss_cold
     - 2.2 pF
     - 1.757 MHz
     - 1.782 MHz
     - -1.4 %
     - 78.9 deg
     - 78.5 deg
     - +0.39 deg
     - 1.872 MHz (+5.1 %), 97.1 deg (+18.61 deg)
     - pass
   * - ss_cold
     - 5 pF
     - 1.760 MHz
     - 1.795 MHz
     - -1.9 %
     - 76.0 deg
     - 75.0 deg
     - +1.04 deg
     - 1.879 MHz (+4.6 %), 94.8 deg (+19.82 deg)
     - pass
   * - ff_hot
     - 1 pF
     - 1.817 MHz
     - 1.850 MHz
     - -1.8 %
     - 76.8 deg
     - 74.4 deg
     - +2.38 deg
     - 2.000 MHz (+8.1 %), 97.6 deg (+23.18 deg)
     - pass
   * - ff_hot
     - 2.2 pF
     - 1.820 MHz
     - 1.861 MHz
     - -2.2 %
     - 74.8 deg
     - 71.9 deg
     - +2.91 deg
     - 2.005 MHz (+7.8 %), 95.8 deg (+23.96 deg)
     - pass
   * - ff_hot
     - 5 pF
     - 1.820 MHz
     - 1.874 MHz
     - -2.9 %
     - 70.2 deg
     - 66.0 deg
     - +4.25 deg
     - 2.011 MHz (+7.4 %), 91.7 deg (+25.77 deg)
     - fail
   * - ff_cold
     - 1 pF
     - 2.201 MHz
     - 2.242 MHz
     - -1.8 %
     - 77.1 deg
     - 76.4 deg
     - +0.71 deg
     - 2.405 MHz (+7.3 %), 97.1 deg (+20.75 deg)
     - pass
   * - ff_cold
     - 2.2 pF
     - 2.205 MHz
     - 2.254 MHz
     - -2.2 %
     - 75.3 deg
     - 74.2 deg
     - +1.14 deg
     - 2.411 MHz (+7.0 %), 95.6 deg (+21.45 deg)
     - pass
   * - ff_cold
     - 5 pF
     - 2.206 MHz
     - 2.270 MHz
     - -2.8 %
     - 71.1 deg
     - 68.9 deg
     - +2.23 deg
     - 2.419 MHz (+6.6 %), 92.0 deg (+23.11 deg)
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
     - 11.12 Hz
     - 9.238 MHz
     - 0.784
     - 5.128 MHz
     - 36.23 MHz
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 5.4e+03 dB
   * - tt
     - 2.2 pF
     - 11.11 Hz
     - 7.99 MHz
     - 0.751
     - 5.128 MHz
     - 36.23 MHz
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 2.9e+04 dB
   * - tt
     - 5 pF
     - 11.09 Hz
     - 6.697 MHz
     - 0.677
     - 5.128 MHz
     - 36.23 MHz
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 3.2e+04 dB
   * - ss_hot
     - 1 pF
     - 10.21 Hz
     - 8.044 MHz
     - 0.798
     - 4.342 MHz
     - 29.4 MHz
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 3.8e+04 dB
   * - ss_hot
     - 2.2 pF
     - 10.2 Hz
     - 6.958 MHz
     - 0.774
     - 4.342 MHz
     - 29.4 MHz
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 2.2e+04 dB
   * - ss_hot
     - 5 pF
     - 10.19 Hz
     - 5.833 MHz
     - 0.703
     - 4.342 MHz
     - 29.4 MHz
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 1.5e+04 dB
   * - ss_cold
     - 1 pF
     - 10.58 Hz
     - 10.16 MHz
     - 0.830
     - 5.468 MHz
     - 38.66 MHz
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 1.9e+04 dB
   * - ss_cold
     - 2.2 pF
     - 10.57 Hz
     - 8.813 MHz
     - 0.797
     - 5.468 MHz
     - 38.66 MHz
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 9.4e+03 dB
   * - ss_cold
     - 5 pF
     - 10.56 Hz
     - 7.402 MHz
     - 0.719
     - 5.468 MHz
     - 38.66 MHz
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 3.9e+04 dB
   * - ff_hot
     - 1 pF
     - 14.34 Hz
     - 8.26 MHz
     - 0.744
     - 4.76 MHz
     - 33.59 MHz
     - failed at the iteration limit
   * - ff_hot
     - 2.2 pF
     - 14.33 Hz
     - 7.138 MHz
     - 0.710
     - 4.76 MHz
     - 33.59 MHz
     - failed at the iteration limit
   * - ff_hot
     - 5 pF
     - 14.29 Hz
     - 5.981 MHz
     - 0.638
     - 4.76 MHz
     - 33.59 MHz
     - failed at the iteration limit
   * - ff_cold
     - 1 pF
     - 14.62 Hz
     - 10.35 MHz
     - 0.781
     - 5.951 MHz
     - 44.14 MHz
     - failed at the iteration limit
   * - ff_cold
     - 2.2 pF
     - 14.61 Hz
     - 8.965 MHz
     - 0.738
     - 5.951 MHz
     - 44.14 MHz
     - failed at the iteration limit
   * - ff_cold
     - 5 pF
     - 14.58 Hz
     - 7.524 MHz
     - 0.658
     - 5.951 MHz
     - 44.14 MHz
     - failed at the iteration limit

Over the 15 points, the as-drawn model's crossing lies 1.1 % to 2.9 % under ``.ac`` (worst at ff_hot with 5 pF, 1.820 MHz against 1.874 MHz) and its phase margin 0.14 to 4.25 degrees above it (worst at ff_hot with 5 pF, 70.2 degrees against 66.0 degrees). That point fails the 3-degree rule; the other 14 meet it. Both the model and ``.ac`` show one unity crossing at every point. The model's gain at 1 Hz lies 0.05 dB to 0.08 dB above that of ``.ac`` at every point. On the sizing before the redesign the same report gave 0.5 % and 1.09 degrees. The model reads the long, wide devices of this sizing less well, and always in the optimistic sense for the phase margin, most at the fast corners and the heavy load; why was not looked into, and it stays on ``signoff/pending`` under ``report:sky130:prediction``. The sizing loop's allowance of 15 degrees covered it: the loop bench's least margin is 65.3 degrees.

The Fig. 2 model would have misled by more, mostly in the phase margin: on the same values it puts the crossing up to 8.1 % high (ff_hot with 1 pF) and the phase margin up to 25.77 degrees high (ff_hot with 5 pF).

DR-7 asks for the case of ss_hot with 5 pF. There, the model and ``.ac`` both show one unity crossing, at 1.460 MHz and 1.491 MHz (2.0 % apart), with margins of 75.3 degrees and 72.7 degrees. Fig. 2 gives 1.570 MHz and 95.0 degrees.

Where .pz failed
----------------

On the committed sizing ``.pz`` failed at all 15 points again. At ff_hot and ff_cold (six points) ngspice stopped at its iteration limit after 340 to 12671 trials. At tt, ss_hot and ss_cold (nine points) it printed 1087 poles and 1087 zeros without a warning, and the transfer rebuilt from them misses ``.ac`` by 5.45e3 dB to 3.91e4 dB. The rest of this section was found on the sizing before the redesign, whose netlist had 69 MOS fingers.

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
