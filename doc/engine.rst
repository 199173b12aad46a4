The pole-zero engine
====================

The engine does the hand analysis of Pole-Zero Analysis of Multi-Stage Amplifiers: A Tutorial Overview (the reference) in code. You give it a small-signal model as elements between nodes. It writes KCL at every node, solves the equations with sympy and returns

.. math::

   G(s) = A_{DC} \frac{1 + a_1 s + a_2 s^2 + \dots}{1 + b_1 s + b_2 s^2 + b_3 s^3 + \dots}

with every coefficient as a sympy expression in the model's symbols. Numerator and denominator may have any order, so the folded cascode as drawn (six poles and four zeros in general) is held in full and is never cut down to the reference's cubic.

Models
------

A model is a list of elements, an output node and an input node ``vs`` whose voltage is the differential input. Ground is node ``0``.

.. list-table::
   :header-rows: 1

   * - Kind
     - Fields
     - Meaning
   * - ``resistor``, ``conductance``, ``capacitor``
     - ``nodes``, ``value``
     - a two-terminal element
   * - ``series_rc``
     - ``nodes``, ``value`` (R), ``capacitance``
     - R and C in series, such as Rc and Cc. R may be zero, in which case the branch is C alone.
   * - ``vccs``
     - ``nodes``, ``control``, ``value``
     - a current ``value * (v(control[0]) - v(control[1]))`` driven from the first node to the second through the element, as a SPICE G element does

Values are expressions of symbols (``gm1/2``, ``gm6 + gmb6``), and ``[values]`` gives the numbers. The engine refuses a model with a floating node, a control node that no element touches, an element name used twice, an output on no element, a value that is zero or negative (except the resistance of a series R-C), and a singular set of equations. Each error names the element or node.

Three models are built in:

.. list-table::
   :header-rows: 1

   * - Name
     - Circuit
     - Use
   * - ``two_stage``
     - Fig. 2 of the reference (gm1, R1, C1, gm2, ROUT, COUT, gmB, Cc, Rc)
     - the reference's Table II
   * - ``folded_cascode``
     - the PMOS folded cascode as drawn: gm1/2 into Vx and gm1/2 into Vy, M5 and M6 as common-gate stages with gm + gmb and gds, the M3/M4 mirror with its pole at Vm, Cx at Vx, Cc and Rc from the output into Vx
     - sizing and the prediction report
   * - ``rnmc``
     - Fig. 6 of the reference, three stages with reverse nested Miller compensation and nulling resistor (gm1, R1, C1, gm2, R2, C2, gm3, ROUT, COUT, gmF, Cc1, Cc2, Rc)
     - the reference's Table III

An example model file is ``designs/models/two_stage_budget.toml``. Run it with ``ensign-poles solve designs/models/two_stage_budget.toml``, or a built-in model with ``ensign-poles solve builtin:folded_cascode --set gm1=15e-6 ...``. The command prints G(s), the DC gain, every exact pole and zero with its half-plane, the form, the approximations with their errors against the exact roots, GBW and every unity crossing of the loop gain with its phase margin.

Forms
-----

The form follows the rule that the design review fixed (DR-1). The exact poles are sorted by magnitude.

.. list-table::
   :header-rows: 1

   * - Form
     - When
     - Reported
   * - ``real``
     - all poles real, each at least 12 times the one below
     - wp1 = 1/b1, wp2 = b1/b2, wp3 = b2/b3
   * - ``complex_pair``
     - three poles, a real dominant pole p1 with p1/(Q w0) at most 0.1, where w0 and Q are those of the other two exact poles
     - wp1 = 1/b1, wp2 = sqrt(b1/b3), Q = sqrt(b1 b3)/b2 (Q below 0.5 is two real poles that are not widely separated)
   * - ``exact``
     - otherwise
     - the exact roots alone, with a statement that neither approximation holds

Every approximation is compared with its exact value before it is reported. If one misses by more than 10 %, the report falls back to the exact roots and says which approximation missed and by how much. The exact w0 and Q of the second and third poles are printed in every form, so that the as-drawn model, which always takes the exact form, still gives the Q that sizing needs.

Note that the separation bound p1/(Q w0) does not hold Q within 10 % when Q is high. With r = p1/w0 the approximation is Q sqrt(1 + r/Q)/(1 + Q r), so its error grows as Q r. A pair of Q = 2 at p1/(Q w0) = 0.0995 gives Q = 1.50, 25 % low, and the report falls back to the exact roots (``test_high_q_pair_inside_the_bound_falls_back``). In the fixed-seed draw of 300 parameter sets of Fig. 2 and 300 of Fig. 6 (``tests/test_approximations.py``, seed 20261225) this never happened, and the worst reported error was 8.4 %.

Margins
-------

