Prediction report of the hold amplifier
=======================================

The sizing loop trusts the engine's as-drawn model of the folded cascode (DR-2 of the design review). ``ensign-poles report`` holds that model to ngspice on the transistor netlist ``designs/holdamp/KIT/holdamp.spice``. At every corner of the limits file and at CL of 1, 2.2 and 5 pF, it puts the model's dominant pole, complex pair, third pole, LHP and RHP zeros, crossing and phase margin next to the roots of the linearised transistor netlist, and the model's loop next to ``.ac`` of the netlist, in open loop at the follower's operating point. ``.pz`` of the netlist stays as a column, with its failures written as such. The reference's Fig. 2 model is shown on the same values beside them, so that you can see how far the simpler model would have misled.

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

The command prints the comparison at every point, a summary line for every point, the worst errors and the run time. It exits with 1 when any point fails one of the rules below or a run that a rule needs fails, and with 0 otherwise, always after printing everything. A failed ``.pz`` run is printed in its column and counted in the summary, but it does not fail its point, because the linearised netlist holds the roots in its place. An input that is missing or garbled stops the command with exit code 2 and a message. The output folder holds:

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``report.txt``
     - everything the command printed
   * - ``tables.rst``
     - the two tables of the results below as reStructuredText
   * - ``runs/op/CORNER/``
     - the follower's operating point at each corner, read by the model
   * - ``runs/linear/CORNER/``
     - the linearisation's deck at each corner with what ngspice printed (``run.out``)
   * - ``runs/pz/CORNER_CLpF/``, ``runs/ac/CORNER_CLpF/``
     - the ``.pz`` and ``.ac`` decks of each point with what ngspice printed (``run.out``)

How a point is compared
-----------------------

#. An operating point of the follower (inn tied to out, inp at vcm = 0.4 V) gives the BSIM4 values of every device at the corner. They are read into the as-drawn model as the table of parameters in Sizing of the hold amplifier on SKY130 (How the loop sizes) gives them, with Cc at the corner's MiM value and Rc at the value of ``sizes.toml``, and into the Fig. 2 model with R1 = 1/g1 and gmB = gm6 + gmb6 + gds6. COUT is the devices' own capacitance plus CL.
#. The open loop is that of the loop bench's own test. A 1e12 H inductor from out to inn holds the follower's DC point, and a 1 F capacitor drives inn from ``vdrive``. From 1 Hz up the loop is open. The kit's model section of the corner is loaded with its passive files moved to the corner's res and cap, so that Cc in ngspice is the MiM value the model uses.
#. ``.ac`` from 1 Hz to 1 GHz at 200 points a decade gives the loop gain -v(out)/v(inn), whose unity crossings and margins are interpolated in log frequency as in the loop bench.
#. The linearisation (below) stamps every instance of the netlist into G + sC at the same operating point, and its poles, zeros and loop -v(out)/v(inn) are found from that pencil.
#. ``.pz drive 0 out 0 vol pz`` gives the poles and zeros of v(out)/v(vdrive), written in their own column.
#. The rules below hold the model to ``.ac`` and to the linearised netlist, and the linearised loop to ``.ac``.

The linearised netlist
----------------------

One ngspice run a corner, in its own folder and on one thread, loads the open loop without its AC source and runs an ``ac`` of one point at 1 MHz, which solves the operating point first. With 15 printed digits (``set numdgt=15``), it then prints, for every MOS instance of the netlist (215 on the committed sizing), BSIM4's gm, gds, gmbs, the junction conductances gbd and gbs, vds, the 16 intrinsic capacitances cXY = dQX/dVY over the terminals d, g, s and b, the overlaps cgso, cgdo and cgbo, the junctions capbd and capbs, the squares nrd and nrs, and, through ``showmod``, the sheet resistance rsh of its model. With ``rdsmod = 0`` the kit's models put rsh nrd and rsh nrs in series with the drain and the source, outside the intrinsic device (at tt, 117 Ohm for a pfet_01v8 finger of 2 um and 65 Ohm for an nfet_01v8 finger of 1 um), so the stamp puts them there too. The intrinsic matrix is stamped whole, so its non-reciprocal terms stay: cdg is not cgd. The drain current is gm vgs + gds vds + gmbs vbs. The fingers of a device share their nodes and print the same values, so they are stamped once with their count, which is the same network.

