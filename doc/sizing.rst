Sizing of the hold amplifier on SKY130
======================================

The hold amplifier is a PMOS folded cascode with a PMOS common-source second stage, compensated by Rc and Cc in series from the output into vx, the source of the common-gate device M6. ``ensign-poles size --kit sky130`` sizes it from the gm/ID tables with the engine's as-drawn model and writes three generated files to ``designs/holdamp/sky130/``:

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``sizes.toml``
     - fingers, length and current of every device, Cc and Rc, the loop bench's figures at every drawable Rc, the n-well tie of the pair, gmB/gm1 at every corner, the predicted loop at every corner and load, the predicted loop with M6 at a fifth of its width, and the input-range check
   * - ``holdamp.spice``
     - the transistor netlist ``.subckt holdamp vdd vss inp inn out ibias``, written from ``sizes.toml`` and the template ``holdamp.spice.j2``
   * - ``bias.spice``
     - ``.param ibias``, which the benches read through the ``[spice]`` include of the sign-off configuration

Your design choices are in ``designs/holdamp/sky130/design.toml``, which is the only hand-written input. ``make holdamp`` builds the tables and sizes the amplifier into ``build/holdamp/sky130/``, and ``make schematics`` copies the result into ``designs/``. CI runs ``make all``, which includes ``make holdamp``, and signoff's rebuilt check holds the committed files to the rebuilt ones.

The circuit
-----------

Every device is drawn as whole fingers at the kit's finger width (1 um for nfet_01v8, 2 um for pfet_01v8 and 2.5 um for pfet_01v8_lvt), each finger an instance of its own. The fingers of M1 and M2 carry the names of the ``input_pair`` cell's devices (``XM1_1`` and so on). MB6 is a chain of fingers in series, which acts as one long device.

.. list-table:: Devices as sized by the sizing run of 2026-12-25 on the design file of Attempt 2 (``ensign-poles size --kit sky130 --out build/holdamp/sky130``)
   :header-rows: 1

   * - Device
     - Role
     - Kind
     - Fingers
     - L (um)
     - Current (uA)
     - gm/ID at tt (1/V)
   * - M1, M2
     - input pair, n-well on vdd
     - pfet_01v8_lvt
     - 45 each
     - 2
     - 0.625 each
     - 20.1
   * - M11
     - tail source
     - pfet_01v8
     - 5
     - 8
     - 1.25
     - 10.2
   * - M3, M4
     - mirror load, M3 diode-connected
     - pfet_01v8
     - 7 each
     - 8
     - 3.125 each
     - 8.09
   * - M5, M6
     - common-gate devices, the source of M6 is vx
     - nfet_01v8
     - 8 each
     - 1
     - 3.125 each
     - 18.4
   * - M7, M8
     - folding sinks
     - nfet_01v8
     - 30 each
     - 8
     - 3.75 each
     - 16.3
   * - M9
     - second stage
     - pfet_01v8
     - 3
     - 1
     - 1.5
     - 15.3
   * - M10
     - output sink
     - nfet_01v8
     - 12
     - 8
     - 1.5
     - 16.4
   * - MB1
     - reference diode, fed from the port ibias
     - nfet_01v8
     - 2
     - 8
     - 0.25
     - 16.4
   * - MB2, MB3, MB4
     - NMOS sink of the PMOS diode MB3, which biases the tail, and MB4, which feeds the cascode bias
     - nfet_01v8, pfet_01v8
     - 2, 1 and 1
     - 8
     - 0.25 each
     - 10.2 to 16.3
   * - MB5, MB6
     - cascode bias: MB5 is a diode of one finger of M6's size at the reference current, and MB6 (five fingers in series) works in triode and sets the replica of vx
     - nfet_01v8
     - 1 and 5
     - 1 and 8
     - 0.25
     - 19.6 (MB5)

Cc is two cap_mim_m3_1 units of 16.05 by 16.05 um, 1.05 pF at the typical corner, 1.184 pF at cap high and 0.923 pF at cap low. Rc is one res_xhigh_po body of 5.73 by 0.5 um, the kit's widest body at its shortest length, with a typical value of 209 Ohm by the kit model's equations (``layout/rpoly.py``). It lies between out and Cc, and Cc's top plate is on vx. The reference current is 0.25 uA, and the whole block draws 7.75 uA to 8.10 uA from vdd with it (``supply_current/schematic`` of the sign-off run of 2026-12-25, ``signoff run signoff/holdamp_sky130.toml``).

