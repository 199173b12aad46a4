Design review
=============

The design review of the plan found nine faults in the hold amplifier and its engine (DR-1 to DR-9), and a second reading found two more (DR-10 and DR-11). The table below gives the case that fails for each finding, its severity, the fix adopted in the plan and the test or run that covers it. No limit of the specification was eased by any fix.

Every row has a key of the form ``review:DR-N`` (``review:DR-1`` and so on), which the ``review:*`` row of ``signoff/pending`` covers. A row stays open on ``signoff/pending`` until its test or run exists. CI prints ``signoff/pending`` last in every run, and you can read its ``review:*`` rows as the findings whose test or run is still missing.

The fix to DR-4 is drawn in the first cells. The engine and its proof against ngspice bring the tests of DR-1 and DR-5 and the proof case of DR-2. The gm/ID tables and the first sizing pass on SKY130 bring part of the runs of DR-3, DR-4, DR-8 and DR-9, as each row says. None of the other tests or runs in the table exists yet. The last column names the part of the project that brings each of them:

- the engine, which turns node equations into G(s) and derives the forms and the two tables,
- the engine's proof against ngspice, which runs .pz and .ac on linear netlists,
- sizing, which brings the gm/ID tables, the sizing loop, the benches and the prediction report,
- layout, which brings the hold amplifier layout, its sign-off and extraction.

Fig. 2, Table I and the equations cited below are those of Section III of Pole-Zero Analysis of Multi-Stage Amplifiers: A Tutorial Overview (the reference).

Findings
--------

Four findings are serious (DR-1 to DR-4). Each of them keeps its test or run in the part named, and none is dropped.

