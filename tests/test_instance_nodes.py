from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ngspice reads a node past the 99th of an instance line as a parameter expression when a
# .param has its name, and the bench header defines these
PARAMETERS = {"vdd", "vpb", "vnb"}


def instance_lines(text):
    line = ""
    for raw in text.splitlines() + [""]:
        if raw.startswith("+"):
            line += " " + raw[1:]
            continue
        if line.lower().startswith("x"):
            yield line
        line = raw


def late_parameter_nodes(text):
    found = []
    for line in instance_lines(text):
        words = [w for w in line.split() if "=" not in w]
        nodes = words[1:-1]
        found += [(words[0], n) for n in nodes[99:] if n in PARAMETERS]
    return found


def test_known_case():
    nodes = " ".join(f"n{i}" for i in range(99))
    assert late_parameter_nodes(f"xa {nodes} vdd sub\n") == [("xa", "vdd")]
    assert late_parameter_nodes(f"xa vdd {nodes} sub\n") == []
    assert late_parameter_nodes(f"xa {nodes}\n+ vnb sub w=1\n") == [("xa", "vnb")]


def test_no_supply_past_the_99th_node():
    files = sorted(ROOT.glob("spice/*.sp")) + sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("benches/*.inc"))
    assert files
    for path in files:
        assert late_parameter_nodes(path.read_text()) == [], path
