import random

random.seed(500)
nodes = 500
lines = ["500-node RC tree for the speed comparison of icorra wire with ngspice, written by tests/cases/tree500/generate.py",
         "Vstep in 0 1.8", "Rdriver in n1 200", "Cn1 n1 0 2f"]

# each node hangs from one of the last forty, so the tree grows deep and branches often
for node in range(2, nodes + 1):
    parent = random.randint(max(1, node - 40), node - 1)
    lines.append(f"R{node} n{parent} n{node} {random.uniform(5, 150):.2f}")
    lines.append(f"Cn{node} n{node} 0 {random.uniform(0.2, 3):.3f}f")
lines.append(".end")
print("\n".join(lines))