.. list-table::
   :header-rows: 1
   :widths: 9 30 7 28 20 10

   * - Finding and key
     - Failing case
     - Severity
     - Fix adopted
     - Test or run
     - Part
   * - DR-1

       ``review:DR-1``
     - The rule that picks the form misses its own 10 % bound. With real poles spaced by exactly 10 (1, 10 and 100), wp3 = b2/b3 comes out 11 % high. The denominator (1 + s/0.3)(1 + s/0.45 + s^2) passes the test b2^2 < 4 b1 b3 although all three roots are real. A dominant pole at 0.2 w0 with Q = 0.6 puts sqrt(b1/b3) 15.5 % high. Real poles at 1, 1000 and 3000 fall into the gap where only exact roots were allowed, although the complex-pair form is exact there (w0 = 1732, Q = 0.433).
     - serious
     - The three-real-pole form is used only when every spacing of the real roots is at least 12. Otherwise, when the dominant pole is separated (p1/(Q w0) at most 0.1), the other two poles take the complex-pair form, where Q below 0.5 stands for two real poles. Exact roots alone are reported only when the dominant pole is not separated. Every approximation is held to the exact roots before it is reported.
     - Engine tests with the spacings (10, 10), (100, 10), (10, 100), (11, 11) and (12, 12), the misfiring case, (0.2, Q 0.6) and (1000, 3000). Each runs in both orders and against ngspice .pz. A sweep of fixed seed and fixed count asserts that every reported approximation is within 10 %. These exist (``tests/test_forms.py``, ``tests/test_approximations.py``). Each case also runs against .pz as a chain of gm-C stages with the same poles.
     - The engine and its proof against ngspice
   * - DR-2

       ``review:DR-2``
     - Fig. 2 is not the circuit that is sized. In the folded cascode as drawn, the signal current of M2 enters Vx, where Cc lands, and that of M1 reaches V1 through the M3/M4 mirror. At the budget point with CL of 2.2 pF, Fig. 2 has one zero at 2.98 MHz, while the circuit has an LHP zero at 5.1 MHz to 6.1 MHz and an RHP zero at 37 MHz to 38 MHz. Fig. 2 gives a phase margin of 111 to 118 degrees where the circuit gives 91 to 99 degrees, and it puts the stability boundary in the wrong place. Back-annotation also misses gmb. C1 read by device name is wrong on both kits, because BSIM4 on SKY130 reports cgs and cgd as negative matrix terms without overlap while PSP103 on SG13G2 keeps the overlap apart.
     - serious
     - Fig. 2 is kept for the derivation of the reference's table. A second model, the folded cascode as drawn, injects gm1/2 at Vx and gm1/2 at V1 through the mirror and its pole, includes Cx and uses gmB = gm6 + gmb6 + gds6. The sizing loop and the prediction report use this model. Back-annotation reads gmb and converts the capacitance outputs of each kit into physical capacitances with overlap and junctions.
     - A proof case of the as-drawn model against linear .pz that finds both zeros, the RHP zero included (this exists, ``test_as_drawn_zeros_against_pz``). The prediction report holds the engine's zeros, crossing and phase margin to .pz and .ac of the transistor netlist at tt and ss_hot for CL of 1, 2.2 and 5 pF, within 10 % and 5 degrees. It fails where a zero is missing. On SKY130 ``ensign-poles report`` runs at all five corners. ngspice .pz of the transistor netlist fails at every point, so the report holds the model to the transistor netlist linearised at its operating point (every device's small-signal values and capacitance matrix stamped into G + sC), which follows .ac within 0.00048 dB and 0.0010 degrees. Against it the model's LHP zero lies up to 19.2 % low and its RHP zero up to 14.6 % high, past 10 %, and its phase margin up to 4.25 degrees high (Prediction report of the hold amplifier, Results of 2026-12-25).
     - The engine's proof against ngspice (proof case) and sizing (prediction report)
   * - DR-3

       ``review:DR-3``
     - The ``cg_fifth_width`` fault cannot fail phase margin with the budgeted sizing. A gmB of 37.5 uS at 1.5 uA puts M6 in weak inversion, where a fifth of the width lowers gm + gmb by only 6 % to 21 % (46.2 uS to 40.3 uS at tt). gmB/gm1 stays near 2 and the phase margin stays above 90 degrees, so the patched design passes and the fault entry fails. A design near the cliff (gmB/gm1 of 1.4) catches the fault, but the as-drawn model then shows a second unity crossing with a phase margin near 40 degrees at ss_hot.
     - serious
     - The inversion level of M6 is a sizing variable. The clean design must meet every row at every corner and in mismatch with no second unity crossing, with gmB/gm1 well above the ratio where a second crossing appears. Within that, M6 is moved toward moderate inversion, where gms follows W, and current is found for it (a smaller tail with a smaller Cc raises gmB/gm1 for the same gmB). The sizing loop predicts the patched phase margin at every corner and load. If no sizing within 10 uA both keeps the clean margins and fails under the patch, the fault stays listed as a miss on ``signoff/pending`` with this analysis. The clean design is not moved toward the cliff to catch the fault.
     - The sizing loop's prediction of the patched phase margin at all corners and loads. A run of ``signoff sim --schematic`` with the loop bench on the patched schematic at tt, ss_hot and ff_cold for CL of 1, 2.2 and 5 pF. The ``cg_fifth_width`` fault entry in signoff. On the SKY130 schematic all three exist. The sized design keeps gmB/gm1 at 2.37 to 2.49 against a second-crossing ratio of 1.38 to 1.44. With M6 at a fifth of its width the loop bench gives 62.6 to 98.2 degrees, so the fault is not caught and stays listed as a miss with the analysis of ``doc/sizing.rst``. The layout patch and SG13G2 are still to come.
     - Sizing (the patch in the layout comes with layout)
   * - DR-4

       ``review:DR-4``
     - The input range was worked at 0.5 uA per device, but the 2 uA tail gives 1 uA to each. At 1 uA, ss and -40 C, a pfet_01v8 of 40/1 needs a Vsg of 1.09 V with its bulk on the source and 1.13 V with its bulk on vdd. The highest input is then 0.55 V to 0.59 V, under the 0.6 V top of the step. At ff and 125 C, pfet_01v8_lvt needs only 0.09 V to 0.11 V. At an input of 0.2 V, Vx must then stay between about 0.14 V (M8 in saturation) and 0.18 V (pair in saturation). On SG13G2 the margin at the top is 60 mV to 80 mV, not 0.1 V.
     - serious
     - The range is worked at 1 uA per device and at the whole tail current, at both ends of the step, at ss_cold and ff_hot, with the well tie stated. On SKY130, M1 and M2 are pfet_01v8_lvt with a gm/ID table of their own. Their n-well tie (vdd or common source) is chosen by the headroom check, because a well on vdd raises the threshold when the source sits low. On SG13G2 the n-well of the pair is tied to its common source, and the tail Vsd at ss_cold is stated. The fix already shows in the first cells. The input pair is drawn in pfet_01v8_lvt with its n-well tap brought out as a port, so that the sizing loop can tie it to vdd or to the common source.
     - A DC sweep of the follower input from 0.15 V to 0.65 V at ss_cold and ff_hot on both kits, and the step bench at those corners. On SKY130 the sizing loop chooses the n-well tie from the tables and then runs follower operating points at 0.2 V and 0.6 V at ss_cold and ff_hot, which chose the tie to vdd and kept every saturated device 105 mV or more in saturation (``doc/sizing.rst``). The sweep, the step bench and SG13G2 are still to come.
     - Sizing
   * - DR-5

       ``review:DR-5``
     - An Rc of zero breaks the ngspice proof. Written as 0, the resistor is clamped by ngspice to 1e-12 Ohm, and .pz prints false poles, two of them in the right half-plane. At 1 mOhm, .pz stops with "Pole-zero iteration limit reached", returns only the dominant pole and still exits with status 0.
     - minor
     - The netlist template leaves Rc out and wires Cc to Vx when Rc is zero. An iteration-limit message, any .pz warning or a root count that differs from the model order fails the run. On silicon, Rc starts at the smallest value at which the kit's resistor can be drawn, or it is left out.
     - Proof cases at Rc = 0 and Rc = 1 mOhm for all five loads, and a truncated .pz output that must fail. These exist (``tests/test_proof.py``). The as-drawn model at Rc = 1 mOhm still stops .pz at the iteration limit at three of the five loads, and those cases are listed as misses.
     - The engine's proof against ngspice
   * - DR-6

       ``review:DR-6``
     - The falling slew rate leaves out Cc. With M9 cut off, M10 discharges CL and Cc together. The slew rate is then 3 uA / 7 pF = 0.43 V/us (0.415 V/us with Cc at its high corner) instead of 0.6 V/us. Slewing takes 0.93 us to 0.96 us, and the fall settles in 1.6 us to 1.9 us at ss_hot with 5 pF. The row still holds, with less margin than planned.
     - minor
     - The settling budget uses I10/(CL + Cc) with Cc at its high corner and is worked at ss_hot with CL of 5 pF.
     - The step bench at ss_hot with CL of 5 pF, which reports the slew phase apart from linear settling.
     - Sizing
   * - DR-7

       ``review:DR-7``
     - The GBW budget assumed a gm/ID of 20. At 1 uA, pfet_01v8 reaches 17.5 at tt, 16.3 at ss and 125 C and 14.6 at ff and 125 C, and Cc is 2.23 pF at the cap-high corner. gm1/Cc is then 1.39 MHz at tt and 1.16 MHz at ss_hot. The margin on the 1 MHz row is 16 % to 28 %, not 60 %.
     - minor
     - The GBW targets come from the gm/ID tables at the hot corners, with Cc at its cap-high value.
     - A case of the prediction report at ss_hot with CL of 5 pF that compares the number of crossings, the crossing frequency and the phase margin with .ac of the transistor netlist. On SKY130 it exists and agrees (one crossing in both, 3.344 MHz against 3.331 MHz, 79.5 degrees against 79.2). The table's gm/ID also corrects the plan: pfet_01v8 at 1 uA reaches 14.3, not 16.3, at ss and 125 C (``doc/gmid.rst``).
     - Sizing
   * - DR-8

       ``review:DR-8``
     - sg13_lv_pmos behaves unphysically in single fingers wider than about 20 um. At tt and 1 uA, a 40/1 device needs 0.451 V in one finger and 0.306 V in four.
     - minor
     - The SG13G2 gm/ID tables are swept at the finger width that the layout uses, and sizing works in fingers of that width.
     - A test of the gm/ID table that fails when its finger width differs from that of the layout generator. On SKY130 the finger widths are kit data, the tables are swept at them, and loading a table whose finger width differs from the kit's fails (``tests/test_gmid_table.py``). The SG13G2 tables are still to come.
     - Sizing on SG13G2
   * - DR-9

       ``review:DR-9``
     - The kit's sky130.lib.spice takes about 13 s to load at each start of ngspice. A flow that starts ngspice once per point spends most of its time loading models.
     - minor
     - The gm/ID sweeps and the sizing loop load the models once per ngspice session and sweep inside it.
     - The time taken by ``make gmid`` and by the sizing loop, stated in the closing note and the user guide. On SKY130 one session for each kind and corner loads the models once, and ``doc/gmid.rst`` and ``doc/sizing.rst`` give the times.
     - Sizing

