# =============================================================================
# cpu_table.py: CPU minutes by bench from a sign-off run
# =============================================================================

import sys
from collections import defaultdict
from pathlib import Path

# CPU column of the plan's Rows table, minutes a point
PLAN = {"vco": 4, "divider": 6, "pump": 2, "pumpdc": 3, "buffer": 1.5, "powerup": 3, "logic": 10,
        "model": 15, "loop_a": 30, "loop_b": 20, "flow": 20}


def collect(root):
    """{(configuration, run kind, bench): [CPU seconds of each point]} below a sign-off folder."""
    table = defaultdict(list)
    for path in sorted(Path(root).rglob("cpu_seconds.txt")):
        parts = path.relative_to(root).parts
        if "spec" not in parts:
            continue
        at = parts.index("spec")
        if len(parts) < at + 4:
            continue
        config, kind, bench = parts[0], "/".join(parts[1:at]) or "spec", parts[at + 1]
        try:
            table[config, kind, bench].append(float(path.read_text().split()[0]))
        except (IndexError, ValueError) as error:
            raise SystemExit(f"unreadable CPU record {path}: {error}")
    return table


def main(args):
    root = Path(args[0] if args else "build/signoff")
    table = collect(root)
    if not table:
        raise SystemExit(f"no CPU records below {root}")
    total = 0.0
    print(f"{'configuration':14s} {'runs':22s} {'bench':12s} {'points':>6s} {'CPU min':>8s} "
          f"{'worst point':>11s} {'plan a point':>12s}")
    for (config, kind, bench), seconds in sorted(table.items()):
        total += sum(seconds)
        plan = PLAN.get(bench)
        print(f"{config:14s} {kind:22s} {bench:12s} {len(seconds):6d} {sum(seconds) / 60:8.1f} "
              f"{max(seconds) / 60:11.2f} {'' if plan is None else f'{plan:g}':>12s}")
    print(f"CPU total of the benches: {total / 60:.1f} minutes")


if __name__ == "__main__":
    main(sys.argv[1:])
