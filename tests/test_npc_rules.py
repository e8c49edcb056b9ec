import json
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# A gate contact 0.17 um square on a poly pad, with NPC enclosing it by the given margin in um
DRAW = """
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
margin = {margin}
box((66, 20), -0.3, -0.3, 0.47, 0.47)
box((66, 44), 0, 0, 0.17, 0.17)
box((95, 20), -margin, -margin, 0.17 + margin, 0.17 + margin)
box((65, 20), {diffusion_x}, 0, {diffusion_x} + 1, 1)
layout.write({path!r})
"""


def violations(tmp_path, margin, diffusion_x=3.0):
    path = str(tmp_path / "cell.gds")
    python = os.environ["PYTHON_EXE"]
    subprocess.run([python, "-c", DRAW.format(margin=margin, diffusion_x=diffusion_x, path=path)],
                   check=True)
    run = subprocess.run([python, os.path.join(ROOT, "layout", "npc_rules.py"), path, "--json"],
                         capture_output=True, text=True)
    return json.loads(run.stdout)


def rule(found, name):
    return next(count for key, count in found.items() if key.startswith(name))


def test_npc_of_a_tenth_of_a_micron_passes(tmp_path):
    assert not any(violations(tmp_path, 0.1).values())


def test_npc_of_the_core_rule_fails_licon_15(tmp_path):
    assert rule(violations(tmp_path, 0.045), "licon.15") > 0


def test_npc_near_diffusion_fails_licon_4(tmp_path):
    assert rule(violations(tmp_path, 0.1, diffusion_x=0.32), "licon.4") > 0
