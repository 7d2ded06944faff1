import itertools, subprocess, sys, os, shutil, tomllib, json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
WT = Path(__file__).resolve().parent.parent
CELL = sys.argv[1]
src = tomllib.loads((WT / "cells" / f"{CELL}.toml").read_text())
groups = src["group"]
named = {}
for g in groups:
    if g.get("rib"): continue
    key = g["n"][0]
    named[key] = g
guard = [g for g in groups if not g.get("rib") and g["n"][0].startswith("MNG")][0]
keeper = [g for g in groups if not g.get("rib") and g["n"][0] in ("MNK",)][0]
s0 = [g for g in groups if not g.get("rib") and g["n"][0].startswith("MN0")][0]
s1 = [g for g in groups if not g.get("rib") and g["n"][0] == "MN1"][0]
s2 = [g for g in groups if not g.get("rib") and g["n"][0].startswith("MN2")][0]
s3 = [g for g in groups if not g.get("rib") and g["n"][0] == "MN3"][0]

def toml(order):
    lines = ["[cell]", "ports = " + json.dumps(src["cell"]["ports"]), 'state_pairs = [["S0", "S2"], ["S1", "S3"]]', ""]
    for g in order:
        lines.append("[[group]]")
        if g is None:
            lines.append("rib = true")
        else:
            lines.append("n = " + json.dumps(g["n"]))
            lines.append("p = " + json.dumps(g["p"]))
        lines.append("")
    return "\n".join(lines)

def flip(g):
    return {"n": g["n"][::-1], "p": g["p"][::-1]}

candidates = []
left_sets = [(s0, s1), (s1, s0)]
right_sets = [(s2, s3), (s3, s2)]
for extra in itertools.permutations([guard, keeper]):
    for left in left_sets:
        for right in right_sets:
            for fl in itertools.product([0, 1], repeat=2):
                l = [flip(g) if f else g for g, f in zip(left, fl)]
                for fr in itertools.product([0, 1], repeat=2):
                    r = [flip(g) if f else g for g, f in zip(right, fr)]
                    # guard and keeper before, between or after the two halves
                    for pos in range(3):
                        seq = l + [None] + r
                        if pos == 0: order = list(extra) + seq
                        elif pos == 1: order = l + list(extra) + [None] + r
                        else: order = seq + list(extra)
                        candidates.append(order)

def attempt(k):
    folder = Path(f"/tmp/sweep/{CELL}/{k}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(WT / "cells" / f"{CELL}.cdl", folder / f"{CELL}.cdl")
    (folder / f"{CELL}.toml").write_text(toml(candidates[k]))
    done = subprocess.run([sys.executable, "-m", "plaid", CELL, "--cells-dir", str(folder), "--out", str(folder / "out")],
                          cwd=WT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(WT)), timeout=600)
    return k, done.returncode, (done.stdout + done.stderr).strip().splitlines()[-1:] 

print(len(candidates), "candidates", flush=True)
with ProcessPoolExecutor(int(sys.argv[2])) as pool:
    for k, rc, last in pool.map(attempt, range(len(candidates))):
        print(k, rc, last, flush=True)