The kit's MiM capacitors and res_xhigh_po bodies are subcircuits whose values ngspice does not print (the body is a behavioural source), so each passive instance is copied into the deck with its terminals held at its own nodes' voltages by voltage-controlled sources, one copy for each terminal, which alone carries an AC of 1 V. The ``ac`` gives the currents into the copy's terminals, and so its admittance Y, stamped as G = Re Y and C = Im Y / w. The currents of each copy must sum to zero within 1e-12 of the largest: with ngspice's default 7 digits the body's 4.2 mS left a conductance of a few nS from out to ground, which moved the loop gain at 1 Hz by 0.5 dB at the slow corners. CL stands from out to ground. vdd, vss and inp are held by ideal sources, and inn is the input.

The poles are the finite generalized eigenvalues of the pencil (G, C) over the free nodes, and the zeros of v(out)/v(inn) those of the pencil bordered by the input's column and the output's row. The loop -v(out)/v(inn) of the pencil is held to ``.ac`` from 1 Hz to 100 MHz within 0.5 dB and 3 degrees at every point; a point that misses fails.

What the stamp leaves out, with its reason: the body resistances of ``rbodymod = 1`` (50 Ohm each, far above the band with femtofarads), the substrate and gate-leakage currents (zero or below 1e-24 A at these points), and the internal RC of each passive copy, which the one-frequency Y folds into one G and one C. A device in reverse mode (vds below 0) is refused with a message, as the stamp is written for forward devices; none of the 215 is at any corner. The stamp's own tests hold it to an RC ladder and a lead network solved by hand, and to ``.ac`` of a common-source stage (``tests/cases/linearise_cs.sp``) within 1e-3 dB and 0.01 degrees, where leaving out cdg moves the loop by more than 0.5 dB and 3 degrees and leaving out the series resistances by more than 0.02 dB.

How the roots are matched
-------------------------

The same rule picks the roots of the model and of the linearised netlist:

#. A complex pair stands as its root above the real axis. A pole and a zero at most 20 % of the pole's magnitude apart (``|p - z| <= 0.2 |p|``) form a doublet, nearest first, each root in one doublet at most. A doublet is printed and flagged, and its pole is not counted as a pole.
#. Of the other poles, the dominant pole is the lowest, which must be real and in the left half-plane.
#. The pair is the lowest complex pair left; where none is left, the next two real poles. w0 and Q follow from its two roots.
#. The third pole is the lowest pole left, which may lie below the pair (on this design it is the mirror's pole).
#. The model's zero on each side is its lowest real zero in that half-plane outside a doublet. Its partner in the linearised netlist is the zero of the same half-plane nearest to it relative to its size, a doublet's zero and a complex pair (by its upper root) included, because the netlist's bias network brings many low zeros that would make the lowest one a wrong partner.

The rules of a point are:

* the model's phase margin lies within 3 degrees and its crossing within 10 % of ``.ac``, at each unity crossing, with the same number of crossings
* the linearised loop lies within 0.5 dB and 3 degrees of ``.ac`` from 1 Hz to 100 MHz
* the model's wp1, w0 and LHP and RHP zeros lie within 10 % of the linearised netlist's, Q within 20 %, and the phase margin within 3 degrees of the linearised loop's, with the same number of crossings; a zero of the model with no partner fails. The third pole is printed, not held.

A point passes when it meets all three and its operating point, linearisation and ``.ac`` ran and were read.

