"""Approximations against exact roots over a fixed-seed draw"""

import numpy as np
import pytest

from ensign_poles.smallsignal.models import rnmc, two_stage
from ensign_poles.smallsignal.poles import TOLERANCE, choose_form, report
from ensign_poles.smallsignal.transfer import solve

SEED = 20261225
COUNT = 300

RANGES = {
    "two_stage": dict(gm1=(1e-6, 1e-3), R1=(1e5, 1e8), C1=(1e-15, 1e-12), gmB=(1e-6, 1e-3), Cc=(1e-13, 1e-11),
                      Rc=(1e1, 1e5), gm2=(1e-6, 1e-3), ROUT=(1e5, 1e8), COUT=(1e-13, 1e-10)),
    "rnmc": dict(gm1=(1e-6, 1e-3), R1=(1e5, 1e8), C1=(1e-15, 1e-12), Rc=(1e2, 1e5), Cc1=(1e-13, 1e-11),
                 Cc2=(1e-14, 1e-12), gm2=(1e-6, 1e-3), R2=(1e5, 1e8), C2=(1e-15, 1e-12), gm3=(1e-5, 1e-2),
                 gmF=(1e-5, 1e-2), ROUT=(1e4, 1e7), COUT=(1e-13, 1e-10)),
}
MODELS = {"two_stage": two_stage, "rnmc": rnmc}


def draw(name: str, count: int, seed: int):
    """Log-uniform parameter sets over the model's ranges; a quarter of the two-stage sets have no Rc."""
    generator = np.random.default_rng(seed)
    for index in range(count):
        values = {key: float(10 ** generator.uniform(np.log10(low), np.log10(high))) for key, (low, high) in RANGES[name].items()}
        if name == "two_stage" and index % 4 == 0:
            values["Rc"] = 0.0
        yield values


@pytest.mark.parametrize("name", ["two_stage", "rnmc"])
def test_reported_approximations_hold(name):
    evaluate = solve(MODELS[name]()).compiled()
    forms, fallbacks, worst = {}, 0, 0.0
    for values in draw(name, COUNT, SEED):
        numeric = evaluate(values)
        result = report(numeric)
        forms[result.form] = forms.get(result.form, 0) + 1
        if result.form == "exact" and choose_form(result.poles)[0] != "exact":
            fallbacks += 1
        for error in result.errors().values():
            worst = max(worst, error)
            assert error <= TOLERANCE
    print(f"{name}: {COUNT} sets, forms {forms}, fell back to exact roots {fallbacks} times, worst error {100 * worst:.2f} %")

    # the draw must exercise the approximations, not only the exact form
    assert forms.get("real", 0) + forms.get("complex_pair", 0) >= COUNT // 10


def test_rule_alone_on_the_two_stage_draw():
    # where the rule chooses a form, its approximations before any check; the rule of DR-1 is meant to hold
    # them within 10 %, and a miss here is a case where only the check keeps the report honest
    evaluate = solve(two_stage()).compiled()
    misses = []
    for values in draw("two_stage", COUNT, SEED):
        result = report(evaluate(values))
        if result.form == "exact" and "misses its exact value" in result.statement:
            misses.append(result.statement)
    print(f"the rule alone missed 10 % in {len(misses)} of {COUNT} sets")
    for statement in misses[:5]:
        print("  ", statement)
    assert not misses
