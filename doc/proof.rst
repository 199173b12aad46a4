The engine against ngspice
==========================

The proof holds the engine's exact roots and G(jw) to a second simulator. For each parameter set, the same model object that the engine solves is written as a linear ngspice netlist from the template ``linear.spice.j2`` (R, C and G elements, a unit AC source on ``vs``, the output named), and ngspice runs ``.pz`` and ``.ac`` on it in batch mode, on one thread and in a run folder of its own.

How a set is judged
-------------------

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - Every engine pole and zero against ``.pz``, paired by least total relative distance
     - within 1 %, with no root left unpaired on either side
   * - The magnitude of ``.ac`` against G(jw), 20 points a decade from a decade below the lowest root to a decade above the highest
     - within 0.1 dB
   * - The phase of ``.ac`` against G(jw)
     - within 1 degree
   * - Every approximation that the engine reports (real or complex-pair form)
     - within 10 % of its exact root

A run fails when ngspice exits with an error, prints an error, a warning or ``iteration limit``, stops before the end of the deck, prints a line that cannot be read, or prints a number of poles or zeros that differs from the model's order. A set whose ngspice run fails is reported as a failure of the proof and is never dropped. A series Rc of zero is left out of the netlist, so that Cc joins the output to Vx directly, because ngspice clamps a zero resistor to 1e-12 Ohm and then reports false poles (DR-5).

Run it
------

``make proof`` (or ``ensign-poles proof --count 100 --seed 1``) runs the three models and prints the summary below. ``tests/test_proof.py`` runs the same draws in CI, together with the fixed cases.

Results
-------

The figures are those of ``ensign-poles proof --count 100 --seed 1``, which took 42 s on one core.

.. list-table::
   :header-rows: 1

   * - Model
     - Sets
     - Forms reported
     - Sets ngspice finished
     - Worst pole and zero error
     - Worst .ac error
   * - Fig. 2 (``two_stage``)
     - 100
     - 88 complex pair, 12 real
     - 93
     - 0.0005 %
     - 6e-9 dB, 3e-8 deg
   * - Folded cascode as drawn
     - 100
     - 100 exact
     - 95
     - 0.0005 %
     - 4e-9 dB, 1e-8 deg
   * - Three-stage RNMC (Fig. 6)
     - 100
     - 81 exact, 19 real
     - 100
     - 0.0005 %
     - 2e-9 dB, 1e-8 deg

The parameters are drawn log-uniform over three to five decades each, and a quarter of the two-stage and as-drawn sets have Rc = 0. Every set that ngspice finished agrees with the engine to the six digits that ``.pz`` prints.

ngspice did not finish 12 sets. On 7 Fig. 2 sets (5, 7, 18, 59, 75, 78 and 82, all with Rc above 5 kOhm) it printed ``Pole-zero iteration limit reached`` after it had printed every root, and those roots agree with the engine's within 1 %. On 4 as-drawn sets (0, 66, 70 and 77) it stopped at the iteration limit with one to three of the five or six poles. On as-drawn set 5 it printed all six poles but no zero, and no warning, which only the count of the roots shows. In all 12 sets every root that ngspice printed lies within 1 % of the engine's, so the failures are roots that ngspice did not reach. These are limits of ngspice's pole-zero search, and each stays a failure. They are listed as ``miss:proof:two_stage_draw`` and ``miss:proof:folded_cascode_draw`` on ``signoff/pending``.

Fixed cases
-----------

``tests/cases/proof_budget.toml`` holds the budget point of Fig. 2 and of the folded cascode as drawn, each with Rc = 0 and Rc = 1 mOhm at CL of 1, 1.5, 2.2, 3.3 and 5 pF. All ten Fig. 2 cases and the five as-drawn cases with Rc = 0 agree. With Rc = 1 mOhm the as-drawn model has a pole near 2e16 rad/s, and ``.pz`` stops at the iteration limit with one pole at 1, 1.5 and 3.3 pF, the failure that DR-5 describes. These three cases are listed as misses. At 2.2 and 5 pF it finishes and agrees.

The as-drawn model's two real zeros at the budget point, the LHP zero near 5 MHz and the RHP zero near 30 MHz, are both found by ``.pz``. The derived two-stage table (wp1, wp2, Q and wz1) lies within 2.3 % of ``.pz`` at the budget point for CL of 1, 2.2 and 5 pF, and the cases of the form rule (DR-1) are run as chains of gm-C stages with the same poles, where ``.pz`` finds every pole within 1 % and the rule picks the same form from the ``.pz`` roots in both orders.

The q_swap fault
----------------

``tests/faults/q_swap.patch`` swaps Cc and COUT in the Q expression of the derived two-stage table. The sign-off's faults check plants it in a copy and runs ``make check-engine``, which runs the table tests against the reference and against ``.pz``. The patched Q differs from Table II, and at the budget point it lies 26.5 % from ``.pz`` at 1 pF, 8.1 % at 2.2 pF (inside the 10 % limit) and 62.5 % at 5 pF.
