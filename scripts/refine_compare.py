#!/usr/bin/env python3
"""Both optimisers of the refinement on one count and seed, from the equations' design."""

import argparse
import json
import sys
from pathlib import Path

from sentrim.size import refine
from sentrim.size.design_spec import load_spec
from sentrim.size.kit import Kit
from sentrim.size.sizing import size


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="specs/bias_1u.toml")
    parser.add_argument("--optimiser", action="append", choices=sorted(refine.OPTIMISERS))
    parser.add_argument("--count", type=int)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="build/refine_compare")
    args = parser.parse_args(argv)
    spec = load_spec(args.spec)
    kit = Kit(Path(args.tables))
    design, _ = size(spec, kit)
    out = Path(args.out)
    summary = {}
    count = args.count or spec["refine"]["evaluations"]
    seed = args.seed or spec["refine"]["seed"]
    for name in args.optimiser or sorted(refine.OPTIMISERS):
        sessions = refine.Sessions(refine.PLAN, design, refine.start(design), spec, out / name)
        try:
            evaluator = refine.Evaluator(design, spec, kit, sessions)
            refine.OPTIMISERS[name](evaluator, count, seed)
        finally:
            sessions.close()
        history = evaluator.history
        found = evaluator.best()
        if found is None:
            at, best = min(enumerate(history, 1), key=lambda item: (refine.score(item[1]), item[0]))
        else:
            at, best = found
        summary[name] = {"count": count, "seed": seed, "evaluations": len(history), "best_at": at,
                         "feasible": best.feasible, "feasible_count": sum(e.feasible for e in history),
                         "supply_ua": best.figures.get("supply_ua"), "gate_area_um2": best.figures.get("gate_area_um2"),
                         "objective": best.objective, "shortfall": best.violation, "sizes": best.sizes,
                         "slacks": best.slacks, "model_loads": refine.model_loads_of(out / name)}
        print(f"{name}: {'best' if best.feasible else 'no candidate met every constraint; least short'} "
              f"supply {best.figures.get('supply_ua', float('nan')):.4f} uA, gate area "
              f"{best.figures.get('gate_area_um2', float('nan')):.1f} um2 at evaluation {at} of {len(history)}"
              + ("" if best.feasible else f", shortfall {best.violation:.3f}"), flush=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
