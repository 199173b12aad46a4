Sizing of the hold amplifier on SKY130
======================================

The hold amplifier is a PMOS folded cascode with a PMOS common-source second stage, compensated by Cc from the output into vx, the source of the common-gate device M6. ``ensign-poles size --kit sky130`` sizes it from the gm/ID tables with the engine's as-drawn model and writes three generated files to ``designs/holdamp/sky130/``:

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``sizes.toml``
     - fingers, length and current of every device, Cc and Rc, the n-well tie of the pair, gmB/gm1 at every corner, the predicted loop at every corner and load, and the input-range check
   * - ``holdamp.spice``
     - the transistor netlist ``.subckt holdamp vdd vss inp inn out ibias``, written from ``sizes.toml`` and the template ``holdamp.spice.j2``
   * - ``bias.spice``
     - ``.param ibias``, which the benches read through the ``[spice]`` include of the sign-off configuration

Your design choices are in ``designs/holdamp/sky130/design.toml``, which is the only hand-written input. ``make holdamp`` builds the tables and sizes the amplifier into ``build/holdamp/sky130/``, and ``make schematics`` copies the result into ``designs/``. CI runs ``make all``, which includes ``make holdamp``, and signoff's rebuilt check holds the committed files to the rebuilt ones.

The circuit
-----------

Every device is drawn as whole fingers at the kit's finger width (1 um for nfet_01v8, 2 um for pfet_01v8 and 2.5 um for pfet_01v8_lvt), each finger an instance of its own. The fingers of M1 and M2 carry the names of the ``input_pair`` cell's devices (``XM1_1`` and so on). MB6 is a chain of fingers in series, which acts as one long device.

.. list-table:: Devices as sized by the run of 2026-12-25 (``make holdamp``)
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
     - 4 each
     - 1
     - 0.75 each
     - 17.1
   * - M11
     - tail source
     - pfet_01v8
     - 6
     - 2
     - 1.5
     - 15.2
   * - M3, M4
     - mirror load, M3 diode-connected
     - pfet_01v8
     - 2 each
     - 2
     - 1.5 each
     - 11.5
   * - M5, M6
     - common-gate devices, the source of M6 is vx
     - nfet_01v8
     - 4 each
     - 1
     - 1.5 each
     - 18.5
   * - M7, M8
     - folding sinks
     - nfet_01v8
     - 9 each
     - 2
     - 2.25 each
     - 19.0
   * - M9
     - second stage
     - pfet_01v8
     - 6
     - 1
     - 3
     - 15.3
   * - M10
     - output sink
     - nfet_01v8
     - 12
     - 2
     - 3
     - 19.0
   * - MB1
     - reference diode, fed from the port ibias
     - nfet_01v8
     - 1
     - 2
     - 0.25
     - 19.0
   * - MB2, MB3, MB4
     - NMOS sink of the PMOS diode MB3, which biases the tail, and MB4, which feeds the cascode bias
     - nfet_01v8, pfet_01v8
     - 1 each
     - 2
     - 0.25 each
     - 15.2 to 18.9
   * - MB5, MB6
     - cascode bias: MB5 is a diode of one finger of M6's size at the reference current, and MB6 (five fingers in series) works in triode and sets the replica of vx
     - nfet_01v8
     - 1 and 5
     - 1 and 8
     - 0.25
     - 19.6 and 19.7

Cc is two cap_mim_m3_1 units of 11.575 by 11.575 um, 0.55 pF at the typical corner, 0.62 pF at cap high and 0.48 pF at cap low. Rc is left out. The reference current is 0.25 uA, and the whole block draws 7.76 uA to 8.10 uA from vdd with it (``supply_current/schematic`` of the sign-off run of 2026-12-25).

The bias network is drawn from kit devices only. The reference current enters MB1, whose gate voltage sets M7, M8, M10 and MB2 by whole-finger ratios. MB2 pulls the reference current out of the PMOS diode MB3, which sets M11 and MB4. MB4 feeds MB5 and MB6, whose gates are tied together. MB6 is in triode, so the cascode gate vcn sits one Vgs of M6 above the drain voltage of MB6, and vx follows that voltage over the corners. In follower operating points at vcm = 0.4 V on 2026-12-25, vx sat at 0.225 V at tt, 0.29 V at ss_hot, 0.18 V at ss_cold, 0.28 V at ff_hot and 0.18 V at ff_cold.

Note that MB5 is not at M6's finger current. The replica rule gives MB5 the whole fingers of M6's size nearest to the ratio of its current to M6's, which is one finger at 0.25 uA, while each of M6's four fingers carries 0.375 uA by the budget. In follower operating points at vcm = 0.4 V (the sized netlist of this guide, one ngspice .op a corner), each M6 finger carried 0.33 to 0.35 uA and MB5 0.25 to 0.26 uA, so MB5's Vgs was 12 to 14 mV below M6's and vcr sat 12 to 15 mV above vx at every corner. The cascode gate therefore sets vx slightly below the drain voltage of MB6, which the headroom check sees, because it reads vx from the same operating points.

