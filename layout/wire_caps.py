import collections
import sys

SCALE = {"f": 1e-15, "p": 1e-12}


def farads(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def wiring(path):
    """Total wiring capacitance of each net in an extracted netlist, and each net's partners."""
    total = collections.Counter()
    partners = collections.defaultdict(list)
    for line in open(path).read().replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("Cw"):
            continue
        a, b, value = fields[1], fields[2], farads(fields[3])
        total[a] += value
        total[b] += value
        partners[a].append((value, b))
        partners[b].append((value, a))
    return total, partners


if __name__ == "__main__":
    total, partners = wiring(sys.argv[1])
    for net in sys.argv[2:]:
        largest = ", ".join(f"{other} {value * 1e15:.1f}" for value, other in sorted(partners[net], reverse=True)[:3])
        print(f"{net} = {total[net] * 1e15:.1f} fF ({largest})")