The bias network is drawn from kit devices only. The reference current enters MB1, whose gate voltage sets M7, M8, M10 and MB2 by whole-finger ratios. MB2 pulls the reference current out of the PMOS diode MB3, which sets M11 and MB4. MB4 feeds MB5 and MB6, whose gates are tied together. MB6 is in triode, so the cascode gate vcn sits one Vgs of M6 above the drain voltage of MB6, and vx follows that voltage over the corners. In follower operating points at vcm = 0.4 V on the netlist of the sizing run of 2026-12-25 (one ngspice .op a corner), vx sat at 0.218 V at tt, 0.282 V at ss_hot, 0.176 V at ss_cold, 0.274 V at ff_hot and 0.172 V at ff_cold.

Note that MB5 is not at M6's finger current. The replica rule gives MB5 the whole fingers of M6's size nearest to the ratio of its current to M6's, which is one finger at 0.25 uA, while each of M6's eight fingers carries 3.125/8 = 0.391 uA by the budget. In the same operating points, each M6 finger carried 0.374 to 0.383 uA and MB5 0.248 to 0.252 uA. With less current a finger, MB5's Vgs was 16.4 to 20.8 mV below M6's, and vcr sat 16.4 to 20.8 mV above vx at every corner. The cascode gate therefore sets vx slightly below the drain voltage of MB6, which the headroom check sees, because it reads vx from the same operating points.

How the loop sizes
------------------

#. The currents come from ``design.toml``: a tail of 1.25 uA, 3.125 uA in each common-gate branch, 1.5 uA in the second stage and 0.25 uA in each of the three bias branches. The folding sinks M7 and M8 carry 3.75 uA each and the total is 9.5 uA. The branch current is 2.5 times the tail, because the gain margin follows gmB/gm1 (see `Rc and the gain margin`_ and `The noise and offset redesign`_).
#. Each device has a length, an estimate of its Vds and Vsb, and one rule: a gm/ID at tt, from which ``Table.fingers_for`` takes the whole fingers, a mirror of a reference, whose finger current it copies in a whole ratio, a replica, or a series chain.
#. In the first pass, the operating point of every device at every corner comes from the tables at its finger current, Vds and Vsb (``sizing/operating.py``). Its values map onto the as-drawn model as the table below gives.
#. Cc is stepped from 0.5 pF upward in 0.05 pF steps with Rc at its smallest drawable value (209 Ohm). The first Cc at which every corner and load shows a single unity crossing, a gain of 60 dB, a crossing of at least 1.2 times 1 MHz and a phase margin of at least 70 degrees (55 degrees and the two allowances of ``design.toml``) is kept. Cc takes its cap-high value at ss and its cap-low value at ff.
#. Every later pass writes the netlist, runs an ngspice operating point of the follower at vcm = 0.4 V at every corner (one session a corner, ``sizing/annotate.py``), reads gm, gmb, gds and the BSIM4 capacitances of the first finger of every device, converts them as the gm/ID tables do and multiplies them by the fingers. Cc is placed again on these points. The loop stops when no predicted crossing moves by 1 % or more and no phase margin by 0.5 degree or more from the pass before, and it gives up after six passes with a message and writes nothing. The operating point does not depend on Cc, so the loop settles in the pass after the first one that runs on the netlist.
#. When the loop has settled, Rc is chosen by the loop bench at every corner with CL of 1 pF and 5 pF, as `Rc and the gain margin`_ describes. The command stops when the least gain margin at the chosen Rc is under ``gain_margin_db`` of ``design.toml`` (12 dB). The predictions, gmB/gm1 and the prediction with M6 at a fifth of its width are then taken at the chosen Rc, and the input range is checked on the netlist that contains it.
#. gmB/gm1 must be at least 1.3 times the ratio below which the as-drawn model shows a second unity crossing at any load, at every corner.
#. The n-well tie of the pair is chosen from the tables at 0.2 V and 0.6 V at ss_cold and ff_hot, and an ngspice operating point of the follower on the written netlist then confirms that every saturated device keeps 50 mV of vds - vdsat and that the output follows the input within 10 mV.

