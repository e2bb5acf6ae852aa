import re

import jinja2

from .record import check

PORTS = ("inp", "inn", "outp", "outn", "ibias", "vcc", "vee")
KIT_DEVICES = ("npn13G2", "rppd", "cap_cmim", "sg13_lv_nmos")
LABELLED = (
    "tail", "c1p", "c1n", "c2p", "c2n", "taild", "sinkp", "sinkn", "sinkdp", "sinkdn", "vcas", "vcasd", "vb", "vbd",
    "lpp", "lpn", "eae", "ead", "eap", "ean", "shp", "shn", "fcp", "fcn", "fop", "fon", "fsp", "fsn", "fsdp", "fsdn",
    "ce", "ced",
)
TITLES = {
    "pcf_stage": "PCF cascode differential pair",
    "cdp_stage": "plain cascode differential pair, the PCF stage without C",
}


def microns(value):
    return f"{value:.6g}u"


def resistor(part):
    return f"rppd w={microns(part['w_um'])} l={microns(part['l_um'])} b=0"


def capacitor(part):
    return f"cap_cmim w={microns(part['w_um'])} l={microns(part['l_um'])}"


def mos(part):
    width = part["finger_w_um"] * part["fingers"]
    return f"sg13_lv_nmos w={microns(width)} l={microns(part['l_um'])} ng={part['fingers']}"


def chain(start, stem, index, count, end):
    """The two nets of one segment of a series resistor string."""
    left = start if index == 0 else f"{stem}{index}"
    right = end if index == count - 1 else f"{stem}{index + 1}"
    return f"{left} {right}"


def render(record, command):
    check(record)
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("cedar_peak", "templates"),
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        undefined=jinja2.StrictUndefined,
    )
    template = environment.get_template("stage.spice.j2")
    sides = [
        {"name": "p", "input": "inp", "output": "outn"},
        {"name": "n", "input": "inn", "output": "outp"},
    ]
    text = template.render(
        record=record,
        sides=sides,
        title=TITLES[record["cell"]],
        command=command,
        resistor=resistor,
        capacitor=capacitor,
        mos=mos,
        chain=chain,
    )
    return re.sub(r"\n{3,}", "\n\n", text)


def instance(words, terminals):
    """Model, nodes by terminal and parameters of one kit device line; a ValueError says what is wrong with it."""
    plain = [word for word in words[1:] if "=" not in word]
    model = plain[-1] if plain else ""
    if model not in terminals:
        raise ValueError(f"{words[0]} uses {model or 'no model'}, which is none of {', '.join(terminals)}")
    if len(plain) - 1 != len(terminals[model]):
        raise ValueError(f"{words[0]} has {len(plain) - 1} nodes, and {model} has {len(terminals[model])}")
    return model, dict(zip(terminals[model], plain[:-1])), dict(word.split("=", 1) for word in words[1:] if "=" in word)


def statements(text):
    """The lines of a SPICE text with continuations joined and comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def instances(text):
    """(name, nets, model, parameters) of each instance line of a rendered netlist."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        names = [index for index, word in enumerate(words) if "=" not in word]
        model = words[names[-1]]
        found.append((words[0], words[1 : names[-1]], model, dict(word.split("=", 1) for word in words if "=" in word)))
    return found
