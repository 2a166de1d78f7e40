import collections
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from wire_caps import farads, wiring

# wiring capacitance of each net in the extracted netlist, split into the part among the device cells
# (their stripes against each other, their gates and their neighbours) and the part that the routing adds
extracted, cells_netlist, devices_netlist, nets = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]


def lines(path):
    return open(path).read().replace("\n+", " ").splitlines()


total, _ = wiring(extracted)

# instance port to net, from the cell-by-cell netlist
ports = {}
node = {}
cell = None
for line in lines(cells_netlist):
    fields = line.split()
    if not fields:
        continue
    if fields[0] == ".subckt":
        cell = fields[1]
        ports[cell] = fields[2:]
    elif cell == "ota" and fields[0].startswith("X") and fields[-1] in ports:
        for port, net in zip(ports[fields[-1]], fields[1:-1]):
            node[fields[0][1:] + "/" + port] = net

devices = collections.Counter()
for line in lines(devices_netlist):
    fields = line.split()
    if fields and fields[0].startswith("C"):
        for name in fields[1:3]:
            devices[node.get(name, name)] += farads(fields[3])

for net in nets:
    inside = devices[net] * 1e15
    print(f"{net} = {total[net] * 1e15:.1f} fF: devices {inside:.1f} fF, routing {total[net] * 1e15 - inside:.1f} fF")
