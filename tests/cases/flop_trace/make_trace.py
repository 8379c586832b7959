# ----------------------------------------------------------------------
# make_trace.py  clock to Q trace of one dfrbp_1 flip-flop deck
# ----------------------------------------------------------------------

import subprocess
import sys
import tempfile
from datetime import datetime, timezone
from pathlib import Path

from cinder_shift.cells import prepare_cell
from cinder_shift.kit import load_kit
from cinder_shift.deck import render_arc_deck
from cinder_shift.sessions import Point, expected_keys, plan_decks
from cinder_shift.spice import judge, kit_environment, ngspice_version, run_ngspice, spiceinit_text

OUT = Path(__file__).parent / "clk_to_q_rise.txt"

# ----------------------------------------------------------------------
# Deck at the smallest slew and load, 0 V
# ----------------------------------------------------------------------

kit = load_kit("ihp-sg13g2")
folder = Path(tempfile.mkdtemp(prefix="flop_trace_"))
job = prepare_cell(kit, "dfrbp_1", folder / "build")
group = next(group for group in job.groups if group.name == "CLK_to_Q_rising_edge")
point = Point(0, 0, group.index_1_s[0], group.index_2_f[0])
(plan,) = plan_decks(job, group, [point], [0.0], "trace", False, kit.session_transients)
text = render_arc_deck(plan, kit)

# The first tran is Q's rise. Its vectors are written out before destroy.
lines = text.splitlines()
first_tran = next(number for number, line in enumerate(lines) if line.startswith("tran "))
lines.insert(first_tran + 1, "wrdata trace.txt v(clk) v(q)")
run = run_ngspice("\n".join(lines) + "\n", folder / "run", spiceinit_text(kit), kit_environment(kit))
judge(run.lines, run.exit_code, str(folder / "run" / "deck.sp"), expected_keys(plan))

# ----------------------------------------------------------------------
# Fixture: ngspice's own time points, time, v(clk), v(q)
# ----------------------------------------------------------------------

rows = []
for line in (folder / "run" / "trace.txt").read_text().splitlines():
    words = line.split()
    if words[0] != words[2]:
        raise SystemExit(f"v(clk) and v(q) on different time points: {line!r}")
    rows.append((words[0], words[1], words[3]))
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                        cwd=Path(__file__).parent).stdout.strip()
version = ngspice_version().strip().splitlines()
header = [
    f"# run: deck {plan.name} of sg13g2_dfrbp_1 ({kit.name}), first tran (Q rise), dvth 0 V",
    f"# point 0,0: slew {point.slew_s * 1e12:.5g} ps, load {point.load_f * 1e15:.5g} fF",
    f"# generator tests/cases/flop_trace/make_trace.py, commit {commit}",
    f"# date {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC",
    f"# ngspice {next(line for line in version if 'ngspice' in line).strip(' *')}",
    *(f"# {line}" for line in run.lines if line.startswith("RESULT") and "CLK_to_Q_rising_edge" in line
      and " rise " in line),
    "# time_s clk_v q_v",
]
OUT.write_text("\n".join(header + [" ".join(row) for row in rows]) + "\n")
print(f"{OUT}: {len(rows)} points", file=sys.stderr)
