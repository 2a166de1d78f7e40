import collections
import sys

# total wiring capacitance of each named net in an extracted netlist, with its largest partners
netlist, nets = sys.argv[1], sys.argv[2:]
total = collections.Counter()
partners = collections.defaultdict(list)
for line in open(netlist):
    fields = line.split()
    if not fields or not fields[0].startswith("Cw"):
        continue
    a, b, farads = fields[1], fields[2], float(fields[3])
    total[a] += farads
    total[b] += farads
    partners[a].append((farads, b))
    partners[b].append((farads, a))

for net in nets:
    largest = ", ".join(f"{other} {value * 1e15:.1f}" for value, other in sorted(partners[net], reverse=True)[:3])
    print(f"{net} = {total[net] * 1e15:.1f} fF ({largest})")