A check that fails stops the command with a message that names the corner and the figure, and nothing is written to the output folder. The sizing run of 2026-12-25 settled in three passes. It was not timed as a whole, and it shared the machine's 8 cores with other jobs. The file times of its work folder give 41 s for the Rc sweep (about 5 s for each value) and 5 min 39 s from the operating points of the third pass to the written files. ``make gmid`` adds about 40 s.

The netlist gives every finger the source and drain area and perimeter that the tables assume (``ad``, ``as``, ``pd`` and ``ps``), so the schematic carries junction capacitances before the layout exists. Netgen's SKY130 set-up drops these properties from the LVS comparison. MB6 is left out of the operating points, because its chain of fingers has no point in the tables, and the model does not read it.

.. list-table:: Parameters of the as-drawn model from the devices
   :header-rows: 1

   * - Parameter
     - From the devices
   * - gm1
     - gm of M2
   * - gx
     - gds8 + gds2
   * - Cx
     - cdb8 + cgd8 + cdb2 + cgd2 + csb6 + cgs6
   * - gm6, gmb6, gds6
     - those of M6 (M5 takes the same in the model)
   * - gm3
     - gm3 + gds3
   * - Cm
     - cgg3 - cgd3 + cdb3 + cgg4 + cdb5 + cgd5
   * - g1
     - gds4
   * - C1
     - cgd4 + cdb4 + cgd6 + cdb6 + cgg9 - cgd9
   * - gm2
     - gm of M9
   * - ROUT
     - 1 / (gds9 + gds10)
   * - COUT
     - CL + cgd9 + cdb9 + cgd10 + cdb10 + cgg1, because the follower ties the gate of M1 to out

Results
-------

The n-well of the pair is tied to vdd. With the well on the common source, the lvt pair needs so little Vsg at ff_hot that it leaves the pair out of saturation at the 0.2 V input, while the well on vdd raises the threshold there.

.. list-table:: Input range by ngspice operating points of the follower (sizing run of 2026-12-25)
   :header-rows: 1

   * - Corner
     - Input
     - Output
     - Least vds - vdsat
   * - ss_cold
     - 0.2 V
     - 0.2002 V
     - 116 mV (M7)
   * - ss_cold
     - 0.6 V
     - 0.6002 V
     - 116 mV (M7)
   * - ff_hot
     - 0.2 V
     - 0.2005 V
     - 105 mV (M10)
   * - ff_hot
     - 0.6 V
     - 0.6005 V
     - 186 mV (M7)

.. list-table:: gmB/gm1 on the netlist's operating points and the ratio below which a second unity crossing appears (sizing run of 2026-12-25)
   :header-rows: 1

   * - Corner
     - gmB/gm1
     - Second crossing below
   * - tt
     - 6.24
     - 1.48
   * - ss_hot
     - 6.04
     - 1.50
   * - ss_cold
     - 6.36
     - 1.52
   * - ff_hot
     - 6.11
     - 1.42
   * - ff_cold
     - 6.34
     - 1.44

The table below puts the loop that the engine predicts next to the loop bench on the schematic. The predictions are those of the sizing run of 2026-12-25, and the bench figures are those of its sign-off run of the same day (items ``ROW/schematic``). ``sizes.toml`` holds the prediction at every corner and load, with the pair's w0 and Q and the zeros.

