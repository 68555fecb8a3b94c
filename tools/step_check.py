"""Compare a command bench run at its step with the same run at half the step.

Usage: python3 tools/step_check.py BENCH FOLDER HALF_STEP_FOLDER
Each folder is the --out folder of one `signoff sim` run of BENCH.
"""
import glob
import os
import re
import sys

# figure, largest change allowed, and whether the values must stay exactly equal
RULES = {
    "harvest": [("efficiency_pct", 0.2), ("packets_per_fire_edge_min", 0), ("packets_per_fire_edge_max", 0)],
    "zcd": [("ioff_ma", 0.05), ("ioff_untrimmed_ma", 0.05), ("decision_delay_ns", 0.3)],
    "ontime": [("ipk_ma", 0.05)],
    "back_to_back": [("ipk_ma", 0.05)],
    "model": [("efficiency_error_pts", 0.3), ("transistor_efficiency_pct", 0.2), ("model_efficiency_pct", 0.3)],
}
REPORTED = {"harvest": ["ton_code", "zcd_code", "step_ns", "pout_uw", "il_at_mp_off_ma", "holdoff_margin_ratio_min"],
            "zcd": ["zcd_code"], "ontime": ["ton_code"], "back_to_back": ["ton_code", "ipk_first_ma"],
            "model": ["ton_code", "zcd_code", "loss_ohmic_pj", "loss_gate_pj", "loss_controller_pj",
                      "loss_quiescent_pj", "efficiency_5uw_pct"]}


def summary(values):
    if values is None:
        return "missing"
    if len(values) == 1:
        return f"{values[0]:g}"
    return f"{min(values):g} to {max(values):g}, mean {sum(values) / len(values):.4g}"


def figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def runs(folder, bench):
    logs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "command.log")))
    if not logs:
        sys.exit(f"step_check: no {bench} run under {folder}")
    return {os.path.basename(os.path.dirname(log)): figures(log) for log in logs}


def main(bench, folder, half_folder):
    if bench not in RULES:
        sys.exit(f"step_check: no rule for bench {bench}")
    coarse, fine = runs(folder, bench), runs(half_folder, bench)
    if sorted(coarse) != sorted(fine):
        sys.exit(f"step_check: runs {sorted(coarse)} against {sorted(fine)}")
    failures = 0
    for run in sorted(coarse):
        for name in REPORTED[bench]:
            print(f"{bench} {run} {name}: {summary(coarse[run].get(name))} against {summary(fine[run].get(name))}")
        for name, allowed in RULES[bench]:
            if name not in coarse[run] or name not in fine[run]:
                print(f"{bench} {run} {name}: missing, FAIL")
                failures += 1
                continue
            if len(coarse[run][name]) != len(fine[run][name]):
                print(f"{bench} {run} {name}: {len(coarse[run][name])} values against {len(fine[run][name])}, FAIL")
                failures += 1
                continue
            change = max(abs(a - b) for a, b in zip(coarse[run][name], fine[run][name]))
            verdict = "ok" if change <= allowed else "FAIL"
            failures += verdict == "FAIL"
            print(f"{bench} {run} {name}: largest change {change:.4g} (at most {allowed:g}), {verdict}")
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