Later findings
--------------

Two more findings came from a second reading of the plan after the engine was built (DR-10 and DR-11). Nothing was simulated for either of them when they were found. Each row names the part it belongs to, the fix and the test or run that covers it, and its key is ``review:DR-N`` as above.

.. list-table::
   :header-rows: 1
   :widths: 9 30 7 28 20 10

   * - Finding and key
     - Failing case
     - Severity
     - Fix adopted
     - Test or run
     - Part
   * - DR-10

       ``review:verilog_a_load``
     - The Verilog-A view of G(s) would carry the load inside it. The plan takes COUT as Cgd9 + Cgd10 + CL, as Table I does, so G(s) holds for one CL only. A check at one point with 1 pF passes, yet a user who connects 5 pF gets the wrong phase margin and settling time. With an ideal voltage output the view ignores the load. With an output resistance it adds its built-in 1 pF to the real load. In the amplifier the complex pair moves roughly as sqrt(gm2 gmB/(C1 CL)) (equation (17)), and it falls about 2.2 times from 1 pF to 5 pF.
     - serious
     - The view is written as the as-drawn node equations with a real output pin and CL left outside it.
     - The view against the transistor netlist at CL of 1 pF and 5 pF. Not built yet, because the hand-over views come with the layout. The row stays on ``signoff/pending`` as ``review:verilog_a_load``.
     - The hand-over views, brought with layout
   * - DR-11

       ``review:DR-11``
     - The fixed form of the engine, ADC (1 + a1 s)/(1 + b1 s + b2 s^2 + b3 s^3), cannot hold the as-drawn model. That model has an LHP zero and an RHP zero, and it has a mirror pole besides the poles at V1, Vx and out, so it needs at least a2 and b4. Cutting it down to the cubic does harm. Take a well-separated dominant pole, a pair of Q = 1.5 at w0 and a mirror pole at w0. The terms of the mirror pole raise both b2 and b3, and sqrt(b1 b3)/b2 gives a Q of 0.77, which the 10 % check rejects. The plan allows exact roots alone only when the dominant pole is not separated, and here it is separated, which leaves the engine no form that it may report.
     - serious
     - The transfer module returns a numerator and a denominator of any order. For the as-drawn model, the poles, Q, zeros and phase margin come from the exact roots and from G(jw). The closed forms stay for the models that fit them. Note that the reference's three-stage RNMC model (Section IV, Table III) has four poles and two zeros, so it needs the general order as well.
     - Fixed. The engine returns numerator and denominator of any order, and the as-drawn model (six poles and four zeros, five and four with Rc = 0) takes the exact form, with the exact w0 and Q of its second and third poles. ``test_model_orders`` in ``tests/test_network.py`` checks the orders, and the as-drawn proof cases hold the exact roots to ngspice .pz of the linear netlist (``test_as_drawn_zeros_against_pz`` and the as-drawn sets of ``tests/test_proof.py``). The sympy figures of the case are given below.
     - The engine