GBW is ADC wp1, which is gm1/Cc for both two-stage models. The exact unity crossings are found on a grid of 200 points a decade and refined by root finding, and the phase margin at each is 180 degrees plus the phase of G(jw), unwrapped from DC. The phase margin by equation (20) (three real poles) and equation (21) (a real pole and a pair) of the reference is printed beside it where the form allows. Equation (21) is evaluated with atan2, so the pair's phase runs on past 90 degrees when GBW passes w0.

Tables
------

``ensign-poles tables`` derives both tables of the reference from the symbolic coefficients. The assumptions of equation (12) are applied as limits. Each large resistance R becomes R/epsilon, each small capacitance C becomes C epsilon, and the term of lowest order in epsilon is kept.

For the two-stage amplifier every entry equals Table II. The derivation keeps Rc in wp2 and Q, where 1/gmB becomes Rc + 1/gmB, and the reference's entries are the case Rc = 0.

For the three-stage amplifier the derivation needs four assumptions: R1, R2 and ROUT large, C1 and C2 small against Cc1, Cc2 and COUT, gmF equal to gm3, and Rc (gm2 + gm3) much larger than 1. ADC, wp1, wp2, wz1, wz2 and GBW then equal Table III as read from the scanned copy. wp3 does not. The scanned copy reads gm3 (Cc1 + COUT)/(Cc1 COUT), and the derivation gives gm2 (Cc1 + COUT)/(Cc1 COUT), because the inner loop through Cc2 lets the second stage set the third pole. A numeric check at strongly separated values, where b1/b3 equals wp2 wp3, agrees with gm2. The case stays in the tests and is listed as the miss ``miss:engine:rnmc_table_wp3`` on ``signoff/pending``.

The reference gives no parameter values for its tables, only results. Its results agree with GBW = ADC wp1 within the rounding of a gain given in whole decibels (12.6 MHz against 14 MHz for Table II, 4.33 MHz against 4.7 MHz for Table III).

Fig. 2 against the circuit as drawn
-----------------------------------

The figures below come from ``ensign-poles study``. The budget point is the one of the plan at tt: gm1 = 15 uS, gm6 + gmb6 = 37.5 uS, gds6 = 50 nS, gx = 0.1 uS, Cx = 60 fF, the mirror at gm3 = 30 uS with Cm = 100 fF, g1 = 0.1 uS and C1 = 150 fF at V1, gm2 = 45 uS, ROUT = 5 MOhm, Cc = 2 pF, Rc = 0, and COUT = CL + 50 fF. Fig. 2 is evaluated at the same point with gmB = gm6 + gmb6 + gds6 and R1 = 1/g1. These are budget values, not the operating point of a sized amplifier, which sizing will bring.

.. list-table:: Zeros, crossing and phase margin at the budget point
   :header-rows: 1

   * - CL
     - Model
     - Zeros below 100 MHz
     - Crossing
     - Phase margin
   * - 1 pF
     - Fig. 2
     - 2.99 MHz LHP
     - 1.30 MHz
     - 111.2 deg
   * - 1 pF
     - as drawn
     - 4.97 MHz LHP, 30 MHz RHP
     - 1.23 MHz
     - 98.4 deg
   * - 2.2 pF
     - Fig. 2
     - 2.99 MHz LHP
     - 1.31 MHz
     - 110.3 deg
   * - 2.2 pF
     - as drawn
     - 4.97 MHz LHP, 30 MHz RHP
     - 1.24 MHz
     - 97.5 deg
   * - 5 pF
     - Fig. 2
     - 2.99 MHz LHP
     - 1.33 MHz
     - 108.1 deg
   * - 5 pF
     - as drawn
     - 4.97 MHz LHP, 30 MHz RHP
     - 1.25 MHz
     - 95.3 deg

Fig. 2 puts its single zero at gmB/Cc. The circuit as drawn moves the LHP zero up by about 1.7 times and adds an RHP zero near 30 MHz, because only half of the signal current enters Vx. Fig. 2 therefore reads the phase margin 12 to 13 degrees high at every load.

The study then scales gm6 and gmb6 together and lowers gmB/gm1 in steps of 0.02 from 4 down to 0.5, and records the largest ratio at which the magnitude of G(jw) crosses unity more than once.

.. list-table:: gmB/gm1 below which a second unity crossing appears
   :header-rows: 1

   * - CL
     - Fig. 2
     - As drawn
   * - 1 pF
     - 2.10
     - 1.54
   * - 2.2 pF
     - 2.20
     - 1.58
   * - 5 pF
     - 2.10
     - 1.50

The as-drawn model puts the cliff near gmB/gm1 = 1.5 to 1.6, where Fig. 2 puts it near 2.1 to 2.2. At the budget point gmB/gm1 is 2.5, which is above both. The sizing loop must hold the clean design well above the as-drawn ratio at every corner, and it uses the same ratio to judge whether the ``cg_fifth_width`` fault, which lowers gmB/gm1, can be caught without moving the clean design toward the cliff. The study covers the tt budget point only. The corners come with the gm/ID tables.
