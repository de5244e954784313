"""MOS device count of a SPICE netlist, flattened from one subcircuit down."""
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def subcircuits(texts):
    """Instance lines of every subcircuit, by lower-case name, from SPICE texts."""
    found, name = {}, None
    for text in texts:
        for raw in text.splitlines():
            line = raw.split("$")[0].strip().lower()
            if line.startswith("+") and name and found[name]:
                found[name][-1] += " " + line[1:]
            elif line.startswith(".subckt"):
                name = line.split()[1]
                found[name] = []
            elif line.startswith(".ends"):
                name = None
            elif name and line.startswith("x"):
                found[name].append(line)
    return found


def model_of(line):
    """The subcircuit or model an instance line calls: its last word that is not a parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise ValueError(f"instance without a model: {line!r}")
    return words[-1]


def count(circuits, top, memo=None):
    """MOS devices below top, every level flattened."""
    memo = {} if memo is None else memo
    if top not in circuits:
        raise ValueError(f"subcircuit {top} is not defined")
    if top not in memo:
        total = 0
        for line in circuits[top]:
            model = model_of(line)
            if model in MOS_MODELS:
                total += 1
            elif model in circuits:
                total += count(circuits, model, memo)
            elif not model.startswith(("cap_", "rppd", "cparasitic", "rhigh", "rsil")):
                raise ValueError(f"{top}: unknown model {model}")
        memo[top] = total
    return memo[top]


def by_block(circuits, top):
    """MOS devices of each instance of top, by instance name, and the total."""
    blocks = {line.split()[0]: count(circuits, model_of(line)) for line in circuits[top.lower()]
              if model_of(line) in circuits}
    return blocks, count(circuits, top.lower())


def read(paths):
    """Subcircuits of the netlist files."""
    return subcircuits([Path(path).read_text() for path in paths])