A third case was found by the engine's own tests. It is the bound of the complex-pair form. p1/(Q w0) at most 0.1 keeps wp1 and w0 within 10 %, but not Q when Q is high. With r = p1/w0 the approximation sqrt(b1 b3)/b2 is Q sqrt(1 + r/Q)/(1 + Q r), so a pair of Q 2 at p1/(Q w0) = 0.0995 gives 1.50, 25 % low. The engine checks every approximation against the exact roots before it reports it, so this case falls back to the exact roots with a statement of the miss (``test_high_q_pair_inside_the_bound_falls_back`` in ``tests/test_forms.py``). The rule is kept as the design review fixed it.

The numbers of DR-11 were computed with sympy. The denominator (1 + s/p1)(1 + s/(Q w0) + s^2/w0^2)(1 + s/w0) was expanded with p1 = 1e-3 w0, Q = 1.5 and w0 = 1. The column without the mirror pole drops the last factor.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - With the mirror pole
     - Without the mirror pole
   * - b1
     - 1001.67
     - 1000.67
   * - b2
     - 1668.33
     - 667.67
   * - b3
     - 1667.67
     - 1000
   * - b4
     - 1000
     - 0
   * - Q = sqrt(b1 b3)/b2 of the cubic
     - 0.775
     - 1.498
   * - wp2 = sqrt(b1/b3) of the cubic
     - 0.775 w0
     - 1.0003 w0