.. list-table:: Predicted and simulated loop
   :header-rows: 1

   * - Corner
     - CL
     - Gain predicted
     - Gain bench
     - Crossing predicted
     - Crossing bench
     - PM predicted
     - PM bench
   * - tt
     - 1 pF
     - 87.6 dB
     - 87.6 dB
     - 2.099 MHz
     - 2.092 MHz
     - 89.2 deg
     - 89.2 deg
   * - tt
     - 5 pF
     - 87.6 dB
     - 87.6 dB
     - 2.098 MHz
     - 2.099 MHz
     - 80.5 deg
     - 79.9 deg
   * - ss_hot
     - 1 pF
     - 85.1 dB
     - 85.0 dB
     - 1.661 MHz
     - 1.655 MHz
     - 90.1 deg
     - 90.0 deg
   * - ss_hot
     - 5 pF
     - 85.1 dB
     - 85.0 dB
     - 1.662 MHz
     - 1.663 MHz
     - 83.0 deg
     - 82.4 deg
   * - ff_hot
     - 5 pF
     - 84.7 dB
     - 84.6 dB
     - 2.147 MHz
     - 2.144 MHz
     - 76.9 deg
     - 75.8 deg
   * - ff_cold
     - 5 pF
     - 89.0 dB
     - 88.9 dB
     - 2.645 MHz
     - 2.643 MHz
     - 77.4 deg
     - 76.7 deg

Over all 25 corners and loads of those runs, the predicted crossing lies within 0.45 % of the bench's and the predicted phase margin within 1.15 degree. The prediction is that of the third pass, on the netlist's own operating points, at Rc of 209 Ohm. The bench's least margin is 75.8 degrees, at ff_hot with 5 pF. The whole sign-off run met supply_current (7.75 uA to 8.10 uA), dc_gain (84.6 dB or more), gbw (1.65 MHz or more), phase_margin, gain_margin (12.96 dB or more) and phase_margin_mismatch on the schematic, the last at 77.9 degrees or more in 30 mismatch samples at tt with CL of 1, 2.2 and 5 pF. The settling rows were met at 0.84 us or less for the rising step and 1.16 us or less for the falling step.

Rc and the gain margin
----------------------

Rc does not buy gain margin in this amplifier. Cc goes into vx, the low-impedance source of M6, so the compensation current sees Rc + 1/gmB in series with Cc. Rc adds to 1/gmB and raises Q of the pair of v1 and vx instead of damping it, and the loop gain at that pair sets the gain margin (DR-12 of the design review).

The first sizing had a gain margin of only 4.5 dB to 5.2 dB at CL of 1 pF, with the pair near 25 MHz and Q near 2. The loop gain at the pair scales with gm1/gmB. Halving the tail to 0.75 uA with the folding sinks unchanged halves gm1 and raises the current of each common-gate branch by a quarter, and gmB with it. That lifts the margin by about 8 dB. On a copy of the first sizing's netlist with the instances XM11_4 to XM11_6 removed (M11 at 3 of its 6 fingers) and nothing else changed, the loop bench run through ``signoff sim`` on 2026-12-25 gave a least gain margin of 12.18 dB at CL of 1 pF and 5 pF over the five corners (4.49 dB before), with no crossing under 1.60 MHz. In the new sizing the pair sits at 23.0 MHz to 29.7 MHz with Q of 1.30 to 1.54 at CL of 1 pF (predictions of the sizing run of 2026-12-25).

Rc is drawn as res_xhigh_po bodies. The sizing loop runs the loop bench (``benches/loop.sp`` through ``signoff sim``) at every corner with CL of 1 pF and 5 pF for every drawable value. These are each of the kit's widths at the shortest length of 0.5 um, then 2, 3 and 6 of the narrowest bodies in series. A value holds when it meets the binding rows of the loop bench (supply current, gain, crossing and phase margin) at all these points. Among the values that hold, the one with the largest least gain margin is kept, and the lower value wins a tie. Cc is placed before the sweep with the model at the smallest drawable Rc.

The table below is written by the sizing run into ``designs/holdamp/sky130/rc.rst`` from the loop bench's figures (``[[rc_sweep]]`` of ``sizes.toml``), and the rebuilt check holds it to a fresh run.

.. include:: ../designs/holdamp/sky130/rc.rst

The gain margin falls as Rc rises, while the phase margin gains less than 5 degrees over the whole sweep. The smallest drawable value, 209 Ohm, is kept with 12.96 dB, above the design's 12 dB. In the sign-off run, ``gain_margin/schematic`` ranged from 12.96 dB (ss_cold, 1 pF) to 16.5 dB (ss_cold, 5 pF) over the five corners and five loads.