``.pz`` is matched to the model by the older rule: each model root to the ``.pz`` root of its own kind and half-plane nearest in relative distance, ``|p - m| / |m|``, the nearest pairs first, no ``.pz`` root used twice. A ``.pz`` run is written down as failed when it stops at its iteration limit, prints a warning of the pole-zero analysis or a singular matrix, prints a root line that cannot be read, a repeated or missing index, no pole or no zero, stops before the end of the deck, has no root of a kind the model needs, or when the transfer rebuilt from all its poles and zeros, with its constant fitted at 1 Hz, departs from ``.ac`` of v(out)/v(vdrive) by more than 0.5 dB or 3 degrees anywhere from 1 Hz to 1 GHz. The last check catches a search that got lost: it prints a plausible number of roots, but many lie in the right half-plane and none describe the circuit. On a run that ngspice finishes correctly, the rebuilt transfer follows ``.ac`` closely (within 1e-9 dB and 3e-9 degrees for the common-source stage of two fingers in ``tests/cases/report_two_fingers.sp``).

Note that the open loop drives inn from an ideal source, so the gate of M1 does not load out there, nor in the linearised netlist, while the model's COUT includes it as the follower does. On the committed sizing that gate is 344 fF to 378 fF (45 fingers of 2.5 by 2 um). Leaving it out of COUT moves the model's crossing by at most 0.071 % and its margin by at most 0.61 degrees over the 15 points; this was found on 2026-12-25 by a short script, not committed, that evaluates the model at the report's operating points with and without it. The rules compare the model with that gate in COUT.

Note also that the model takes Rc at the value of ``sizes.toml`` at every corner, which is the kit model's equations at their typical values (208.5 Ohm for the body of 5.73 by 0.5 um), while ngspice and the linearisation take the kit's model of the body at the corner's res and temperature. An operating point of the body alone gives 208 Ohm at tt and 171 Ohm to 237 Ohm at the other corners.

Results of 2026-12-25
---------------------

The results below come from ``ensign-poles report --kit sky130 --jobs 4`` with the default ``--out build/report/sky130``, run from the top of the checkout as ``.venv/bin/python -m ensign_poles.cli report --kit sky130 --jobs 4`` under ``taskset -c 4-7`` on 2026-12-25, with 4 ngspice runs at once on a machine of 8 cores whose other cores ran the test suite. The design is the committed one, after the noise and offset redesign of the sizing guide: a tail of 1.25 uA, Cc of 1.05 pF and Rc of one body of 5.73 by 0.5 um (208.5 Ohm in ``sizes.toml``), 215 instances. The command took 691 s by its own count, nearly all of it in ``.pz``; a linearisation run takes about 3 s (2.9 s at tt, timed alone). It exited with 1, because no point meets every rule. The two tables are generated by that command into ``tables.rst`` and are pasted here unchanged.

.. Generated by `ensign-poles report --kit sky130 --out build/report/sky130 --jobs 4`; do not edit.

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