With the mirror pole, the cubic truncation reports a pair of Q 0.775 at 0.775 w0 where the exact roots hold a pair of Q 1.5 at w0 and a real pole at w0. The computed 0.775 matches the value of about 0.77 given in DR-11.

Findings after the schematic met its binding rows
-------------------------------------------------

A third reading of the plan, with the sized SKY130 netlist and its benches beside it, found the cases below. Each row names its key on ``signoff/pending``, which ``review:*`` covers until the row's test or run exists.

.. list-table::
   :header-rows: 1
   :widths: 9 30 7 28 20 10

   * - Finding and key
     - Failing case
     - Severity
     - Fix adopted
     - Test or run
     - Part
   * - DR-12

       ``review:DR-12``
     - Rc was meant to buy gain margin, but with Cc and Rc into vx the impedance into vx becomes Rc + 1/gmB, so Rc raises Q of the pair instead of damping it. The sized netlist of the first sizing had a gain margin of only 4.5 dB to 5.2 dB at CL of 1 pF (about 9 dB at 5 pF), set by the pair near 25 MHz with Q near 2, and no row looked at it.
     - serious
     - The loop bench prints the least gain margin (``gm_db``), and the project's own row ``gain_margin`` (at least 10 dB at every corner and load) is in the sign-off configuration. Rc is drawn as res_xhigh_po bodies, and the sizing loop runs the loop bench at every corner with CL of 1 pF and 5 pF for every drawable Rc and keeps the one with the largest least gain margin. The gain margin is designed with gm1/gmB instead: the tail was first cut from 1.5 uA to 0.75 uA with the folding sinks unchanged, so gm1 halved and gmB rose by a quarter. The noise and offset redesign then ran each common-gate branch at 2.5 times a tail of 1.25 uA, which keeps gmB/gm1 at 5.30 to 5.85.
     - The Rc table of the user guide's sizing chapter, made by ``ensign-poles size``. The least gain margin falls from 13.82 dB at 209 Ohm to 2.97 dB at 20.9 kOhm with one unity crossing at every value, so the smallest drawable Rc is kept. ``gain_margin/schematic`` in the sign-off run. The row stays open on ``signoff/pending`` until it is met after extraction.
     - Sizing
   * - DR-13

       ``review:DR-13``
     - A redesign that raises vx, or drops voltage across degenerated sinks, pushes M1 and M2 out of saturation at ff_hot with 0.2 V at the input, where the source of the lvt pair sits near 0.3 V and vx must stay at or below about 0.18 V. No row saw it, because the small-signal benches run at 0.4 V and the step bench judges settling against its own final value.
     - serious
     - The project's own row ``input_range`` holds the loop gain at 1 Hz to at least 60 dB at vcm of 0.2 V and 0.6 V at every corner with CL of 1 pF and 5 pF. The sizing loop's ngspice headroom check runs the follower at both ends at all five corners and refuses a design that leaves any saturated device with less than 50 mV of vds - vdsat, naming the worst device, corner and input.
     - ``input_range/schematic`` in the sign-off run, and the headroom check of ``ensign-poles size`` with its tests (``tests/test_headroom.py``). The row stays open on ``signoff/pending`` until it is met after extraction.
     - Sizing
   * - DR-14

       ``review:DR-14``
     - The sizing loop kept 10 degrees of predicted phase margin above the row, but mismatch alone can cost about that much at tt with 5 pF (an exploratory redesign gave 74.3 degrees nominal and 64.3 degrees in the worst of 30 samples), and extraction costs more. A design placed near 65 degrees would fail ``phase_margin_mismatch``.
     - serious
     - The loop's allowance is the sum of two entries of ``design.toml``: ``pm_spread_deg`` (10 degrees, the spread of the 30 samples at tt with 5 pF) and ``pm_extraction_deg`` (5 degrees until the drawn amplifier measures the change from schematic to extracted). A candidate whose predicted margin is under 55 + 15 = 70 degrees at any corner and load is refused.
     - The judge cases just past and just inside 70 degrees in ``tests/test_sizing.py``, and ``phase_margin_mismatch/schematic`` in the sign-off run of 2026-12-25, where the committed design gave 70.44 degrees nominal at tt with 5 pF and 69.72 degrees to 71.20 degrees in its 30 samples. The long, wide devices of the noise and offset redesign leave far less spread than the 10 degrees allowed, while the model reads the nominal margin up to 4.9 degrees high on this sizing (ff_hot, 5 pF; the sizing guide, Results), which the allowance also has to cover. The extraction allowance is not measured until the layout exists, so the row stays open on ``signoff/pending``.
     - Sizing
   * - DR-17

       ``review:DR-17``
     - ngspice gives no noise for the body of res_xhigh_po, because the kit writes its value as an expression of its own voltage, which ngspice turns into a noiseless behavioural element. Only the two heads make noise. A body of 0.35 by 10 um (73.5 kOhm) gave 0.18 uVrms from 1 kHz to 10 kHz in .noise, where 4kTR gives 3.3 uVrms.
     - serious
     - The noise budget counts 4kTR of every resistor body by hand, Rc included, and prints the total with the bodies beside the .noise figure at every corner. ``ensign-poles bodies`` prints the same beside the sign-off run's noise figures.
     - The one-resistor .noise test and the hand count of one body in ``tests/test_bodies.py``, and the budget tables of the sizing guide. The Rc of the sized design adds well under 1 uV, so the verdict of the noise row does not change.
     - Sizing
   * - DR-18

       ``review:DR-18``
     - Under signoff's ngspice settings, 2 of 30 mismatch samples of an exploratory redesign with poly degeneration settled on a false operating point with nodes near 900 V across res_xhigh_po, where the kit's voltage coefficient turns over. Those samples gave an offset sigma of 267 mV and 0 degrees of phase margin.
     - serious
     - The committed design keeps every res_xhigh_po body out of DC paths: Rc is its only body, in series with Cc. ``sizing/dcpath.py`` finds every chain of bodies through which DC can flow, and a test holds the committed netlist to none, so the node_voltage row that DR-18 asks for where a body sits in a DC path is not built. No sample is dropped.
     - ``tests/test_dcpath.py``, with the committed netlist and cases of a degenerated sink, a body between two driven nets and a chain tapped at its middle. The degenerated Attempt 3 of the sizing guide printed the largest node voltage of 150 mismatch samples, 1.800 V, with no .nodeset; its run folder was lost when the machine was shut down.
     - Sizing
