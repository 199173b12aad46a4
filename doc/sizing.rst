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

Cc is two cap_mim_m3_1 units of 16.05 by 16.05 um, 1.05 pF at the typical corner, 1.184 pF at cap high and 0.923 pF at cap low. Rc is one res_xhigh_po body of 5.73 by 0.5 um, the kit's widest body at its shortest length, with a typical value of 209 Ohm by the kit model's equations (``layout/rpoly.py``). It lies between out and Cc, and Cc's top plate is on vx. The reference current is 0.25 uA, and the whole block draws 9.44 uA to 9.64 uA from vdd with it (``supply_current/schematic`` of the sign-off run of 2026-12-25, ``signoff run signoff/holdamp_sky130.toml``). The block's current follows the reference almost in proportion, so the supply row is met with the reference at 0.25 uA, and a reference 10 % high fails it.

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

A check that fails stops the command with a message that names the corner and the figure, and nothing is written to the output folder. The sizing run of 2026-12-25 (``ensign-poles size --kit sky130 --out build/holdamp/sky130 --jobs 4`` under ``taskset -c 0-3``, with the machine's other four cores busy with tests and sign-off runs) settled in three passes and took 15 min 6 s from its start to the written files. By the file times of its work folder, the Rc sweep took about 3 min (about 22 s a value), the input-range check about 20 s and the budgets 2 min 8 s. Its files are the same, byte for byte, as those of the sizing run of the same design earlier that day on two cores, which took 7 min 30 s.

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

.. list-table:: Input range by ngspice operating points of the follower at every corner (sizing run of 2026-12-25, ``[[headroom]]`` of ``sizes.toml``)
   :header-rows: 1

   * - Corner
     - Input
     - Output
     - Least vds - vdsat
   * - tt
     - 0.2 V
     - 0.2002 V
     - 101 mV (M10)
   * - tt
     - 0.6 V
     - 0.6002 V
     - 117 mV (M7)
   * - ss_hot
     - 0.2 V
     - 0.2003 V
     - 71 mV (M10)
   * - ss_hot
     - 0.6 V
     - 0.6003 V
     - 151 mV (M7)
   * - ss_cold
     - 0.2 V
     - 0.2002 V
     - 93 mV (M7)
   * - ss_cold
     - 0.6 V
     - 0.6002 V
     - 93 mV (M7)
   * - ff_hot
     - 0.2 V
     - 0.2003 V
     - 76 mV (M10)
   * - ff_hot
     - 0.6 V
     - 0.6003 V
     - 147 mV (M7)
   * - ff_cold
     - 0.2 V
     - 0.2002 V
     - 91 mV (M7)
   * - ff_cold
     - 0.6 V
     - 0.6002 V
     - 91 mV (M7)

The least margin is 71 mV, at ss_hot with the input at 0.2 V, where M10 sets it. The loop refuses a candidate under 50 mV.

.. list-table:: gmB/gm1 on the netlist's operating points and the ratio below which a second unity crossing appears (sizing run of 2026-12-25)
   :header-rows: 1

   * - Corner
     - gmB/gm1
     - Second crossing below
   * - tt
     - 5.55
     - none down to 0.5
   * - ss_hot
     - 5.30
     - none down to 0.5
   * - ss_cold
     - 5.80
     - none down to 0.5
   * - ff_hot
     - 5.39
     - none down to 0.5
   * - ff_cold
     - 5.85
     - none down to 0.5

The walk of ``second_crossing_ratio`` lowers gmB/gm1 in steps of 0.1 from the sized ratio down to 0.5, and the as-drawn model of this design shows no second unity crossing at any load on the way, so ``sizes.toml`` writes 0 for the ratio, and the check of 1.3 times that ratio has nothing to hold (``check_ratios`` skips a corner without a ratio). The sizing before the redesign showed a second crossing below 1.42 to 1.52. The gain margin, which the loop bench measures, is the bound that binds here.

The table below puts the loop that the engine predicts next to the loop bench on the schematic. The predictions are those of the sizing run of 2026-12-25, and the bench figures are those of the sign-off run of the same day on its netlist (``signoff run signoff/holdamp_sky130.toml``, items ``ROW/schematic``). ``sizes.toml`` holds the prediction at every corner and load, with the pair's w0 and Q and the zeros.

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
     - 105.0 dB
     - 104.7 dB
     - 1.81 MHz
     - 1.838 MHz
     - 78.4 deg
     - 76.9 deg
   * - tt
     - 5 pF
     - 105.0 dB
     - 104.7 dB
     - 1.81 MHz
     - 1.860 MHz
     - 73.3 deg
     - 70.4 deg
   * - ss_hot
     - 1 pF
     - 103.0 dB
     - 103.2 dB
     - 1.46 MHz
     - 1.474 MHz
     - 79.8 deg
     - 77.9 deg
   * - ss_hot
     - 5 pF
     - 103.0 dB
     - 103.2 dB
     - 1.46 MHz
     - 1.492 MHz
     - 75.3 deg
     - 72.2 deg
   * - ff_hot
     - 5 pF
     - 103.0 dB
     - 102.8 dB
     - 1.82 MHz
     - 1.874 MHz
     - 70.2 deg
     - 65.3 deg
   * - ff_cold
     - 5 pF
     - 104.0 dB
     - 104.4 dB
     - 2.21 MHz
     - 2.272 MHz
     - 71.1 deg
     - 68.3 deg

Over all 25 corners and loads of those runs, the predicted crossing lies 0.97 % to 2.86 % under the bench's and the predicted phase margin 0.54 to 4.89 degrees above it, most at ff_hot with 5 pF. ``sizes.toml`` writes the predictions to three significant figures. On the sizing before the redesign the same comparison gave 0.45 % and 1.15 degrees. The model reads this sizing less well, and in the optimistic sense for the phase margin; why was not looked into. The loop's 15 degrees of allowance still kept the bench's least margin, 65.31 degrees at ff_hot with 5 pF at a 0.4 V input, 10 degrees above the row. The prediction is that of the third pass, on the netlist's own operating points, at Rc of 209 Ohm. The whole sign-off run met supply_current (9.44 uA to 9.64 uA), dc_gain (102.8 dB or more), gbw (1.474 MHz or more), phase_margin, gain_margin (13.82 dB or more), input_range (91.03 dB or more) and phase_margin_mismatch on the schematic, the last at 69.72 degrees or more in 30 mismatch samples at tt with CL of 1, 2.2 and 5 pF. The settling rows were met at 0.703 us or less for the rising step and 2.392 us or less for the falling step.

Rc and the gain margin
----------------------

Rc does not buy gain margin in this amplifier. Cc goes into vx, the low-impedance source of M6, so the compensation current sees Rc + 1/gmB in series with Cc. Rc adds to 1/gmB and raises Q of the pair of v1 and vx instead of damping it, and the loop gain at that pair sets the gain margin (DR-12 of the design review).

The first sizing had a gain margin of only 4.5 dB to 5.2 dB at CL of 1 pF, with the pair near 25 MHz and Q near 2. The loop gain at the pair scales with gm1/gmB. Halving the tail to 0.75 uA with the folding sinks unchanged halves gm1 and raises the current of each common-gate branch by a quarter, and gmB with it. That lifts the margin by about 8 dB. On a copy of the first sizing's netlist with the instances XM11_4 to XM11_6 removed (M11 at 3 of its 6 fingers) and nothing else changed, the loop bench run through ``signoff sim`` on 2026-12-25 gave a least gain margin of 12.18 dB at CL of 1 pF and 5 pF over the five corners (4.49 dB before), with no crossing under 1.60 MHz. The sizing that followed put the pair at 23.0 MHz to 29.7 MHz with Q of 1.30 to 1.54 at CL of 1 pF. In the committed sizing, after the noise and offset redesign below, the as-drawn model shows no complex pair at any corner and load (``sizes.toml`` writes w0 and Q as 0, sizing run of 2026-12-25), and the loop bench's phase crossing at tt with 2.2 pF lies near 14.5 MHz (the loop bench test below).

Rc is drawn as res_xhigh_po bodies. The sizing loop runs the loop bench (``benches/loop.sp`` through ``signoff sim``) at every corner with CL of 1 pF and 5 pF and the input at ``vcm`` of ``design.toml`` (0.4 V) for every drawable value. These are each of the kit's widths at the shortest length of 0.5 um, then 2, 3 and 6 of the narrowest bodies in series. A value holds when it meets the binding rows of the loop bench (supply current, gain, crossing and phase margin) at all these points. Among the values that hold, the one with the largest least gain margin is kept, and the lower value wins a tie. Cc is placed before the sweep with the model at the smallest drawable Rc.

The table below is written by the sizing run into ``designs/holdamp/sky130/rc.rst`` from the loop bench's figures (``[[rc_sweep]]`` of ``sizes.toml``), and the rebuilt check holds it to a fresh run.

.. include:: ../designs/holdamp/sky130/rc.rst

The gain margin falls as Rc rises, from 13.82 dB at 209 Ohm to 2.97 dB at 20.9 kOhm, while the least phase margin gains 9 degrees over the whole sweep (65.3 to 74.3 degrees). The smallest drawable value, 209 Ohm, is kept with 13.82 dB, above the design's 12 dB. In the sign-off run of 2026-12-25, ``gain_margin/schematic`` ranged from 13.82 dB (ff_hot, 5 pF) to 17.46 dB (ss_cold, 1 pF) over the five corners and five loads.

The tail cut cost noise and offset, because the noise and mismatch of the folding sinks and the mirror are referred to the input through gm1, which it halved. In the sign-off run of 2026-12-25 on that sizing the output noise from 1 Hz to 1 MHz rose to 340 uV to 439 uV rms (171 uV to 228 uV with the first sizing), and the offset sigma to 14.9 mV in 30 mismatch samples (7.93 mV before). The redesign below raises the tail again and keeps gmB/gm1 with branches of 2.5 times the tail.

Noise and offset budgets
------------------------

The sizing run ends with the noise and offset budgets of the written netlist by device group (``sizing/budget.py``), and writes them into ``designs/holdamp/sky130/budget.rst``, which is included below. The rebuilt check holds that file to a fresh run.

For the noise, one ngspice .noise of the follower at every corner with CL of 5 pF integrates the output noise of every device from 1 Hz to 1 MHz, and the parts are summed by group. The estimate beside it takes the white and flicker drain noise of one finger alone at its operating point and refers it to the input by hand. Currents of the pair, the sinks and the mirror are divided by gm1, a cascode's current is first divided by 1 + gm Z at its source, and a current at out is referred through gm9 and the first stage's gain. For the offset, a finger's threshold is moved by 1 mV up and down through its ``delvto``, the change of out gives the sensitivity, and the sensitivity times the kit's sigma of that finger gives its part. Fingers with the same model, nodes, sizes and starting ``delvto`` lie in parallel and are alike, so the run steps only the first and the last finger of each such class, and every finger of the class takes the first's sensitivity. The reader refuses a run in which the first and the last differ by more than 1e-4 of the largest sensitivity; on the committed netlist they agreed within 1.1e-6. That cuts the run from 425 operating points to 69 (165 s to 17.6 s on one core, 2026-12-25). The estimate beside it multiplies the group's threshold sigma by its gm over gm1. A group whose estimate and simulation differ by more than 30 % carries the reason in the table.

Note that ngspice gives no noise for the body of res_xhigh_po, because the kit writes its value as an expression of its own voltage. The bodies of Rc are therefore counted by hand as 4kTR, filtered by the loop's crossing, and added as their own row (``sizing/bodies.py``, or ``ensign-poles bodies`` on a sign-off report).

.. include:: ../designs/holdamp/sky130/budget.rst

Both stretch rows are then judged on the budgets as objectives of the candidate, which has already passed the headroom check at both ends of the input range. The noise objective is the worst corner of the .noise total with the Rc bodies added in power, and the offset objective is the sum in power of the groups' simulated parts at tt. Each is printed by the run as ``stretch row ...`` with its largest group and that group's share, and written into ``sizes.toml`` as an ``[[objective]]`` entry with its limit and whether it is met. The loop reports the objectives but does not yet search currents or sizes for them. The design changes toward them are the attempts below.

The noise and offset redesign
-----------------------------

Before this redesign the amplifier ran a tail of 0.75 uA, 1.875 uA in each common-gate branch and 3.0 uA in the second stage, with a pair of two fingers of 2.5/1 a side and the sinks, the mirror and the bias devices at L = 2 um. It met every binding row, but its sign-off run of 2026-12-25 gave 340 uV to 439 uV rms of noise from 1 Hz to 1 MHz and an offset sigma of 14.9 mV in 30 samples, against at most 100 uV and 2 mV. Its least gain margin was 12.96 dB, and ``ensign-poles area`` gives 1284 um2 as the sum of its cells' boxes.

Two ties bound every attempt. The gain margin follows gmB/gm1 (`Rc and the gain margin`_), and the loop refuses a least margin under 12 dB, so a larger gm1 must come with a larger current in the common-gate branches. The supply row allows 10 uA, and the block draws the tail, both branches, the second stage and two bias branches of 0.25 uA from vdd. Sizing runs of 2026-12-25 that kept the branch current low refused these currents (their run folders were lost when the machine was shut down, so these figures stand without a folder):

.. list-table:: Currents that the sizing loop refused
   :header-rows: 1

   * - Tail, branch, second stage
     - Why it was refused
   * - 1.5, 2.0, 3.0 uA
     - least gain margin 7.03 dB at Cc of 0.60 pF and 5.31 dB at 1.20 pF, under the loop's 12 dB
   * - 2.0, 2.25, 1.5 uA
     - least gain margin 7.78 dB at Cc of 0.95 pF and 7.60 dB at 1.65 pF; at Cc of 2 pF and above the crossing falls to 1.09 MHz at ss_hot, under the loop's 1.2 MHz
   * - 2.2, 2.2, 1.5 uA
     - "M7 would need 26.400 fingers to mirror MB1": the sink current is not a whole multiple of MB1's finger current

Attempt 1
~~~~~~~~~

Change: the currents alone. The tail rose to 1.25 uA and each branch to 3.125 uA, 2.5 times the tail, so that gmB/gm1 stays near 6. The second stage fell to 1.5 uA to keep the supply under 10 uA. Every device kept its length and its gm/ID. The design file is ``designs/holdamp/sky130/attempts/attempt1.toml``.

Figures, from the sizing run on that file and the sign-off run ``signoff run signoff/holdamp_sky130.toml --only spec`` on a copy of the project with its outputs, both of 2026-12-25 (577 s on two cores): supply current 9.52 uA or less, gain 84.75 dB or more, crossing 2.315 MHz or more, phase margin 67.17 degrees or more (ff_hot, 5 pF), settling 0.563 us rising and 1.964 us falling or less, phase margin in mismatch 69.78 degrees or more, gain margin 14.29 dB or more (ss_cold, 1 pF) and input range 78.50 dB or more. PSRR was 74.84 dB or more. The noise was 260.9 uV to 338.3 uV (ss_hot, 5 pF) and the offset sigma 11.86 mV. The sizing run's objectives gave 337.8 uV and 10.38 mV, with the folding sinks the largest group of both (75.1 % of the noise and 42 % of the offset). ``ensign-poles area`` gives 1427 um2.

Why it stopped: the noise fell by about a quarter and the offset by a fifth, because gm1 rose by 5/3 and the sinks' current by the same ratio, so gm7/gm1 stayed near 6. With the currents tied by the gain margin and the supply, the rest must come from the devices.

Attempt 2
~~~~~~~~~

Change: the devices, on the currents of Attempt 1. The sinks, the mirror, the tail source and the bias devices went from L = 2 um to 8 um, the pair to 45 fingers of 2.5/2 a side at a gm/ID of 20, the mirror to a gm/ID of 8 and MB1 to 14, which sets the sinks at 16.3. The n-well of the pair stays on vdd. Three intermediate steps on the way to this sizing gave, in sign-off runs of 2026-12-25 with ``--only spec``: 276.6 uV and 5.27 mV (1st), 251.9 uV and 2.16 mV (2nd) and 239.6 uV and 2.11 mV (3rd), with the sum of the cells' boxes growing from 3649 to 4869 um2 by the estimate of that day. Their design files and run folders were lost when the machine was shut down, so their changes are not restated here. The fourth step is the committed design (``designs/holdamp/sky130/design.toml``). It was kept over the third for its lower noise (229.2 uV against 239.6 uV), with an offset sigma within the spread of 30 samples of the third's.

Figures of the committed design, from the sign-off run of 2026-12-25 (``signoff run signoff/holdamp_sky130.toml``): supply current 9.64 uA or less, gain 102.84 dB or more (ff_hot, 5 pF), crossing 1.474 MHz or more (ss_hot, 1 pF), phase margin 65.31 degrees or more (ff_hot, 5 pF), settling 0.703 us rising and 2.392 us falling or less (both at ss_hot, the fall with 5 pF), phase margin in mismatch 69.72 degrees or more, gain margin 13.82 dB or more (ff_hot, 5 pF) and input range 91.03 dB or more (ss_hot, 5 pF, 0.2 V). PSRR was 74.80 dB or more. Its spec check took 679 s on six cores. The noise was 160.7 uV to 229.2 uV (ss_hot, 5 pF) and the offset sigma 2.41 mV. The sizing run's objectives give 229.4 uV and 2.569 mV, with the folding sinks the largest group of both (67 % of the noise and 47.8 % of the offset). ``ensign-poles area`` gave 5366 um2 while the MOS generator drew an odd finger count as the next even one, and gives 5136 um2 now that it draws every count as it is (``ensign-poles area --kit sky130``, run on 2026-12-25), with M7 and M8 at 782 um2 each the largest parts.

A step that lowered MB1 to a gm/ID of 12, and the sinks and M10 with it, was refused by the loop: "M10 has 34.4 mV of saturation margin at ff_hot, input 0.2 V, by tables, under 50 mV".

Why it stopped: the folding sinks give about two thirds of the noise power at ss_hot, nearly all of it white (a gamma of 1.90 and a flicker share of 9.8 % in each finger, ``budget.rst`` below). Their part of the input noise power goes as gamma gm7 / gm1^2. Holding the noise to 100 uV needs the sinks' part near 90 uV at ss_hot instead of 188 uV, which is gm7 / gm1^2 cut by a factor of about 4. gm1 cannot rise without the branch current (the gain margin) and the branch current cannot rise without the supply. gm7 cannot fall by much: the sinks work between ground and vx, which must stay low enough to keep the pair saturated with 0.2 V at the input (DR-13), so their gm/ID cannot go much under 16 without leaving less than 50 mV of saturation margin. M10, which shares MB1's gate, was the first to fall under it, and it already sets the least margin of the committed design, 71 mV at ss_hot. Even at a gm/ID of 12, which the loop refused, gm7 would fall by a quarter, not by a factor of four. The white noise of the sinks alone, 2 x 4kT x 1.90 x 60 uS / (12.6 uS)^2, is about 154 nV/rtHz at tt, or about 154 uV over a band of 1 MHz. The noise row is therefore out of reach with this current split. The offset is not bounded in the same way: the sinks' part goes as their threshold sigma, which falls with their area, times gm7/gm1, and the third step of this attempt reached 2.11 mV.

Attempt 3
~~~~~~~~~

Change: degeneration, on the sizing before this redesign. res_xhigh_po units went under the sources of the sinks (11 units a finger of M7 and M8), the mirror (4 a finger of M3 and M4) and the bias devices MB1, MB2 and MB6 (11), and M10 got a reference of its own (MB7 and MB8, 0.25 uA more). That is 255 resistor units. A study script of 2026-12-25 wrote the netlist; it and its run folder were lost when the machine was shut down.

Figures, from its sign-off run of 2026-12-25 with ``--only spec`` (1968 s on three cores): every binding row held (supply current 8.46 uA or less, phase margin 76.2 degrees, gain margin 13.42 dB, input range 82.5 dB, PSRR 67.6 dB, falling settling 1.118 us and phase margin in mismatch 78.7 degrees or more). The noise was 208.9 uV by signoff at ff_hot and 162.5 uV at tt with 5 pF, and with the resistor bodies counted by hand (4kTR, which .noise leaves out) 198.9 uV at tt and 252.6 uV at ff_hot with 5 pF. The offset sigma was 8.83 mV. The largest node voltage over 150 samples was 1.800 V, with no .nodeset, so no sample settled on a false point (DR-18). The least saturation margin was 99.6 mV at the nominal point and 59.3 mV in the samples (M5 at ss_cold). The estimate of that day gave 4502 um2.

Why it stopped: the bodies' own noise takes back much of what the degeneration gains, and on the devices of Attempt 2 the same 100 mV across each degeneration needs 22 units a finger, 1531 units in all and about 22400 um2 of cells, over the 15000 um2 of the area row. That run was not made, and the generators cannot yet draw a degenerated device, so the degeneration is not adopted. The committed design has no res_xhigh_po in a DC path, so the node_voltage row of DR-18 is not built.

Where it stands
~~~~~~~~~~~~~~~

The best noise reached is that of the committed design, 229.2 uV at ss_hot with 5 pF (160.7 uV at its best corner), and the best offset sigma 2.11 mV, by the third step of Attempt 2; the committed design gives 2.41 mV. Both misses stay on ``signoff/pending`` with these figures. A sigma from 30 samples has a relative standard error of about 13 %, so the two offset figures do not differ by more than their spread. The loop reports both objectives but does not search for them.

The loop bench
--------------

``benches/loop.sp`` closes the amplifier as a unity-gain follower and measures the loop gain with Middlebrook's double injection in the form of Tian and others: a voltage source in series with the feedback wire and a current source into out, driven one at a time. It prints ``idd_ua`` at the operating point, ``gain_db`` at 1 Hz, ``gbw_mhz`` and ``pm_deg`` at every unity crossing, and ``gm_db``, the least gain margin over every phase crossing of -180 degrees. ``tests/test_loop_bench.py`` holds it to an open-loop .ac of the same amplifier at tt with CL of 2.2 pF, whose operating point is held by a 1e12 H feedback inductor. In the test run of 2026-12-25 on the committed netlist (``pytest -s tests/test_loop_bench.py`` on two cores), the probe gave a crossing of 1.8464 MHz with 75.01 degrees and the open loop 1.8441 MHz with 75.55 degrees, against limits of 3 % and 2 degrees. The gain margin was 16.211 dB by the probe and 16.432 dB by the open loop, at a phase crossing near 14.45 MHz, against a limit of 0.5 dB. On the sizing before the redesign the same test gave 14.876 dB and 14.868 dB. An earlier run on a provisional sizing with three crossings agreed within 0.8 % and 0.35 degrees at every crossing.

The bench sweeps 200 points a decade from 1 Hz to 1 GHz in each of its two .ac runs and solves them with ngspice's sparse solver KLU (``.options klu``). At tt with 5 pF one run took 8.8 s on one core with KLU and 11.3 s without, with every printed figure the same to its last digit (2026-12-25). A density of 100 points a decade would have saved more, but the bench then read the third crossing of the resonant stand-in of ``tests/test_loop_bench.py`` 0.46 degree off, past the test's 0.2 degree, so the density stays at 200; 50 points a decade took 3.9 s.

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
     - 1.899 MHz, 79.5 deg, 13.9 dB
     - 1.83 MHz, 80.2 deg
     - 1.575 MHz, 19.9 deg, 3.3 dB
     - 1.838 MHz, 76.9 deg, 17.1 dB
   * - tt, 5 pF
     - 1.919 MHz, 73.7 deg, 12.1 dB
     - 1.85 MHz, 75.1 deg
     - 0.980 MHz, 12.5 deg, 3.4 dB
     - 1.860 MHz, 70.4 deg, 15.0 dB
   * - ss_hot, 1 pF
     - 1.515 MHz, 80.6 deg, 13.7 dB
     - 1.48 MHz, 81.7 deg
     - 0.802 MHz, 58.0 deg, 8.1 dB
     - 1.474 MHz, 77.9 deg, 17.0 dB
   * - ss_hot, 5 pF
     - 1.530 MHz, 75.7 deg, 12.0 dB
     - 1.49 MHz, 77.1 deg
     - 0.376 MHz, 72.1 deg, 13.8 dB
     - 1.492 MHz, 72.2 deg, 14.9 dB
   * - ff_hot, 5 pF
     - 1.937 MHz, 69.0 deg, 11.2 dB
     - 1.85 MHz, 71.7 deg
     - 0.359 MHz, 73.4 deg, 15.9 dB
     - 1.874 MHz, 65.3 deg, 13.8 dB
   * - ff_cold, 5 pF
     - 2.351 MHz, 71.2 deg, 12.1 dB
     - 2.24 MHz, 72.8 deg
     - 1.198 MHz, 11.2 deg, 3.3 dB
     - 2.272 MHz, 68.3 deg, 14.7 dB

``vx_short_pm`` moves every net vx onto v1, and phase margin catches it: 11.2 degrees at ff_cold with 5 pF in the faults check, and 15 of 25 points under 55 degrees, with a gain margin of 3.1 dB to 4.2 dB at tt, ss_cold and ff_cold. At the hot corners the short drops the gain under the 60 dB row (45.7 dB at ss_hot and 44.2 dB at ff_hot) while the margin stays at 55.4 to 73.4 degrees, so there phase margin alone does not catch it.

``cg_fifth_width`` keeps one of M6's eight 1 um fingers, widened to a fifth of the whole width (``tests/faults/schematic_faults.py`` writes the patch from the committed netlist). Over the five corners and CL of 1 pF to 5 pF the loop bench gives 68.97 to 81.74 degrees and a gain margin of 11.18 dB to 14.58 dB with one unity crossing at every point. Neither the 55 degree row nor the project's 10 dB ``gain_margin`` row catches it, and the fault stays on ``signoff/pending`` as a miss. M6 works in weak to moderate inversion, where gm follows the current much more than the width: by the tables at the netlist's operating points, a fifth of the width lowers gmB = gm6 + gmb6 + gds6 by only 26.9 % to 31.9 % over the five corners (70.1 uS to 48.9 uS at tt; ``tests/test_annotate.py::test_fifth_width_lowers_gmb_at_every_corner``, run with ``-s`` on 2026-12-25). Against the clean bench, the fault raises the crossing by 2.5 % to 3.6 % and the phase margin by 2.2 to 3.7 degrees, and it lowers the gain margin by 2.6 dB to 3.3 dB. The clean design is not moved toward either row to catch the fault. The sizing loop's prediction lies 0.1 to 2.7 degrees above the patched bench and 2.3 % to 4.7 % under it in crossing, the same sense as for the clean design.

What is not done yet
--------------------

The loop does not yet change currents or widths between passes, only Cc, and Rc is chosen once after the loop has settled. The sizing loop itself runs neither the DC sweep of the input from 0.15 V to 0.65 V nor the step bench, which DR-4 also asks for. Both are design runs of the benches guide. The layout patches of both faults come with the layout.