The tail cut costs noise and offset, because the noise and mismatch of the folding sinks and the mirror are referred to the input through gm1, which is now half as large. In the sign-off run of 2026-12-25 the output noise from 1 Hz to 1 MHz rose to 340 uV to 439 uV rms (171 uV to 228 uV with the first sizing), and the offset sigma to 14.9 mV in 30 mismatch samples (7.93 mV before). Both rows were missed before as well, against limits of 100 uV and 2 mV. PSRR stays at 73.8 dB or more. The next design issues address the noise and the offset.

Noise and offset budgets
------------------------

The sizing run ends with the noise and offset budgets of the written netlist by device group (``sizing/budget.py``), and writes them into ``designs/holdamp/sky130/budget.rst``, which is included below. The rebuilt check holds that file to a fresh run.

For the noise, one ngspice .noise of the follower at every corner with CL of 5 pF integrates the output noise of every device from 1 Hz to 1 MHz, and the parts are summed by group. The estimate beside it takes the white and flicker drain noise of one finger alone at its operating point and refers it to the input by hand. Currents of the pair, the sinks and the mirror are divided by gm1, a cascode's current is first divided by 1 + gm Z at its source, and a current at out is referred through gm9 and the first stage's gain. For the offset, each finger's threshold is moved by 1 mV up and down through its ``delvto``, the change of out gives the sensitivity, and the sensitivity times the kit's sigma of that finger gives its part. The estimate beside it multiplies the group's threshold sigma by its gm over gm1. A group whose estimate and simulation differ by more than 30 % carries the reason in the table.

Note that ngspice gives no noise for the body of res_xhigh_po, because the kit writes its value as an expression of its own voltage. The bodies of Rc are therefore counted by hand as 4kTR, filtered by the loop's crossing, and added as their own row (``sizing/bodies.py``, or ``ensign-poles bodies`` on a sign-off report).

.. include:: ../designs/holdamp/sky130/budget.rst

Both stretch rows are then judged on the budgets as objectives of the candidate, which has already passed the headroom check at both ends of the input range. The noise objective is the worst corner of the .noise total with the Rc bodies added in power, and the offset objective is the sum in power of the groups' simulated parts at tt. Each is printed by the run as ``stretch row ...`` with its largest group and that group's share, and written into ``sizes.toml`` as an ``[[objective]]`` entry with its limit and whether it is met. The loop reports the objectives but does not yet search currents or sizes for them. The design changes toward them are the attempts below.

The loop bench
--------------

``benches/loop.sp`` closes the amplifier as a unity-gain follower and measures the loop gain with Middlebrook's double injection in the form of Tian and others: a voltage source in series with the feedback wire and a current source into out, driven one at a time. It prints ``idd_ua`` at the operating point, ``gain_db`` at 1 Hz, ``gbw_mhz`` and ``pm_deg`` at every unity crossing, and ``gm_db``, the least gain margin over every phase crossing of -180 degrees. ``tests/test_loop_bench.py`` holds it to an open-loop .ac of the same amplifier at tt with CL of 2.2 pF, whose operating point is held by a 1e12 H feedback inductor. In the test run of 2026-12-25 on the netlist of the sizing run, the probe gave a crossing of 2.0999 MHz with 86.38 degrees and the open loop 2.0998 MHz with 86.40 degrees, against limits of 3 % and 2 degrees. The gain margin was 14.876 dB by the probe and 14.868 dB by the open loop, at a phase crossing near 18.4 MHz, against a limit of 0.5 dB. An earlier run on a provisional sizing with three crossings agreed within 0.8 % and 0.35 degrees at every crossing.

Faults that phase margin guards
-------------------------------

Two planted bugs in ``tests/faults/`` change the schematic, and signoff's faults check simulates ``phase_margin/schematic`` on a copy of the project with each one. The loop bench of each copy prints its gain margin as well, which the table gives as the third figure.

