#!/usr/bin/env python3
# =============================================================================
# ratio_check.py                the model's ratio terms at typical
# =============================================================================
"""Runs the model_ratio bench at tt and fails when the fine ratio error of
the model lies beyond the 1 percent of the plan's ratio budget."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from benchruns import simulate  # noqa: E402

LIMIT_PCT = 1.0


def main():
    runs, failed, log = simulate(ROOT, "signoff/pyrtic.toml", "model_ratio", "tt",
                                 "build/model_ratio")
    figures = runs.get((), {})
    if failed or "ratio_fine_error_pct" not in figures:
        print(log)
        print("model ratio check: no ratio figure from the model_ratio run")
        return 1
    error = figures["ratio_fine_error_pct"]
    print(f"model ratio: fine {figures['ratio_fine']:.4g}, error {error:+.3g} %")
    if abs(error) > LIMIT_PCT:
        print(f"model ratio error {error:+.3g} % beyond {LIMIT_PCT:g} %")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