How the loop sizes
------------------

#. The currents come from the budget: a tail of 1.5 uA, 1.5 uA in each common-gate branch, 3 uA in the second stage and 0.25 uA in each of the three bias branches. A tail of 1.5 uA rather than 2 uA raises gmB/gm1, which DR-3 asks for, and leaves the total at 8.25 uA.
#. Each device has a length, an estimate of its Vds and Vsb, and one rule: a gm/ID at tt, from which ``Table.fingers_for`` takes the whole fingers, a mirror of a reference, whose finger current it copies in a whole ratio, a replica, or a series chain.
#. In the first pass, the operating point of every device at every corner comes from the tables at its finger current, Vds and Vsb (``sizing/operating.py``). Its values map onto the as-drawn model as the table below gives.
#. Cc is stepped from 0.5 pF upward in 0.05 pF steps, each with Rc left out and at its smallest drawable value. The first choice at which every corner and load shows exactly one unity crossing, a gain of 60 dB, a crossing of at least 1.2 times 1 MHz and a phase margin of at least 65 degrees is kept. Cc takes its cap-high value at ss and its cap-low value at ff.
#. Every later pass writes the netlist, runs an ngspice operating point of the follower at vcm = 0.4 V at every corner (one session a corner, ``sizing/annotate.py``), reads gm, gmb, gds and the BSIM4 capacitances of the first finger of every device, converts them as the gm/ID tables do and multiplies them by the fingers. Cc is placed again on these points. The loop stops when no predicted crossing moves by 1 % or more and no phase margin by 0.5 degree or more from the pass before, and it gives up after six passes with a message and writes nothing. The operating point does not depend on Cc, so the loop settles in the pass after the first one that runs on the netlist.
#. gmB/gm1 must be at least 1.3 times the ratio below which the as-drawn model shows a second unity crossing at any load, at every corner.
#. The n-well tie of the pair is chosen from the tables at 0.2 V and 0.6 V at ss_cold and ff_hot, and an ngspice operating point of the follower on the written netlist then confirms that every saturated device keeps 50 mV of vds - vdsat and that the output follows the input within 10 mV.

A check that fails stops the command with a message that names the corner and the figure, and nothing is written to the output folder. The run of ``ensign-poles size`` took 73 s on 8 cores on 2026-12-25 (three passes), of which the second-crossing search takes most. ``make gmid`` adds about 40 s.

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

.. list-table:: Input range by ngspice operating points of the follower (``make holdamp``, 2026-12-25)
   :header-rows: 1

   * - Corner
     - Input
     - Output
     - Least vds - vdsat
   * - ss_cold
     - 0.2 V
     - 0.2001 V
     - 117 mV (M7)
   * - ss_cold
     - 0.6 V
     - 0.6001 V
     - 116 mV (M7)
   * - ff_hot
     - 0.2 V
     - 0.2002 V
     - 105 mV (M10)
   * - ff_hot
     - 0.6 V
     - 0.6002 V
     - 187 mV (M7)

.. list-table:: gmB/gm1 on the netlist's operating points and the ratio below which a second unity crossing appears (``make holdamp``, 2026-12-25)
   :header-rows: 1

   * - Corner
     - gmB/gm1
     - Second crossing below
   * - tt
     - 2.45
     - 1.40
   * - ss_hot
     - 2.37
     - 1.42
   * - ss_cold
     - 2.49
     - 1.44
   * - ff_hot
     - 2.40
     - 1.38
   * - ff_cold
     - 2.48
     - 1.40

The table below puts the loop that the engine predicts next to the loop bench on the schematic. The predictions are those of ``sizes.toml`` from ``make holdamp``, and the bench figures are those of ``signoff run signoff/holdamp_sky130.toml`` (items ``ROW/schematic``), both run on 2026-12-25. ``sizes.toml`` holds the prediction at every corner and load, with the pair's w0 and Q and the zeros.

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
     - 95.0 dB
     - 95.0 dB
     - 4.02 MHz
     - 3.98 MHz
     - 92.0 deg
     - 92.4 deg
   * - tt
     - 5 pF
     - 95.0 dB
     - 95.0 dB
     - 4.22 MHz
     - 4.21 MHz
     - 74.3 deg
     - 73.8 deg
   * - ss_hot
     - 1 pF
     - 92.6 dB
     - 92.6 dB
     - 3.17 MHz
     - 3.14 MHz
     - 93.7 deg
     - 94.0 deg
   * - ss_hot
     - 5 pF
     - 92.6 dB
     - 92.6 dB
     - 3.34 MHz
     - 3.33 MHz
     - 79.5 deg
     - 79.1 deg
   * - ff_hot
     - 5 pF
     - 92.2 dB
     - 92.1 dB
     - 4.32 MHz
     - 4.29 MHz
     - 66.7 deg
     - 65.8 deg
   * - ff_cold
     - 5 pF
     - 96.2 dB
     - 96.2 dB
     - 5.30 MHz
     - 5.29 MHz
     - 67.7 deg
     - 67.2 deg