.. list-table:: Roots of the as-drawn model against the linearised transistor netlist (model / linearised)
   :header-rows: 1

   * - Corner
     - CL
     - wp1
     - w0
     - Q
     - Third pole
     - LHP zero
     - RHP zero
     - PM
     - Linearised against .ac
     - Doublets
     - Root rule
     - .pz
   * - tt
     - 1 pF
     - 11.12 Hz / 11.13 Hz (-0.1 %)
     - 24.87 MHz / 26.59 MHz (-6.5 %)
     - 1.488 / 1.604 (-7.2 %)
     - 3.432 MHz / 4.255 MHz (-19.3 %)
     - 5.128 MHz / 6.181 MHz (-17.0 %)
     - 36.23 MHz / 32.93 MHz (+10.0 %)
     - 78.4 deg / 77.5 deg (+0.97 deg)
     - 0.000247 dB, 0.000821 deg
     - 48
     - fail
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 5.4e+03 dB
   * - tt
     - 2.2 pF
     - 11.11 Hz / 11.13 Hz (-0.1 %)
     - 18.6 MHz / 18.41 MHz (+1.0 %)
     - 1.291 / 1.271 (+1.6 %)
     - 3.432 MHz / 4.25 MHz (-19.2 %)
     - 5.128 MHz / 6.181 MHz (-17.0 %)
     - 36.23 MHz / 32.93 MHz (+10.0 %)
     - 76.9 deg / 75.5 deg (+1.34 deg)
     - 0.000247 dB, 0.000736 deg
     - 49
     - fail
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 2.9e+04 dB
   * - tt
     - 5 pF
     - 11.09 Hz / 11.11 Hz (-0.1 %)
     - 13.07 MHz / 12.24 MHz (+6.8 %)
     - 1.012 / 0.919 (+10.0 %)
     - 3.432 MHz / 4.236 MHz (-19.0 %)
     - 5.128 MHz / 6.181 MHz (-17.0 %)
     - 36.23 MHz / 32.93 MHz (+10.0 %)
     - 73.3 deg / 71.0 deg (+2.29 deg)
     - 0.000247 dB, 0.000699 deg
     - 49
     - fail
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 3.2e+04 dB
   * - ss_hot
     - 1 pF
     - 10.21 Hz / 10.22 Hz (-0.1 %)
     - 21.55 MHz / 23.07 MHz (-6.6 %)
     - 1.523 / 1.633 (-6.7 %)
     - 3.003 MHz / 3.664 MHz (-18.0 %)
     - 4.342 MHz / 5.078 MHz (-14.5 %)
     - 29.4 MHz / 26.84 MHz (+9.5 %)
     - 79.8 deg / 78.4 deg (+1.41 deg)
     - 0.000129 dB, 0.00103 deg
     - 48
     - fail
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 3.8e+04 dB
   * - ss_hot
     - 2.2 pF
     - 10.2 Hz / 10.22 Hz (-0.1 %)
     - 16.12 MHz / 15.93 MHz (+1.2 %)
     - 1.345 / 1.316 (+2.3 %)
     - 3.003 MHz / 3.659 MHz (-17.9 %)
     - 4.342 MHz / 5.078 MHz (-14.5 %)
     - 29.4 MHz / 26.84 MHz (+9.5 %)
     - 78.5 deg / 76.7 deg (+1.74 deg)
     - 0.000131 dB, 0.000931 deg
     - 48
     - fail
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 2.2e+04 dB
   * - ss_hot
     - 5 pF
     - 10.19 Hz / 10.2 Hz (-0.1 %)
     - 11.33 MHz / 10.57 MHz (+7.1 %)
     - 1.070 / 0.963 (+11.1 %)
     - 3.003 MHz / 3.648 MHz (-17.7 %)
     - 4.342 MHz / 5.078 MHz (-14.5 %)
     - 29.4 MHz / 26.84 MHz (+9.5 %)
     - 75.3 deg / 72.7 deg (+2.59 deg)
     - 0.000132 dB, 0.000883 deg
     - 48
     - fail
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 1.5e+04 dB
   * - ss_cold
     - 1 pF
     - 10.58 Hz / 10.59 Hz (-0.1 %)
     - 27.29 MHz / 29.22 MHz (-6.6 %)
     - 1.614 / 1.759 (-8.2 %)
     - 3.782 MHz / 4.787 MHz (-21.0 %)
     - 5.468 MHz / 6.767 MHz (-19.2 %)
     - 38.66 MHz / 36.62 MHz (+5.6 %)
     - 80.1 deg / 80.0 deg (+0.14 deg)
     - 0.000484 dB, 0.000796 deg
     - 48
     - fail
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 1.9e+04 dB
   * - ss_cold
     - 2.2 pF
     - 10.57 Hz / 10.58 Hz (-0.1 %)
     - 20.54 MHz / 20.4 MHz (+0.7 %)
     - 1.410 / 1.405 (+0.4 %)
     - 3.782 MHz / 4.784 MHz (-20.9 %)
     - 5.468 MHz / 6.767 MHz (-19.2 %)
     - 38.66 MHz / 36.62 MHz (+5.6 %)
     - 78.9 deg / 78.5 deg (+0.39 deg)
     - 0.000482 dB, 0.000697 deg
     - 48
     - fail
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 9.4e+03 dB
   * - ss_cold
     - 5 pF
     - 10.56 Hz / 10.57 Hz (-0.1 %)
     - 14.49 MHz / 13.65 MHz (+6.2 %)
     - 1.112 / 1.021 (+8.9 %)
     - 3.782 MHz / 4.775 MHz (-20.8 %)
     - 5.468 MHz / 6.767 MHz (-19.2 %)
     - 38.66 MHz / 36.62 MHz (+5.6 %)
     - 76.0 deg / 75.0 deg (+1.04 deg)
     - 0.000481 dB, 0.000654 deg
     - 48
     - fail
     - failed, 1087 poles and 1087 zeros whose transfer misses .ac by 3.9e+04 dB
   * - ff_hot
     - 1 pF
     - 14.34 Hz / 14.36 Hz (-0.1 %)
     - 21.99 MHz / 23.67 MHz (-7.1 %)
     - 1.374 / 1.457 (-5.7 %)
     - 3.102 MHz / 3.78 MHz (-17.9 %)
     - 4.76 MHz / 5.555 MHz (-14.3 %)
     - 33.59 MHz / 29.32 MHz (+14.6 %)
     - 76.8 deg / 74.4 deg (+2.38 deg)
     - 9.6e-05 dB, 0.000729 deg
     - 48
     - fail
     - failed at the iteration limit
   * - ff_hot
     - 2.2 pF
     - 14.33 Hz / 14.34 Hz (-0.1 %)
     - 16.43 MHz / 16.29 MHz (+0.8 %)
     - 1.183 / 1.146 (+3.2 %)
     - 3.102 MHz / 3.772 MHz (-17.8 %)
     - 4.76 MHz / 5.555 MHz (-14.3 %)
     - 33.59 MHz / 29.32 MHz (+14.6 %)
     - 74.8 deg / 71.9 deg (+2.91 deg)
     - 9.6e-05 dB, 0.00066 deg
     - 48
     - fail
     - failed at the iteration limit
   * - ff_hot
     - 5 pF
     - 14.29 Hz / 14.31 Hz (-0.1 %)
     - 11.53 MHz / 10.76 MHz (+7.2 %)
     - 0.920 / 0.826 (+11.4 %)
     - 3.102 MHz / 3.748 MHz (-17.2 %)
     - 4.76 MHz / 5.555 MHz (-14.3 %)
     - 33.59 MHz / 29.32 MHz (+14.6 %)
     - 70.2 deg / 66.0 deg (+4.25 deg)
     - 9.59e-05 dB, 0.000631 deg
     - 49
     - fail
     - failed at the iteration limit
   * - ff_cold
     - 1 pF
     - 14.62 Hz / 14.63 Hz (-0.1 %)
     - 27.6 MHz / 29.73 MHz (-7.2 %)
     - 1.471 / 1.574 (-6.5 %)
     - 3.881 MHz / 4.92 MHz (-21.1 %)
     - 5.951 MHz / 7.357 MHz (-19.1 %)
     - 44.14 MHz / 39.81 MHz (+10.9 %)
     - 77.1 deg / 76.4 deg (+0.71 deg)
     - 0.000306 dB, 0.000777 deg
     - 46
     - fail
     - failed at the iteration limit
   * - ff_cold
     - 2.2 pF
     - 14.61 Hz / 14.62 Hz (-0.1 %)
     - 20.71 MHz / 20.7 MHz (+0.1 %)
     - 1.252 / 1.225 (+2.1 %)
     - 3.881 MHz / 4.913 MHz (-21.0 %)
     - 5.951 MHz / 7.357 MHz (-19.1 %)
     - 44.14 MHz / 39.81 MHz (+10.9 %)
     - 75.3 deg / 74.2 deg (+1.14 deg)
     - 0.000303 dB, 0.000678 deg
     - 46
     - fail
     - failed at the iteration limit
   * - ff_cold
     - 5 pF
     - 14.58 Hz / 14.59 Hz (-0.1 %)
     - 14.59 MHz / 13.79 MHz (+5.8 %)
     - 0.965 / 0.876 (+10.1 %)
     - 3.881 MHz / 4.895 MHz (-20.7 %)
     - 5.951 MHz / 7.357 MHz (-19.1 %)
     - 44.14 MHz / 39.81 MHz (+10.9 %)
     - 71.1 deg / 68.9 deg (+2.23 deg)
     - 0.000302 dB, 0.000635 deg
     - 46
     - fail
     - failed at the iteration limit

