import math
import random
import sys
from pathlib import Path

seed = 35
rc_trees = 30
rlc_trees = 15
command = "python3 tests/cases/trees/generate.py tests/cases/trees"


def spread(low, high):
    return math.exp(random.uniform(math.log(low), math.log(high)))


# Each tree takes its own reach: a node hangs from one of the last `reach` nodes, so a reach of 1
# gives a line, a reach of a few a trunk with short arms, and a large reach a bushy tree.
def tree(name, inductive):
    nodes = random.randint(10, 200)
    reach = random.choice([1, 2, 3, 5, 10, 40, nodes])
    kind = "RLC" if inductive else "RC"
    lines = [f"{kind} tree {name}, {nodes} nodes, reach {reach}, written by tests/cases/trees/generate.py with seed {seed}: {command}",
             "vstep n0 0 1.8",
             f"rdriver n0 n1 {spread(10, 2000):.4g}",
             f"c1 n1 0 {spread(0.5, 20):.4g}f"]
    for node in range(2, nodes + 1):
        parent = random.randint(max(1, node - reach), node - 1)
        if inductive:
            lines.append(f"r{node} n{parent} m{node} {spread(2, 150):.4g}")
            lines.append(f"l{node} m{node} n{node} {spread(0.1, 2):.4g}n")
        else:
            lines.append(f"r{node} n{parent} n{node} {spread(5, 400):.4g}")
        lines.append(f"c{node} n{node} 0 {spread(0.5, 20):.4g}f")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: generate.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    random.seed(seed)
    for number in range(1, rc_trees + 1):
        (folder / f"rc_{number:02d}.sp").write_text(tree(f"rc_{number:02d}", False))
    for number in range(1, rlc_trees + 1):
        (folder / f"rlc_{number:02d}.sp").write_text(tree(f"rlc_{number:02d}", True))


main()