.. list-table:: Loop bench on the patched schematics (faults check of the sign-off run of 2026-12-25) and the sizing loop's prediction (sizing run of 2026-12-25)
   :header-rows: 1

   * - Corner and CL
     - M6 at a fifth of its width, simulated
     - Same, predicted by the sizing loop
     - Vx shorted to V1, simulated
     - Clean design, simulated
   * - tt, 1 pF
     - 2.129 MHz, 90.8 deg, 11.3 dB
     - 2.111 MHz, 90.9 deg
     - 1.821 MHz, 64.0 deg, 15.5 dB
     - 2.092 MHz, 89.2 deg, 13.3 dB
   * - tt, 5 pF
     - 2.145 MHz, 81.5 deg, 14.6 dB
     - 2.127 MHz, 82.2 deg
     - 1.289 MHz, 41.2 deg, 16.0 dB
     - 2.099 MHz, 79.9 deg, 16.4 dB
   * - ss_hot, 1 pF
     - 1.678 MHz, 91.9 deg, 10.5 dB
     - 1.671 MHz, 92.0 deg
     - 1.354 MHz, 69.5 deg, 15.8 dB
     - 1.655 MHz, 90.0 deg, 13.0 dB
   * - ss_hot, 5 pF
     - 1.694 MHz, 84.4 deg, 14.2 dB
     - 1.684 MHz, 84.8 deg
     - 0.823 MHz, 64.0 deg, 19.5 dB
     - 1.663 MHz, 82.4 deg, 16.4 dB
   * - ff_hot, 5 pF
     - 2.188 MHz, 77.5 deg, 14.4 dB
     - 2.183 MHz, 78.4 deg
     - 0.720 MHz, 77.2 deg, 23.1 dB
     - 2.144 MHz, 75.8 deg, 16.2 dB
   * - ff_cold, 5 pF
     - 2.705 MHz, 77.7 deg, 15.0 dB
     - 2.678 MHz, 78.8 deg
     - 1.586 MHz, 40.1 deg, 16.4 dB
     - 2.643 MHz, 76.7 deg, 16.3 dB

``vx_short_pm`` moves every net vx onto v1, and phase margin catches it (40.1 degrees at ff_cold with 5 pF in the faults check, 8 of 25 points under 55 degrees). At the hot corners the short drops the gain under the 60 dB row (43.6 dB at ss_hot and 38.7 dB at ff_hot) while the margin stays above 55 degrees (64.0 to 77.2 degrees), so there phase margin alone does not catch it.

``cg_fifth_width`` keeps one of M6's five 1 um fingers. Over the five corners and CL of 1 pF to 5 pF the loop bench gives 77.5 to 91.9 degrees and a gain margin of 10.5 dB to 15.0 dB with one unity crossing at every point. Neither the 55 degree row nor the project's 10 dB ``gain_margin`` row catches it, and the fault stays on ``signoff/pending`` as a miss. In follower operating points at vcm = 0.4 V on the clean and the patched netlist (one ngspice .op a corner, 2026-12-25), M6 of the clean design carries 1.69 uA to 1.79 uA at a gm/ID of 16.3 to 22.2, which is weak to moderate inversion, where gm follows the current much more than the width. A fifth of the width raises the current density five times and lowers gmB = gm6 + gmb6 + gds6 by only 26.5 % to 31.0 %, and gmB/gm1 falls from 6.04 to 6.36 to 4.40 to 5.11. That is still far above the 1.42 to 1.52 at which the as-drawn model of the clean design shows a second crossing. Against the clean bench, the fault raises the crossing by 1.3 % to 2.4 % and the phase margin by 1.0 to 2.0 degrees, and it lowers the gain margin by 1.3 dB to 2.5 dB. The clean design is not moved toward either row to catch the fault. The sizing loop's prediction agrees with the patched bench within 1.2 degrees and 1.5 % in crossing.

The figures of M6, gmB and gm1 above come from ngspice operating points of the follower at vcm = 0.4 V at each corner (one .op a corner) on the netlist of the sizing run and on the same netlist with the patch applied, run on 2026-12-25.

What is not done yet
--------------------

The loop does not yet change currents or widths between passes, only Cc, and Rc is chosen once after the loop has settled. The sizing loop itself runs neither the DC sweep of the input from 0.15 V to 0.65 V nor the step bench, which DR-4 also asks for. Both are design runs of the benches guide. The layout patches of both faults come with the layout.