The linearised netlist follows ``.ac`` within 0.00048 dB and 0.0010 degrees from 1 Hz to 100 MHz at all 15 points, and its crossings lie within 0.01 % of those of ``.ac``, so its roots stand for the netlist's. Against them, over the 15 points:

* the model's dominant pole lies within 0.1 %, and its pair within 7.2 % in w0 and 11.4 % in Q (both worst at ff_cold with 1 pF and ff_hot with 5 pF), inside the rule
* the model's LHP zero lies 14.3 % to 19.2 % low and its third pole 19 % to 21 % low, at every point. Both belong to the mirror, and the cause is found: the model's Cm takes M3 as cgg - cgd + cdb, while the diode ties its drain to its gate, so the node sees cgg + cgd + cdg + cdd. M3's cdg, -28.0 fF a finger at tt (seven fingers), is left out, so the model's Cm of 1.152 pF at tt is 196 fF, about 20 %, too large, which moves the mirror's pole and zero down by about that much. The sizing loop uses the same Cm. The fix is to the as-drawn model's parameters (Sizing of the hold amplifier on SKY130, How the loop sizes), and it moves the sizing; it is not made here and stays on ``signoff/pending`` under ``review:DR-2``.
* the model's RHP zero lies 10.0 % to 14.6 % high, past the 10 % of the rule at tt, ff_hot and ff_cold; why was not looked into
* the model's phase margin lies within 3 degrees of the linearised loop at 14 points; at ff_hot with 5 pF it is 70.2 degrees against 66.0 degrees, the same 4.25 degrees as against ``.ac``

