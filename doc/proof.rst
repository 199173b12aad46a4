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

A run fails when ngspice exits with an error, prints an error, a warning or ``iteration limit``, stops before the end of the deck, prints a line that cannot be read, or prints a number of poles or zeros that differs from the model's order. A set whose ngspice run fails is reported as a failure of the proof and is never dropped. The summary gives the worst pole, zero, gain and phase error over the sets. A figure that no set gives as a finite number reads missing, and the command then exits with 1 as for a failed set. A series Rc of zero is left out of the netlist, so that Cc joins the output to Vx directly, because ngspice clamps a zero resistor to 1e-12 Ohm and then reports false poles (DR-5).

Run it
------

``make proof`` (or ``ensign-poles proof --count 100 --seed 1``) runs the three models and prints the summary below. ``tests/test_proof.py`` runs the same draws in CI, together with the fixed cases and the tests of the scaled netlists described below.

Results
-------

The figures are those of ``make proof``, run on 2026-12-25, which took 84 s on one core and gave the same counts and errors as the run before it.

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

ngspice did not finish 12 sets. On 7 Fig. 2 sets (5, 7, 18, 59, 75, 78 and 82, all with Rc above 5 kOhm) it printed ``Pole-zero iteration limit reached`` after it had printed every root, and those roots agree with the engine's within 1 %. On 4 as-drawn sets (0, 66, 70 and 77) it stopped at the iteration limit with one to three of the five or six poles. On as-drawn set 5 it printed all six poles but no zero, and no warning, which only the count of the roots shows. In all 12 sets every root that ngspice printed lies within 1 % of the engine's, so the failures are roots that ngspice did not reach. These are limits of ngspice's pole-zero search, and each stays a failure. They are listed as ``miss:proof:two_stage_draw`` and ``miss:proof:folded_cascode_draw`` on ``signoff/pending``. Scaling the ``.pz`` netlist clears only set 5 of the as-drawn model, and it makes far more sets stall (see Scaled .pz netlists).

Fixed cases
-----------

``tests/cases/proof_budget.toml`` holds the budget point of Fig. 2 and of the folded cascode as drawn, each with Rc = 0 and Rc = 1 mOhm at CL of 1, 1.5, 2.2, 3.3 and 5 pF. All ten Fig. 2 cases and the five as-drawn cases with Rc = 0 agree. With Rc = 1 mOhm the as-drawn model has a pole near 2e16 rad/s, and ``.pz`` stops at the iteration limit with one pole at 1, 1.5 and 3.3 pF, the failure that DR-5 describes. These three cases are listed as misses, and they stall with the netlist scaled as well. At 2.2 and 5 pF it finishes and agrees.

The as-drawn model's two real zeros at the budget point, the LHP zero near 5 MHz and the RHP zero near 30 MHz, are both found by ``.pz``. The derived two-stage table (wp1, wp2, Q and wz1) lies within 2.3 % of ``.pz`` at the budget point for CL of 1, 2.2 and 5 pF, and the cases of the form rule (DR-1) are run as chains of gm-C stages with the same poles, where ``.pz`` finds every pole within 1 % and the rule picks the same form from the ``.pz`` roots in both orders.

Scaled .pz netlists
-------------------

The netlist writer can scale the ``.pz`` netlist, so that you can see whether ngspice's pole-zero search finishes more often when the poles and the matrix entries sit near 1. The engine's model is not changed. The netlist is scaled by a frequency factor w (rad/s) and an impedance factor g (S).

.. list-table::
   :header-rows: 1

   * - Element
     - Value in the scaled netlist
   * - Capacitor, and the C of a series R-C
     - C w / g
   * - Resistor, the R of a series R-C, and 1/G of a conductance
     - R g
   * - Transconductance (G element)
     - gm / g

Dividing every admittance by g leaves the transfer function and its roots as they are. Multiplying every capacitance by w divides every root by w, so each root that ``.pz`` prints is multiplied by w to give the model's root. A scaled deck runs ``.pz`` alone. The ``.ac`` runs on the unscaled netlist in a deck of its own, so the ``.ac`` check does not change.

w is the power of ten nearest the geometric mean of the magnitudes of the engine's exact poles, divided by the target (1 rad/s unless you choose another). The geometric mean centres the poles on a logarithmic axis, so the scaled poles spread evenly about the target. The dominant pole alone would put every other pole above the target. A power of ten keeps the twelve digits that the writer prints for each value, and the scaling back is a multiplication by a power of ten. g is the power of ten nearest the geometric mean of every conductance, transconductance and inverse resistance, so that the conductance entries of the matrix lie near 1 S. Near the scaled poles the capacitive entries then lie near 1 S too.

