"""Put the routed netlist's ports in the RTL's order (OpenROAD writes them sorted), since d_cosim
maps the deck's digital nodes to the top module's inputs and outputs by position.

python3 flow/port_order.py RTL.sv NETLIST.v OUT.v
"""
import re
import sys

rtl_path, net_path, out_path = sys.argv[1:4]
top = "nashrx_seq"
rtl = open(rtl_path).read()
head = re.search(rf"module\s+{top}\s*\((.*?)\);", rtl, flags=re.S)
if not head:
    sys.exit(f"port_order: no module {top} header in {rtl_path}")
body = re.sub(r"//.*", "", head.group(1))
rtl_ports = [re.findall(r"(\w+)\s*$", p.strip())[0] for p in body.split(",") if p.strip()]

net = open(net_path).read()
m = re.search(rf"module\s+{top}\s*\((.*?)\);", net, flags=re.S)
if not m:
    sys.exit(f"port_order: no module {top} in {net_path}")
net_ports = [p.strip() for p in m.group(1).split(",")]
if sorted(net_ports) != sorted(rtl_ports):
    sys.exit(f"port_order: ports differ: RTL {rtl_ports}, netlist {net_ports}")
header = f"module {top} ({', '.join(rtl_ports)});"
with open(out_path, "w") as f:
    f.write(net[:m.start()] + header + net[m.end():])