Over all 25 corners and loads of that run, the predicted crossing lies within 1.3 % of the bench's and the predicted phase margin within 0.95 degree. The prediction is that of the third pass, on the netlist's own operating points. The bench's least margin is 65.8 degrees, at ff_hot with 5 pF. The whole sign-off run met supply_current (7.76 uA to 8.10 uA), dc_gain (92.1 dB or more), gbw (3.14 MHz or more), phase_margin and phase_margin_mismatch on the schematic, the last at 64.3 degrees or more in 30 mismatch samples at tt with CL of 1, 2.2 and 5 pF.

The loop bench
--------------

``benches/loop.sp`` closes the amplifier as a unity-gain follower and measures the loop gain with Middlebrook's double injection in the form of Tian and others: a voltage source in series with the feedback wire and a current source into out, driven one at a time. It prints ``idd_ua`` at the operating point, ``gain_db`` at 1 Hz and ``gbw_mhz`` and ``pm_deg`` at every unity crossing. ``tests/test_loop_bench.py`` holds it to an open-loop .ac of the same amplifier at tt with CL of 2.2 pF, whose operating point is held by a 1e12 H feedback inductor. In the test run of 2026-12-25 on the sized netlist, the probe gave a crossing of 4.0807 MHz with 87.52 degrees and the open loop 4.0794 MHz with 87.59 degrees, against limits of 3 % and 2 degrees. An earlier run on a provisional sizing with three crossings agreed within 0.8 % and 0.35 degrees at every crossing.

Faults that phase margin guards
-------------------------------

Two planted bugs in ``tests/faults/`` change the schematic, and signoff's faults check simulates ``phase_margin/schematic`` on a copy of the project with each one.

.. list-table:: Loop bench on the patched schematic (``signoff sim ... loop --schematic --samples 0`` on copies of the project, 2026-12-25)
   :header-rows: 1

   * - Corner and CL
     - M6 at a fifth of its width, simulated
     - Same, predicted by the sizing loop
     - Vx shorted to V1, simulated
     - Clean design, simulated
   * - tt, 1 pF
     - 4.25 MHz, 95.7 deg
     - 4.16 MHz, 95.8 deg
     - 3.20 MHz, 45.4 deg
     - 3.98 MHz, 92.4 deg
   * - tt, 5 pF
     - 4.82 MHz, 72.6 deg
     - 4.67 MHz, 74.8 deg
     - 1.93 MHz, 27.2 deg
     - 4.21 MHz, 73.8 deg
   * - ss_hot, 5 pF
     - 3.84 MHz, 80.2 deg
     - 3.73 MHz, 81.2 deg
     - 1.09 MHz, 64.1 deg
     - 3.33 MHz, 79.1 deg
   * - ff_hot, 5 pF
     - 4.92 MHz, 62.6 deg
     - 4.84 MHz, 64.4 deg
     - 0.833 MHz, 79.8 deg
     - 4.29 MHz, 65.8 deg
   * - ff_cold, 5 pF
     - 5.89 MHz, 64.3 deg
     - 5.72 MHz, 67.5 deg
     - 2.40 MHz, 25.6 deg
     - 5.29 MHz, 67.2 deg

``vx_short_pm`` moves every net vx onto v1, and phase margin catches it (25.6 degrees at ff_cold with 5 pF in the faults check). At the hot corners the short puts M2 into deep triode and the gain falls under the 60 dB row as well, so there the margin alone does not catch it.

``cg_fifth_width`` replaces the four 1 um fingers of M6 by one finger of 0.8 um. Over the five corners and CL of 1 pF to 5 pF the loop bench gives 62.6 to 98.2 degrees with one unity crossing at every point, so the 55 degree row does not catch it, and the fault stays on ``signoff/pending`` as a miss. M6 carries 1.5 uA at a gm/ID of 16 to 22 in the clean design, which is weak to moderate inversion, where gm follows the current much more than the width. A fifth of the width raises the current density five times and lowers gmB = gm6 + gmb6 + gds6 by only 27 % to 31 %, so gmB/gm1 falls from 2.37 to 2.49 to 1.68 to 1.89, still above the 1.38 to 1.44 at which the as-drawn model of the clean design shows a second crossing (``sizes.toml``). The lower gmB lowers the left-half-plane zero near gmB/Cc, which adds phase lead and raises the crossing by 6 % to 15 %, and it lowers w0 of the pair and raises its Q. At 1 pF the zero wins and the margin rises by 2 to 4 degrees. At 5 pF the pair comes near the crossing and the margin moves by -3 to +1 degree. To fail the row, the clean gmB/gm1 would have to sit close to the second-crossing ratio, which the design's margin of 1.3 times that ratio forbids, so the clean design is not moved toward the cliff to catch the fault. The sizing loop's prediction agrees with the patched bench within 3.3 degrees.

What is not done yet
--------------------

The loop does not yet change currents or widths between passes, only Cc and Rc. The DC sweep of the input from 0.15 V to 0.65 V and the step bench at ss_cold and ff_hot, which DR-4 also asks for, are not run yet. The layout patches of both faults come with the layout.