In a scaled run the scaled ``.pz`` decides the set, with every limit and failure rule of the unscaled proof. The same ``.pz`` also runs unscaled beside it, and the summary names the sets that pass only after scaling and the sets that fail scaled but pass unscaled. A set that fails scaled is a failure, whatever the unscaled run gives. Run it from the top of the checkout with::

    ensign-poles proof --scale-to 1 --budget tests/cases/proof_budget.toml --out build/proof_scaled

``--scale-to`` sets the target in rad/s, and ``--budget`` runs the fixed cases as well. ``make proof`` and ``ensign-poles proof`` run the netlists unscaled.

The tests check the writer on a two-pole RC ladder (``tests/cases/pz_ladder.toml``) whose roots are -381.966 and -2618.03 rad/s. With each factor above and below 1, and with factors that are not powers of ten, the roots computed from the written values and scaled back lie within a relative 1e-9 of these, and ``.pz`` on the scaled ladder finds them within a relative 1e-5. A scaled run that prints the iteration limit or another ``.pz`` warning, an unreadable line, too few roots or a root 1.01 % off fails the set even where the unscaled run passes.

Results with the poles scaled to 1 rad/s
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The command above, run on 2026-12-25 over the draws of seed 1, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Model
     - Sets that pass
     - Pass only after scaling
     - Sets that fail
     - Of those, pass unscaled
     - Of those, fail unscaled too
   * - Fig. 2 (``two_stage``)
     - 25
     - 0
     - 75
     - 68
     - 7 (sets 5, 7, 18, 59, 75, 78 and 82)
   * - Folded cascode as drawn
     - 30
     - 1 (set 5)
     - 70
     - 66
     - 4 (sets 0, 66, 70 and 77)
   * - Three-stage RNMC (Fig. 6)
     - 91
     - 0
     - 9
     - 9
     - 0

Scaling to 1 rad/s makes the proof worse. 154 of the 300 sets fail against 12 unscaled. Only as-drawn set 5 passes after scaling, and the other 11 sets that fail unscaled fail scaled too. Every failure is a ``.pz`` run that stopped at the iteration limit or printed a number of roots that differs from the model's order. Every scaled run that finished agrees with the engine within 0.0005 %, and the ``.ac`` errors are those of the unscaled proof. In each of the 75 Fig. 2 sets that fail, ngspice had printed all three poles and the zero within 1 % before it gave up, and in 11 of them it printed false roots as well.

Of the 20 fixed cases, 11 fail scaled. These are the Fig. 2 case at 2.2 pF with Rc = 1 mOhm and all ten as-drawn cases. The three as-drawn cases with Rc = 1 mOhm at 1, 1.5 and 3.3 pF, which fail unscaled, fail scaled too, with one pole and two of the four zeros printed.

Other targets
~~~~~~~~~~~~~

The same command with other values of ``--scale-to`` gave the failures below on the same day.

.. list-table::
   :header-rows: 1

   * - Target (rad/s)
     - Fig. 2 sets that fail
     - As-drawn sets that fail
     - RNMC sets that fail
     - All sets that fail
     - Fixed cases that fail
   * - unscaled
     - 7
     - 5
     - 0
     - 12
     - 3
   * - 1
     - 75
     - 70
     - 9
     - 154
     - 11
   * - 1e2
     - 72
     - 53
     - 1
     - 126
     - 10
   * - 1e4
     - 58
     - 29
     - 0
     - 87
     - 10
   * - 1e6
     - 14
     - 19
     - 0
     - 33
     - 5
   * - 1e8
     - 0
     - 12
     - 0
     - 12
     - 9
   * - 1e10
     - 22
     - 8
     - 15
     - 45
     - 5

No target fails fewer sets than the unscaled proof. At 1e8 rad/s every Fig. 2 set passes, the seven that stall unscaled among them, but 12 as-drawn sets fail (11 of which pass unscaled) and so do 9 of the fixed cases. The three Rc = 1 mOhm cases that fail unscaled fail at every target.

The pole-zero search in the ngspice source (``CKTpzFindZeros`` and ``CKTpzRunTrial``) works in absolute units. Its guesses on the real axis start at zero and then at 1 and -1 rad/s, and grow by factors of ten. It gives up after 200 trials that find no new root. Unless it has found as many roots as the matrix has rows, it ends only when its guesses span 1e35 rad/s or three trials span 1e22 rad/s. Below about 10 rad/s, a trial within 1e-5 rad/s of a root counts as that root. Where the poles sit therefore changes the path of the search, and the sets it stalls on change with the target. The proof runs the netlists unscaled, and the scaled run stays a tool for such studies.

The q_swap fault
----------------

``tests/faults/q_swap.patch`` swaps Cc and COUT in the Q expression of the derived two-stage table. The sign-off's faults check plants it in a copy and runs ``make check-engine``, which runs the table tests against the reference and against ``.pz``. The patched Q differs from Table II, and at the budget point it lies 26.5 % from ``.pz`` at 1 pF, 8.1 % at 2.2 pF (inside the 10 % limit) and 62.5 % at 5 pF.
