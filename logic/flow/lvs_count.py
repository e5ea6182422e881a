# Run by `klayout -b -r lvs_count.py -rd lvsdb=PATH`: counts what the LVS database does not match.
# A circuit, net, device, subcircuit or pin pair counts when its status is neither Match nor MatchWithWarning
# (a net that matched only by ambiguity is counted apart, as ambiguous), and a top-level pin counts when its
# layout and schematic names differ. Each count is printed as "name = value".
import pya

database = pya.LayoutVsSchematic()
database.read(lvsdb)
xref = database.xref()
if xref is None:
    raise RuntimeError("the LVS database holds no cross reference")
matched = ("Match", "MatchWithWarning")
counts = {"circuits": 0, "nets": 0, "devices": 0, "subcircuits": 0, "pins": 0, "ambiguous_nets": 0,
          "renamed_top_pins": 0}
top = database.netlist().top_circuit() if database.netlist() is not None else None
for pair in xref.each_circuit_pair():
    if str(pair.status()).split(".")[-1] not in matched:
        counts["circuits"] += 1
    for kind, walk in (("nets", xref.each_net_pair), ("devices", xref.each_device_pair),
                       ("subcircuits", xref.each_subcircuit_pair), ("pins", xref.each_pin_pair)):
        for item in walk(pair):
            status = str(item.status()).split(".")[-1]
            if status not in matched:
                counts[kind] += 1
            elif kind == "nets" and status == "MatchWithWarning":
                counts["ambiguous_nets"] += 1
    if top is not None and pair.first() is not None and pair.first().name == top.name:
        for item in xref.each_pin_pair(pair):
            first, second = item.first(), item.second()
            if first is None or second is None:
                continue
            layout_names = {name.strip().lower() for name in first.expanded_name().split(",")}
            if second.expanded_name().strip().lower() not in layout_names:
                counts["renamed_top_pins"] += 1
if top is None:
    raise RuntimeError("the LVS database has no layout top circuit")
for name, value in counts.items():
    print(f"{name} = {value}")