So every point fails the root rule, on the LHP zero at all 15 and on the RHP zero at 9, and ff_hot with 5 pF fails the phase-margin rule too. Each stays a listed row (``report:sky130:prediction`` and ``review:DR-2`` on ``signoff/pending``).

Against ``.ac``, the model's crossing lies 1.1 % to 2.9 % under it (worst at ff_hot with 5 pF, 1.820 MHz against 1.874 MHz), inside the 10 % of the rule, and its phase margin 0.14 to 4.25 degrees above it. Both the model and ``.ac`` show one unity crossing at every point. The model's gain at 1 Hz lies 0.05 dB to 0.08 dB above that of ``.ac``. On the sizing before the redesign the same report gave 0.5 % and 1.09 degrees. The sizing loop's allowance of 15 degrees covered the 4.25 degrees: the loop bench's least margin is 65.3 degrees.

The Fig. 2 model would have misled by more, mostly in the phase margin: on the same values it puts the crossing up to 8.1 % high (ff_hot with 1 pF) and the phase margin up to 25.77 degrees high (ff_hot with 5 pF).

DR-7 asks for the case of ss_hot with 5 pF. There, the model and ``.ac`` both show one unity crossing, at 1.460 MHz and 1.491 MHz (2.0 % apart), with margins of 75.3 degrees and 72.7 degrees. Fig. 2 gives 1.570 MHz and 95.0 degrees.

An earlier pair of this engine's report, ``Engine.pair``, took the model's second and third poles by magnitude, which on this design are the mirror's real pole and one root of the complex pair; the rule above replaces it. It had fed only the ``.pz`` matching, which never ran to the end on this design, so no published figure came from it.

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

A common-source stage of nfet_01v8 fingers in parallel printed its roots without a warning with 2 and 4 fingers and stopped at the iteration limit with 8, 16 and 32. The pole-zero analysis takes no options beyond its nodes, its input type and ``pol``, ``zer`` or ``pz`` (ngspice manual, Pole-Zero Analysis), so the roots of the transistor netlist are found by the linearisation above, and ``.pz`` stays a column of the report.
